"""Latch-up and wide-metal spacing script tests"""

import json
import os
import re
import struct
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "layout" / "rules.py"

LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
}

FIGURE = {
    "LU.b": r"LU\.b: .* farthest N\+ point from a tie ([0-9.]+) um",
    "spacing": r"{rule}: .* smallest space beside one over a run above [0-9.]+ um ([0-9.]+) um",
}


def klayout_python():
    # The script needs klayout.db, which the project's venv may lack
    for candidate in (sys.executable, os.environ.get("PYTHON_EXE")):
        if not candidate:
            continue
        probe = subprocess.run([candidate, "-c", "import klayout.db"], capture_output=True)
        if probe.returncode == 0:
            return candidate
    pytest.fail("no Python with the klayout module: set PYTHON_EXE")


# Minimal GDSII writer, so that no GDS is committed

def record(kind, data_type, payload=b""):
    return struct.pack(">HBB", 4 + len(payload), kind, data_type) + payload


def real8(value):
    # GDSII excess-64, base-16 floating point
    if value == 0:
        return bytes(8)
    exponent = 64
    mantissa = abs(value)
    while mantissa >= 1:
        mantissa /= 16
        exponent += 1
    while mantissa < 1 / 16:
        mantissa *= 16
        exponent -= 1
    sign = 0x80 if value < 0 else 0
    return bytes([sign | exponent]) + int(round(mantissa * 2**56)).to_bytes(7, "big")


def text(value):
    data = value.encode()
    return data + b"\0" * (len(data) % 2)


def write_gds(path, boxes, cell="case"):
    stamp = struct.pack(">12h", *([2026, 1, 1, 0, 0, 0] * 2))
    out = [record(0x00, 0x02, struct.pack(">h", 600)), record(0x01, 0x02, stamp),
           record(0x02, 0x06, text("rules")), record(0x03, 0x05, real8(1e-3) + real8(1e-9)),
           record(0x05, 0x02, stamp), record(0x06, 0x06, text(cell))]
    for name, x0, y0, x1, y1 in boxes:
        layer, datatype = LAYERS[name]
        corners = [(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]
        points = [round(value * 1000) for corner in corners for value in corner]
        out += [record(0x08, 0x00), record(0x0D, 0x02, struct.pack(">h", layer)),
                record(0x0E, 0x02, struct.pack(">h", datatype)),
                record(0x10, 0x03, struct.pack(f">{len(points)}i", *points)), record(0x11, 0x00)]
    out += [record(0x07, 0x00), record(0x04, 0x00)]
    Path(path).write_bytes(b"".join(out))


def run_rules(gds):
    result = subprocess.run([klayout_python(), str(SCRIPT), str(gds)], capture_output=True, text=True, cwd=ROOT)
    print(result.stdout + result.stderr)
    return result


def measured(output, rule):
    pattern = FIGURE["LU.b"] if rule == "LU.b" else FIGURE["spacing"].format(rule=re.escape(rule))
    found = re.search(pattern, output)
    assert found, f"no figure for {rule} in the output"
    return float(found.group(1))


# Cases with known answers, each also with its boxes in reverse order

CASE_FILES = sorted(CASES.glob("rules_*.json"))


def test_cases_are_there():
    names = {path.stem for path in CASE_FILES}
    for kind in ("lu_b", "metal1", "metal2_narrow", "metal2_wide"):
        assert {f"rules_{kind}_legal", f"rules_{kind}_violating"} <= names


@pytest.mark.parametrize("order", ["as_written", "reversed"])
@pytest.mark.parametrize("case", CASE_FILES, ids=lambda path: path.stem)
def test_case(case, order, tmp_path):
    spec = json.loads(case.read_text())
    boxes = spec["boxes"] if order == "as_written" else list(reversed(spec["boxes"]))
    gds = tmp_path / "case.gds"
    write_gds(gds, boxes)
    print(f"{case.stem} ({order}): {spec['about']}")
    result = run_rules(gds)
    assert result.returncode == spec["exit"]
    for rule, value in spec["figures"].items():
        assert measured(result.stdout, rule) == pytest.approx(value, abs=0.015)


def test_violation_names_its_rule(tmp_path):
    spec = json.loads((CASES / "rules_metal2_wide_violating.json").read_text())
    write_gds(tmp_path / "case.gds", spec["boxes"])
    result = run_rules(tmp_path / "case.gds")
    assert "VIOLATION case: M2.f:" in result.stdout
    assert "M2.e:" not in "".join(line for line in result.stdout.splitlines() if line.startswith("VIOLATION"))


# Inputs that must fail

def test_missing_file_fails(tmp_path):
    result = run_rules(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_garbled_file_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a layout")
    result = run_rules(gds)
    assert result.returncode != 0
    assert "0 violations" not in result.stdout
