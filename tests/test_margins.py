"""Saturation-margin measurement tests"""

import importlib.util
import pathlib

import numpy as np
import pytest

from ikat import margins, raw

CASES = pathlib.Path(__file__).parent / "cases"
NETLIST = CASES / "margins_cell.spice"
STATES = CASES / "margins_states.txt"
ENDS = [(0.002, 500e-6), (0.001, 550e-6), (0.0, 600e-6)]
NONE_EXEMPT = ()
BOTH = margins.STATES


def raw_text(table):
    """An ngspice ASCII raw file of the typed table: a comment, the vector names, then one row per point."""
    lines = [line for line in table.read_text().split("\n") if line and not line.startswith("#")]
    names, rows = lines[0].split("\t"), [line.split("\t") for line in lines[1:]]
    kinds = ["time" if name == "time" else "voltage" if name in ("v(vcore)", "v(por_n)") else "unknown" for name in names]
    text = ["Title: saturation-margin test case, values typed to give known margins", "Date: none",
            "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(rows)}",
            "Variables:"]
    text += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    text.append("Values:")
    for index, row in enumerate(rows):
        text.append(f" {index}\t{float(row[0]):.9e}")
        text += [f"\t{float(value):.9e}" for value in row[1:]]
    return "\n".join(text) + "\n"


@pytest.fixture
def states(tmp_path):
    path = tmp_path / "margins_states.raw"
    path.write_text(raw_text(STATES))
    return path


@pytest.fixture
def found():
    return margins.monitor_devices(NETLIST.read_text())


def staircase(flip_step):
    """Rail held at 1.2 V, then steps of 50 us down to 1.080 V; por_n falls 20 us into flip_step."""
    time = np.arange(0.0, 800e-6, 1e-6)
    levels = (1.086, 1.083, 1.082, 1.081, 1.080)
    ends = [(level - 1.080, 450e-6 + 50e-6 * (index + 1)) for index, level in enumerate(levels)]
    rail = np.full_like(time, 1.2)
    for index, level in enumerate(levels):
        rail[time >= 450e-6 + 50e-6 * index] = level
    por_n = np.where(time >= 450e-6 + 50e-6 * flip_step + 20e-6, 0.0, rail)
    return {"time": time, "v(vcore)": rail, "v(por_n)": por_n}, ends


# Devices from the netlist

def test_devices_found_by_parsing(found):
    kinds = {device.path: (device.kind, device.polarity) for device in found}
    assert kinds == {"xtop.xa.xmp": ("sg13_hv_pmos", -1), "xtop.xa.xmn": ("sg13_hv_nmos", 1),
                     "xtop.xq1": ("npn13g2", 0)}
    assert [device.local for device in found] == ["xa.xmp", "xa.xmn", "xq1"]


def test_unknown_cell_and_missing_top_fail():
    text = NETLIST.read_text()
    with pytest.raises(margins.MarginError):
        margins.monitor_devices(text.replace("sg13_hv_nmos w=1u", "sg13_hv_nfet w=1u"))
    with pytest.raises(margins.MarginError):
        margins.monitor_devices(text.replace("xtop vdd 0 in out ikat_top", ""))
    with pytest.raises(margins.MarginError):
        margins.monitor_devices(text.replace(".ends stage", ""))
    with pytest.raises(margins.MarginError):
        margins.monitor_devices(text.replace("selft=0", "selft=0 m=2"))


def test_stale_exemption_fails(found):
    margins.check_exemptions(found, (("xa.xmp", BOTH, "load"), ("xq*", ("idle",), "diode")))
    with pytest.raises(margins.MarginError, match="xa.xmq"):
        margins.check_exemptions(found, (("xa.xmp", BOTH, "load"), ("xa.xmq", BOTH, "renamed away")))
    with pytest.raises(margins.MarginError):
        margins.check_exemptions(found, (("xa.xmp", ("trip",), "no such state"),))


def test_product_exemptions_are_well_formed():
    for pattern, states, reason in margins.EXEMPT:
        assert pattern == pattern.lower() and "." in pattern and reason
        assert set(states) <= set(margins.STATES)


# Margins with known answers

