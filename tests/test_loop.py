"""Loop-gain measurement and the comparator's cut for its probe"""

import importlib.util
import pathlib
import shutil
import subprocess

import numpy as np
import pytest
from scipy.optimize import brentq

from ikat import cmp_loop, loopgain, raw

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def two_pole(frequency, gain, first, second):
    s = 2j * np.pi * np.asarray(frequency, float)
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def two_pole_margin(gain, first, second):
    unity = brentq(lambda f: abs(two_pole(f, gain, first, second)) - 1, first, 1e3 * second)
    return 180 - np.degrees(np.arctan(unity / first) + np.arctan(unity / second)), unity


# Margins of loops given as data

@pytest.mark.parametrize("second", [2e5, 1e6, 5e6])
def test_two_pole_margin(second):
    frequency = np.logspace(-1, 9, 201)
    expected, unity = two_pole_margin(1e4, 10.0, second)
    print(f"two poles at 10 Hz and {second:g} Hz: {expected:.2f} deg at {unity:.4g} Hz")
    figures = loopgain.margin(frequency, two_pole(frequency, 1e4, 10.0, second))
    assert figures["phase_margin_deg"] == pytest.approx(expected, abs=1.0)
    assert figures["unity_hz"] == pytest.approx(unity, rel=0.02)
    assert figures["dc_gain_db"] == pytest.approx(80.0, abs=0.01)


def test_gain_that_never_crosses_unity_fails():
    frequency = np.logspace(-1, 6, 141)
    with pytest.raises(loopgain.LoopError, match="never falls to unity"):
        loopgain.margin(frequency, two_pole(frequency, 1e4, 1e9, 1e10))
    with pytest.raises(loopgain.LoopError, match="never above unity"):
        loopgain.margin(frequency, two_pole(frequency, 0.5, 10.0, 1e6))


def test_positive_feedback_fails():
    frequency = np.logspace(-1, 9, 201)
    with pytest.raises(loopgain.LoopError, match="positive feedback"):
        loopgain.margin(frequency, -two_pole(frequency, 1e4, 10.0, 1e6))


def test_bad_data_fails():
    frequency = np.logspace(-1, 9, 201)
    loop = two_pole(frequency, 1e4, 10.0, 1e6)
    loop[50] = np.nan
    with pytest.raises(loopgain.LoopError, match="not finite"):
        loopgain.margin(frequency, loop)
    with pytest.raises(loopgain.LoopError, match="equal lengths"):
        loopgain.margin(frequency[:-1], two_pole(frequency, 1e4, 10.0, 1e6))


def test_combination_of_ideal_injections():
    # A stiff driver takes the whole injected current, so the loop gain is the voltage run's ratio.
    tv = two_pole(np.logspace(0, 6, 61), 1e3, 10.0, 1e5)
    assert np.allclose(loopgain.combine(tv, np.full(tv.shape, 1e-12)), tv, rtol=1e-6)
    with pytest.raises(loopgain.LoopError):
        loopgain.combine(tv, np.zeros(tv.shape))


# Settled state of a transient

def settling_plot():
    time = np.linspace(0, 400e-6, 401)
    return {"time": time, "v(fast)": 1.0 - np.exp(-time / 10e-6), "v(slow)": 1.0 - np.exp(-time / 200e-6),
            "v(n.x1.m1#di)": np.zeros(time.size), "i(vdd)": np.ones(time.size)}


def test_state_at_the_end_and_at_a_moment():
    plot = settling_plot()
    state = loopgain.final_state(plot)
    assert set(state) == {"fast", "slow"}
    assert state["slow"] == pytest.approx(1 - np.exp(-2), abs=1e-9)
    assert loopgain.final_state(plot, 100e-6)["slow"] == pytest.approx(1 - np.exp(-0.5), abs=1e-3)
    assert "nodeset v(fast)=1" in loopgain.nodesets(state)


def test_unsettled_node_fails():
    plot = settling_plot()
    loopgain.steady(plot, ("fast",))
    with pytest.raises(loopgain.LoopError, match="slow moves"):
        loopgain.steady(plot, ("fast", "slow"))
    with pytest.raises(loopgain.LoopError, match="fast moves"):
        loopgain.steady(plot, ("fast",), 30e-6)
    with pytest.raises(loopgain.LoopError, match="no time points"):
        loopgain.final_state({"time": np.zeros(1), "v(fast)": np.zeros(1)})


