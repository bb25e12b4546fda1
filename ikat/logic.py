"""Icarus bench of ikat_ctrl"""

import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ("rtl/ikat_ctrl.sv", "benches/ikat_ctrl_tb.sv")
FIGURES = ("failures", "unknown_outputs")
FIGURE_LINE = re.compile(r"(\w+) = (\d+)")


class LogicError(RuntimeError):
    pass


def parse(text):
    """Return the bench's figures, each printed exactly once as 'name = count'."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in FIGURES:
            continue
        match = FIGURE_LINE.fullmatch(line.strip())
        if not match:
            raise LogicError(f"garbled figure line: {line.strip()!r}")
        name = match.group(1)
        if name in found:
            raise LogicError(f"{name} printed twice")
        found[name] = int(match.group(2))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise LogicError(f"no {' or '.join(missing)} line in the bench output")
    return found


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} not found on PATH")
    return path


def simulate(folder):
    """Compile and run the bench in folder, echo its progress and return its output."""
    program = folder / "ikat_ctrl_tb.vvp"
    compile_command = [tool("iverilog"), "-g2012", "-Wall", "-o", str(program)] + [str(ROOT / source) for source in SOURCES]
    print(f"logic: compiling {' '.join(SOURCES)} into {folder}", flush=True)
    done = subprocess.run(compile_command, capture_output=True, text=True, cwd=ROOT)
    messages = done.stdout + done.stderr
    (folder / "compile.log").write_text(messages)
    if messages:
        print(messages, end="", flush=True)
    if done.returncode or "sorry:" in messages:
        raise LogicError(f"iverilog failed with exit code {done.returncode}; see {folder / 'compile.log'}")

    print("logic: running vvp", flush=True)
    lines = []
    with subprocess.Popen([tool("vvp"), "-n", str(program)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, cwd=folder) as process:
        for line in process.stdout:
            lines.append(line)
            # figure lines are printed once, after parsing
            if not line.split() or line.split()[0] not in FIGURES:
                print(line, end="", flush=True)
    output = "".join(lines)
    (folder / "logic.log").write_text(output)
    if process.returncode:
        raise LogicError(f"vvp failed with exit code {process.returncode}; see {folder / 'logic.log'}")
    return output


def run(folder=None):
    if folder is not None:
        folder = pathlib.Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        return parse(simulate(folder))
    with tempfile.TemporaryDirectory(prefix="ikat_logic_") as scratch:
        return parse(simulate(pathlib.Path(scratch)))


def main():
    try:
        figures = run(os.environ.get("SIGNOFF_DIR") or None)
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr, flush=True)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
