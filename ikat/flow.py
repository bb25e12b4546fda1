"""Stock OpenROAD flow of ikat_ctrl"""

import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "constraint.sdc"
SLACK_SCRIPT = FLOW / "slack.tcl"
PLATFORM = "ihp-sg13g2"
DESIGN = "ikat_ctrl"
STEPS = ("synth", "floorplan", "place", "cts", "route", "finish", "drc")
CORES = 2
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
SESSION_FIGURES = ("setup_slack_ns", "hold_slack_ns", "max_slew_violations", "max_capacitance_violations",
                   "max_fanout_violations", "antenna_nets")
COUNTS = tuple(name for name in SESSION_FIGURES if not name.endswith("_ns"))
LIMITS = ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations")

# Leave out the minimal deck's density rules, which judge the whole die after its fill.
# A 140 um block without Activ and GatPoly fill can never meet them.
CHIP_LEVEL_WORDS = ("density", "coverage")


class FlowError(Exception):
    pass


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def route_drc(log_text, report_text):
    """Detailed router's violations: the log's last count, which must match the listed report."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise FlowError("the detailed router's log has no final violation count")
    listed = len(re.findall(r"(?m)^violation type:", report_text))
    if int(counts[-1]) != listed:
        raise FlowError(f"the detailed router's log counts {counts[-1]} violations and its report lists {listed}")
    return listed


def layout_drc(lyrdb_text):
    """KLayout's items as (counted, chip-level), by the descriptions of their rules."""
    try:
        database = ElementTree.fromstring(lyrdb_text)
    except ElementTree.ParseError as error:
        raise FlowError(f"the KLayout report can't be read: {error}") from None
    categories, items = database.find("categories"), database.find("items")
    if categories is None or items is None:
        raise FlowError("the KLayout report has no categories or no items")

    descriptions = {}
    for category in categories.iter("category"):
        name, description = category.findtext("name"), category.findtext("description")
        if not name or description is None:
            raise FlowError("the KLayout report has a rule without a name or description")
        descriptions[name] = description.lower()

    counted = chip_level = 0
    for item in items.iter("item"):
        name = (item.findtext("category") or "").strip("'")
        if name not in descriptions:
            raise FlowError(f"the KLayout report has an item of an unknown rule '{name}'")
        if any(word in descriptions[name] for word in CHIP_LEVEL_WORDS):
            chip_level += 1
        else:
            counted += 1
    return counted, chip_level


def session_figures(text):
    """Figures that slack.tcl prints as 'IKAT name value' lines, each exactly once."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("IKAT "):
            continue
        fields = line.split()
        if len(fields) != 3 or fields[1] not in SESSION_FIGURES:
            raise FlowError(f"unexpected line from slack.tcl: {line!r}")
        if fields[1] in found:
            raise FlowError(f"slack.tcl printed {fields[1]} twice")
        try:
            value = float(fields[2])
        except ValueError:
            raise FlowError(f"unparsed number from slack.tcl: {line!r}") from None
        # An unconstrained design reports slack as 1e30 or more
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"no finite figure from slack.tcl: {line!r}")
        if fields[1] in COUNTS and (value != int(value) or value < 0):
            raise FlowError(f"a count from slack.tcl is not a whole number: {line!r}")
        found[fields[1]] = value
    missing = [name for name in SESSION_FIGURES if name not in found]
    if missing:
        raise FlowError(f"slack.tcl printed no {', '.join(missing)}")
    return found


def figures(route, klayout, sessions):
    """Bench figures from the router's count, KLayout's count and a session for each corner."""
    if set(sessions) != set(LIBERTY):
        raise FlowError(f"expected sessions at {', '.join(LIBERTY)}, got {', '.join(sessions) or 'none'}")
    antenna = max(int(session["antenna_nets"]) for session in sessions.values())
    limits = sum(int(session[name]) for session in sessions.values() for name in LIMITS)
    result = {}
    for corner, session in sessions.items():
        result[f"setup_slack_{corner}_ns"] = session["setup_slack_ns"]
        result[f"hold_slack_{corner}_ns"] = session["hold_slack_ns"]
    result["violations"] = route + klayout + antenna + limits
    return result


def environment():
    env = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env.setdefault("FLOW_HOME", "/opt/orfs/flow")
    if not os.path.isfile(os.path.join(env["FLOW_HOME"], "Makefile")):
        raise FlowError(f"{env['FLOW_HOME']} has no Makefile of OpenROAD-flow-scripts")

    # Keep TMPDIR short, since Yosys's abc hangs on a long one, and keep Python's caches out of FLOW_HOME
    env["TMPDIR"] = "/tmp"
    env["PYTHONDONTWRITEBYTECODE"] = "1"
    return env


def run_flow(work, env):
    make = ["make", "-f", os.path.join(env["FLOW_HOME"], "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={CORES}"]
    for step in STEPS:
        print(f"flow: make {step}", flush=True)
        log = work / f"make_{step}.log"
        with open(log, "w") as output:
            status = subprocess.run(make + [step], cwd=work, env=env, stdout=output, stderr=subprocess.STDOUT)
        if status.returncode != 0:
            tail = log.read_text(errors="replace").splitlines()[-20:]
            print("\n".join(tail))
            raise FlowError(f"make {step} stopped with exit code {status.returncode}; see {log}")


def run_session(corner, results, work, env):
    print(f"flow: timing at the {corner} corner", flush=True)
    library = pathlib.Path(env["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib" / LIBERTY[corner]
    session_env = dict(env, IKAT_ODB=str(results / "6_final.odb"), IKAT_SPEF=str(results / "6_final.spef"),
                       IKAT_SDC=str(SDC), IKAT_LIBERTY=str(library))
    log = work / f"slack_{corner}.log"
    with open(log, "w") as output:
        status = subprocess.run(["openroad", "-threads", "1", "-exit", "-no_init", "-no_splash", str(SLACK_SCRIPT)],
                                cwd=work, env=session_env, stdout=output, stderr=subprocess.STDOUT)
    if status.returncode != 0:
        raise FlowError(f"openroad stopped with exit code {status.returncode} at the {corner} corner; see {log}")
    return session_figures(log.read_text(errors="replace"))


def main():
    if os.environ.get("SIGNOFF_DIR"):
        work = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        work = ROOT / "build" / "flow"
    try:
        env = environment()

        # Start from an empty folder, so that no step is taken from an older run
        print(f"flow: {DESIGN} on {PLATFORM} in {work}", flush=True)
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)
        run_flow(work, env)

        results = work / "results" / PLATFORM / DESIGN / "base"
        reports = work / "reports" / PLATFORM / DESIGN / "base"
        logs = work / "logs" / PLATFORM / DESIGN / "base"
        route = route_drc(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))
        klayout, chip_level = layout_drc(read(reports / "6_drc.lyrdb"))
        sessions = {corner: run_session(corner, results, work, env) for corner in LIBERTY}
        found = figures(route, klayout, sessions)
    except (FlowError, OSError) as error:
        print(f"flow: {error}")
        sys.exit(1)

    print(f"flow: detailed router {route}, KLayout {klayout}, {chip_level} chip-level density items not counted")
    for corner, session in sessions.items():
        print(f"flow: {corner} corner, antenna nets {session['antenna_nets']:g}, "
              + ", ".join(f"{name} {session[name]:g}" for name in LIMITS))
    print(f"flow: routed netlist {results / '6_final.v'}")
    for name, value in found.items():
        print(f"{name} = {value:g}" if name == "violations" else f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
