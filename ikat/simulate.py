"""ngspice runs of the whole monitor"""

import os
import pathlib
import re
import subprocess

from . import raw

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "ikat_top.spice"
STALL = "timestep too small"
ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b).*|timestep too small|simulation\(s\) aborted|"
                    r"interrupted due to error|^Undefined parameter|Unable to open|no such command")


class SimulationError(RuntimeError):
    pass


class Setting:
    """The corner as signoff hands it to a command bench."""

    def __init__(self, environment=None):
        environment = os.environ if environment is None else environment
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not environment.get(name)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
        self.header = pathlib.Path(environment["SIGNOFF_HEADER"])
        self.netlist = pathlib.Path(environment["SIGNOFF_NETLIST"])
        self.folder = pathlib.Path(environment["SIGNOFF_DIR"])
        self.corner = environment.get("SIGNOFF_CORNER", "")
        self.vdd = float(environment["SIGNOFF_VDD"])
        self.temp = float(environment["SIGNOFF_TEMP"])
        self.vcore = float(environment.get("SIGNOFF_VCORE", "1.2"))
        self.runs = 0
        self.attempt = 0

    @property
    def sample(self):
        """Whether this run is a mismatch sample, whose header takes the kit's mismatch sections."""
        return "_mismatch" in self.header.read_text()


def run(setting, body, name, temp=None, vdd=None, attempts=3):
    """Simulate body after the corner's header and cells, and return the raw file's last plot.

    body is the deck's text, or a function of the attempt number that returns it. ngspice can stall
    on an event that another step sequence passes, so a run that stops with 'timestep too small'
    is repeated with the next attempt's text before it counts as failed.
    """
    for attempt in range(attempts):
        text = body(attempt) if callable(body) else body
        try:
            plot = _run_once(setting, text, f"{name}_try{attempt}" if attempt else name, temp, vdd)
            setting.attempt = max(setting.attempt, attempt)
            return plot
        except SimulationError as error:
            if STALL not in str(error).lower() or attempt + 1 == attempts:
                raise
            print(f"simulate: {name} stalled; repeating it as attempt {attempt + 1}", flush=True)


def batch(folder, stem, text, rawfile=None):
    """Write text as the deck stem.sp, run ngspice on it in folder and return its log.

    A non-zero exit or an error line in the log raises SimulationError. With rawfile, ngspice writes its
    vectors there; otherwise the deck writes its own.
    """
    deck = stem.with_suffix(".sp")
    deck.write_text(text)
    log = stem.with_suffix(".log")
    command = ["ngspice", "-b", *(["-r", str(rawfile)] if rawfile else []), str(deck)]
    with open(log, "w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, cwd=folder)
    output = log.read_text(errors="replace")
    errors = [match.group(0).strip() for match in ERRORS.finditer(output)]
    if done.returncode or errors:
        raise SimulationError(f"{deck.name}: {errors[0] if errors else f'exit code {done.returncode}'}; see {log}")
    return output


def _run_once(setting, body, name, temp, vdd):
    setting.runs += 1
    stem = setting.folder / f"{setting.runs:02d}_{name}"
    lines = [f"* {name}", f".include {setting.header}", f".include {setting.netlist}", f".include {TOP}"]
    if temp is not None:
        lines.append(f".temp {temp}")
    if vdd is not None:
        lines.append(f".param vdd={vdd}")
    rawfile = stem.with_suffix(".raw")
    # a deck with its own .control section writes its vectors where it is told
    own = "{rawfile}" in body
    body = body.replace("{rawfile}", str(rawfile))
    text = batch(setting.folder, stem, "\n".join(lines + [body, ".end", ""]), None if own else rawfile)
    if temp is not None and f"TEMP = {float(temp):f}" not in text:
        raise SimulationError(f"{stem.name}.sp did not run at {temp} C; see {stem.with_suffix('.log')}")
    return raw.last(rawfile)