def test_nmos_and_pmos_signs():
    assert margins.mos_margin(0.40, 0.25, 1) == pytest.approx(0.15)
    assert margins.mos_margin(-0.40, -0.25, -1) == pytest.approx(0.15)
    assert margins.mos_margin(0.20, 0.25, 1) == pytest.approx(-0.05)
    assert margins.mos_margin(-0.20, -0.25, -1) == pytest.approx(-0.05)
    with pytest.raises(margins.MarginError):
        margins.mos_margin(-0.40, -0.25, 1)
    with pytest.raises(margins.MarginError):
        margins.mos_margin(0.40, 0.25, 0)
    assert margins.psp_signed(2.3, 0.26, -1) == (-2.3, -0.26)
    assert margins.psp_signed(2.3, 0.26, 1) == (2.3, 0.26)
    with pytest.raises(margins.MarginError):
        margins.psp_signed(-2.3, 0.26, -1)


def test_npn_margin_is_vce_over_its_saturation():
    assert margins.vce_sat(27.0) == pytest.approx(0.1786, abs=5e-4)
    assert margins.vce_sat(125.0) == pytest.approx(0.2370, abs=5e-4)
    assert margins.npn_margin(0.75, -1.25, 27.0) == pytest.approx(2.0 - 0.1786, abs=5e-4)
    assert margins.npn_margin(0.70, 0.30, 27.0) == pytest.approx(0.40 - 0.1786, abs=5e-4)
    assert margins.npn_margin(0.70, 0.55, 27.0) == pytest.approx(0.15 - 0.1786, abs=5e-4)
    assert margins.npn_margin(0.45, 0.0, 125.0) == pytest.approx(0.45 - 0.2370, abs=5e-4)


def test_worst_in_both_orders():
    rows = [("idle", "xtop.xa.xmp", 0.120), ("balanced", "xtop.xa.xmn", 0.070), ("idle", "xtop.xq1", 0.300)]
    for order in (rows, rows[::-1]):
        assert margins.worst(order, NONE_EXEMPT) == (0.070, "balanced", "xtop.xa.xmn")
    exempt = (("xa.xmn", ("balanced",), "switch"),)
    for order in (rows, rows[::-1]):
        assert margins.worst(order, exempt) == (0.120, "idle", "xtop.xa.xmp")
    with pytest.raises(margins.MarginError):
        margins.worst([("idle", "xtop.xa.xmp", float("nan"))], NONE_EXEMPT)
    with pytest.raises(margins.MarginError):
        margins.worst([("idle", "xtop.xa.xmp", 0.1)], (("xa.*", BOTH, "all"),))


# Balanced state

def test_balanced_moment_on_a_staircase():
    for flip_step, expected in ((2, 550e-6), (4, 650e-6), (1, 500e-6)):
        plot, ends = staircase(flip_step)
        assert margins.balanced_moment(plot, ends) == pytest.approx(expected)


def test_no_balanced_state_fails():
    plot, ends = staircase(0)
    with pytest.raises(margins.MarginError):
        margins.balanced_moment(plot, ends)
    plot, ends = staircase(7)
    with pytest.raises(margins.MarginError):
        margins.balanced_moment(plot, ends)
    plot, ends = staircase(2)
    plot["v(por_n)"][(plot["time"] > 300e-6) & (plot["time"] < 310e-6)] = 0.0
    with pytest.raises(margins.MarginError, match="idle"):
        margins.balanced_moment(plot, ends)


# Whole analysis of a raw file

def test_margins_from_a_raw_file(found, states):
    plot = raw.last(states)
    rows, moments, drift, backwards = margins.analyse(plot, found, ENDS, 27.0, NONE_EXEMPT)
    assert moments == {"idle": pytest.approx(400e-6), "balanced": pytest.approx(550e-6)}
    table = {(state, path): margin for state, path, margin in rows}
    assert table[("idle", "xtop.xa.xmp")] == pytest.approx(0.070, abs=1e-9)
    assert table[("balanced", "xtop.xa.xmp")] == pytest.approx(-0.080, abs=1e-9)
    assert table[("idle", "xtop.xa.xmn")] == pytest.approx(0.700, abs=1e-9)
    assert table[("balanced", "xtop.xa.xmn")] == pytest.approx(0.190, abs=1e-9)
    assert table[("idle", "xtop.xq1")] == pytest.approx(0.900 - 0.1786, abs=5e-4)
    assert table[("balanced", "xtop.xq1")] == pytest.approx(0.620 - 0.1786, abs=5e-4)
    assert drift == pytest.approx(0.001, abs=1e-9)
    assert backwards == {("idle", "xtop.xa.xmn"), ("balanced", "xtop.xa.xmn")}
    assert margins.worst(rows, NONE_EXEMPT) == (pytest.approx(-0.080), "balanced", "xtop.xa.xmp")

    exempt = (("xa.xmp", ("balanced",), "test"),)
    assert margins.figures(rows, found, drift, exempt)["worst_mv"] == pytest.approx(70.0)
    assert margins.figures(rows, found, drift, exempt)["devices_below"] == 0
    assert margins.figures(rows, found, drift, NONE_EXEMPT)["devices_below"] == 1