# A loop simulated by ngspice with the probe of the testbenches

@pytest.fixture(scope="module")
def twopole_raw(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("loop")
    done = subprocess.run(["ngspice", "-b", str(CASES / "loop_twopole.sp")], capture_output=True, text=True, cwd=folder)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "loop_twopole_voltage.raw", folder / "loop_twopole_current.raw"


def test_simulated_two_pole_margin(twopole_raw):
    expected, unity = two_pole_margin(1e3 * 50, 1 / (2 * np.pi * 1e6 * 100e-9), 1 / (2 * np.pi * 50e3 * 10e-12))
    frequency, loop = loopgain.read_loop(*twopole_raw, ("x", "y"))
    figures = loopgain.margin(frequency, loop)
    print(f"simulated two-pole loop: {figures['phase_margin_deg']:.2f} deg, expected {expected:.2f} deg")
    assert figures["phase_margin_deg"] == pytest.approx(expected, abs=1.0)
    assert figures["unity_hz"] == pytest.approx(unity, rel=0.02)
    assert figures["dc_gain_db"] == pytest.approx(20 * np.log10(5e4), abs=0.1)


def test_truncated_loop_raw_fails(twopole_raw, tmp_path):
    voltage, current = twopole_raw
    data = current.read_bytes()
    cut = tmp_path / "cut.raw"
    for size in (len(data) - 100, 300):
        cut.write_bytes(data[:size])
        with pytest.raises(raw.RawError):
            loopgain.read_loop(voltage, cut, ("x", "y"))


def test_missing_loop_raw_fails(twopole_raw, tmp_path):
    voltage, _ = twopole_raw
    with pytest.raises(loopgain.LoopError, match="no raw file"):
        loopgain.read_loop(voltage, tmp_path / "absent.raw", ("x", "y"))


def test_garbled_loop_raw_fails(twopole_raw, tmp_path):
    voltage, current = twopole_raw
    data = current.read_bytes()
    bad = tmp_path / "bad.raw"
    bad.write_bytes(data.replace(b"No. Points:", b"No. Points: some", 1))
    with pytest.raises(raw.RawError):
        loopgain.read_loop(voltage, bad, ("x", "y"))
    bad.write_bytes(data.replace(b"i(vprobe)", b"i(vother)", 1))
    with pytest.raises(loopgain.LoopError, match="no vector"):
        loopgain.read_loop(voltage, bad, ("x", "y"))


# The comparator copy with its replica loop cut

def test_split_cuts_the_follower_gate():
    text, drive, source = cmp_loop.split((CASES / "loop_comparator.spice").read_text())
    assert source == "rhtop"
    lines = [line.split() for line in text.split("\n") if line.strip()]
    assert drive == "otaout"
    assert lines[0] == [".subckt", cmp_loop.SPLIT, "vddio", "vss", "inp", "inn", "ready", "ib", "ok_hv", "cmp_hv",
                        "otaout", "loop_gate"]
    follower = next(fields for fields in lines if fields[0] == "xmh")
    assert follower[1:4] == ["hdiode", "loop_gate", "rhtop"]
    assert sum(fields.count("otaout") for fields in lines[1:]) == 3


def test_split_needs_one_follower():
    text = (CASES / "loop_comparator.spice").read_text()
    with pytest.raises(loopgain.LoopError, match="not one"):
        cmp_loop.split(text.replace("xmh ", "xmfollow "))
    with pytest.raises(loopgain.LoopError, match="not one"):
        cmp_loop.split(text.replace("xrh1 ", "xmh "))
    with pytest.raises(loopgain.LoopError, match="no subcircuit"):
        cmp_loop.split(text.replace("ikat_comparator", "other"))


def test_split_refuses_a_gate_on_a_port():
    text = (CASES / "loop_comparator.spice").read_text()
    with pytest.raises(loopgain.LoopError, match="is the port inn"):
        cmp_loop.split(text.replace("xmh hdiode otaout rhtop", "xmh hdiode inn rhtop"))


def test_split_refuses_a_follower_that_is_no_transistor():
    text = (CASES / "loop_comparator.spice").read_text()
    with pytest.raises(loopgain.LoopError, match="not a transistor"):
        cmp_loop.split(text.replace("xmh hdiode otaout rhtop vss sg13_hv_nmos w=20u l=1u", "xmh hdiode otaout"))


@pytest.mark.parametrize("order", [("on", "off"), ("off", "on")])
def test_worst_margin_takes_the_least(order):
    margins = {"on": 61.5, "off": 72.0}
    figures = {f"phase_margin_{state}_deg": margins[state] for state in order}
    figures.update({f"unity_{state}_mhz": 0.5 for state in order})
    assert cmp_loop.worst_margin(figures) == 61.5
    with pytest.raises(loopgain.LoopError, match="no state"):
        cmp_loop.worst_margin({"unity_on_mhz": 0.5})


# Table of the fifteen points

def points_table():
    spec = importlib.util.spec_from_file_location("points_table", ROOT / "scripts" / "points_table.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_points_printout_is_parsed():
    table = points_table()
    printout = "\n".join([
        "loop ff temp=-40: op_vbg_v=1.0384, phase_margin_deg=83.979, unity_mhz=0.14466",
        "loop ff temp=27.0: the command of bench loop exited with 1: loop: vbg = 1.3 V, outside",
        "startup ff temp=125: settle_us=21.5",
        "row phase_margin, met on the schematic: 83.9 deg",
    ])
    points = table.parse(printout, "loop")
    assert set(points) == {-40, 27}
    assert points[-40]["phase_margin_deg"] == pytest.approx(83.979)
    assert points[27].startswith("the command of bench loop exited with 1")
    assert table.parse(printout, "startup") == {125: {"settle_us": 21.5}}


@pytest.mark.parametrize("margins", [(54.0, 56.0), (56.0, 54.0)])
def test_points_verdict_holds_each_bound(margins):
    table = points_table()
    bounds = {"loop.phase_margin_deg": (55.0, None), "startup.settle_us": (None, 50.0)}
    verdicts = [table.verdict("loop", {"phase_margin_deg": margin, "gain_db": 80.0}, bounds) for margin in margins]
    assert sorted(verdicts) == ["met", "phase_margin_deg under 55"]
    assert table.verdict("startup", {"settle_us": 50.5}, bounds) == "settle_us over 50"
    assert table.verdict("startup", {"settle_us": float("nan")}, bounds) == "settle_us over 50"


def test_points_limits_come_from_the_specification():
    bounds = points_table().limits()
    assert bounds["loop.phase_margin_deg"] == (55.0, None)
    assert bounds["startup.settle_us"] == (None, 50.0)
    assert bounds["startup.ready_margin_us"] == (0.0, None)


# Bandgap loop bench around its simulations

@pytest.mark.parametrize("vbg", [0.85, 1.3])
def test_loop_refuses_vbg_out_of_range(monkeypatch, vbg):
    from ikat import loop
    frequency = np.logspace(-1, 9, 201)
    point = {"vbg": vbg, "va": 0.5, "vb": 0.5, "vref": 0.6}
    monkeypatch.setattr(loopgain, "settle", lambda *arguments, **options: settling_plot())
    monkeypatch.setattr(loopgain, "steady", lambda *arguments, **options: None)
    monkeypatch.setattr(loopgain, "final_state", lambda *arguments, **options: dict(point))
    monkeypatch.setattr(loopgain, "tian", lambda *arguments, **options:
                        (dict(point), frequency, two_pole(frequency, 1e4, 10.0, 1e6)))
    with pytest.raises(loopgain.LoopError, match="outside 0.9 to 1.2 V"):
        loop.measurement(None)


def test_loop_figures_and_units(monkeypatch):
    from ikat import loop
    frequency = np.logspace(-1, 9, 201)
    point = {"vbg": 1.04, "va": 0.5003, "vb": 0.5, "vref": 0.6}
    monkeypatch.setattr(loopgain, "settle", lambda *arguments, **options: settling_plot())
    monkeypatch.setattr(loopgain, "steady", lambda *arguments, **options: None)
    monkeypatch.setattr(loopgain, "final_state", lambda *arguments, **options: dict(point))
    monkeypatch.setattr(loopgain, "tian", lambda *arguments, **options:
                        (dict(point), frequency, two_pole(frequency, 1e4, 10.0, 1e6)))
    expected, unity = two_pole_margin(1e4, 10.0, 1e6)
    figures = loop.measurement(None)
    assert figures["op_vbg_v"] == 1.04
    assert figures["op_va_minus_vb_mv"] == pytest.approx(0.3)
    assert figures["phase_margin_deg"] == pytest.approx(expected, abs=1.0)
    assert figures["unity_mhz"] == pytest.approx(unity / 1e6, rel=0.02)