def test_truncated_raw_fails(states, tmp_path):
    data = states.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: len(data) - 40])
    with pytest.raises(raw.RawError):
        raw.last(cut)
    cut.write_bytes(data[:300])
    with pytest.raises(raw.RawError):
        raw.last(cut)


def test_missing_vector_fails(found, states):
    plot = raw.last(states)
    del plot["v(@q.xtop.xq1.qnpn13g2[vbc])"]
    with pytest.raises(margins.MarginError, match="vbc"):
        margins.analyse(plot, found, ENDS, 27.0, NONE_EXEMPT)
    plot = raw.last(states)
    plot["v(@n.xtop.xa.xmp.nsg13_hv_pmos[vds])"] = -plot["v(@n.xtop.xa.xmp.nsg13_hv_pmos[vds])"]
    with pytest.raises(margins.MarginError):
        margins.analyse(plot, found, ENDS, 27.0, NONE_EXEMPT)


# Fifteen-point table

def table_script():
    path = pathlib.Path(__file__).parent.parent / "scripts" / "margins_table.py"
    spec = importlib.util.spec_from_file_location("margins_table", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_table_keeps_failures_and_misses(tmp_path):
    script = table_script()
    target = tmp_path / "table.md"
    assert script.main([str(CASES / "margins_runs"), str(target)]) == 1
    text = target.read_text()
    assert text.startswith("<!-- Generated by scripts/margins_table.py")
    statuses = [line.split("|")[-2].strip() for line in text.splitlines() if line.count("|") == 11]
    assert len(statuses) == 17 and statuses[:2] == ["Status", "---"]
    assert sorted(set(status.split(":")[0] for status in statuses[2:])) == ["failed", "missed"]
    assert "| tt | 27 | 42.5 | xtop.xa.xmp | balanced |" in text and "| missed |" in text
    assert "| ff | 125 | | | | | | | | failed: 03_states_try1.sp: timestep too small; see run.log |" in text
    assert text.count("failed: no run found") == 13
    assert "| tt | 27 | balanced | xa.xmp | 42.5 |" in text
    assert "xa.xsw" not in text


def test_table_without_runs_fails(tmp_path):
    assert table_script().main([str(tmp_path), str(tmp_path / "table.md")]) == 1
    assert not (tmp_path / "table.md").exists()


# Devices of an extracted leaf, named by their schematic twins

def test_extracted_devices_take_their_schematic_names():
    extracted = "\n".join([
        ".subckt ikat_top vddio vss",
        "xcore vddio vss cell",
        ".ends",
        ".subckt cell vddio vss",
        "X0 kick vbg vss vss sg13_hv_nmos ad=0.68p pd=4.68u w=2u l=1u",
        "X1 hold kick vddio vddio sg13_hv_pmos w=0.5u l=2u",
        "X2 vss vss vss vss npn13g2 nx=1",
        "X3 a b vss vss sg13_hv_nmos w=1u l=1u",
        ".ends",
        "xtop vddio 0 ikat_top",
    ])
    schematic = "\n".join([
        ".subckt cell vddio vss",
        "xmsense kick vbg vss vss sg13_hv_nmos w=2u l=1u",
        "xmholdp hold kick vddio vddio sg13_hv_pmos w=0.5u l=2u",
        "xmother a b vss vss sg13_hv_nmos w=2u l=1u",
        ".ends",
    ])
    found = margins.monitor_devices(extracted, schematics={"cell": schematic})
    paths = sorted(device.path for device in found)
    assert paths == ["xtop.xcore.x0", "xtop.xcore.x1", "xtop.xcore.x3"]
    assert margins.local("xtop.xcore.x0") == "xcore.xmsense"
    assert margins.local("xtop.xcore.x1") == "xcore.xmholdp"
    assert margins.local("xtop.xcore.x3") == "xcore.x3"


def test_a_shorted_dummy_is_not_judged():
    assert margins.dummy("x2 vss vss vss vss npn13g2 nx=1".split())
    assert not margins.dummy("x2 c b vss vss npn13g2 nx=1".split())
    assert margins.dummy("x9 n1 n1 n1 vss sg13_hv_nmos w=1u l=1u".split())
