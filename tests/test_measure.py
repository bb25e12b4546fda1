"""Trip measurement and raw reader tests"""

import shutil
import subprocess

import numpy as np
import pytest

from ikat import measure, raw, trim

CASES = __import__("pathlib").Path(__file__).parent / "cases"


# Measurement on waveforms with known answers

def test_crossing_of_a_ramp():
    time = np.linspace(0.0, 1e-3, 101)
    signal = 1.2 - 300.0 * time
    assert measure.crossing(time, signal, 1.080, "fall") == pytest.approx(0.4e-3, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.crossing(time, signal, 1.080, "rise")


def test_crossing_picks_the_edge_asked_for():
    time = np.linspace(0.0, 4.0, 401)
    signal = np.where(time < 1.0, 0.0, np.where(time < 3.0, 1.0, 0.0))
    assert measure.crossing(time, signal, 0.5, "rise") == pytest.approx(0.995, abs=0.006)
    assert measure.crossing(time, signal, 0.5, "fall") == pytest.approx(2.995, abs=0.006)
    with pytest.raises(measure.MeasureError):
        measure.crossing(time, signal, 0.5, "fall", start=3.5)
    with pytest.raises(measure.MeasureError):
        measure.crossing(time, signal, 0.5, "down")


def test_trip_reads_the_rail_not_the_time():
    time = np.linspace(0.0, 2e-3, 2001)
    rail = 1.2 - 100.0 * time
    output = np.where(rail > 1.0813, rail, 0.0)
    fall = measure.trip(time, rail, output, "fall")
    assert fall == pytest.approx(1.0813, abs=2e-4)
    assert abs(fall - 2 * 1.0813) > 0.5 and abs(fall + 1.0813) > 1.0


def test_rising_trip_after_a_turn():
    time = np.linspace(0.0, 2.0, 4001)
    rail = np.where(time < 1.0, 1.2 - 0.3 * time, 0.9 + 0.3 * (time - 1.0))
    low = np.where(time < 1.0, rail < 1.080, rail < 1.105)
    output = np.where(low, 0.0, rail)
    assert measure.trip(time, rail, output, "fall") == pytest.approx(1.080, abs=2e-4)
    assert measure.trip(time, rail, output, "rise", start=1.0) == pytest.approx(1.105, abs=2e-4)


def test_delay_from_trigger_to_output():
    time = np.linspace(0.0, 10e-6, 10001)
    trigger = np.where(time < 2e-6, 1.2, 1.0)
    output = np.where(time < 3.5e-6, 1.0, 0.0)
    assert measure.delay(time, trigger, 1.1, "fall", output, 0.5, "fall") == pytest.approx(1.5e-6, abs=2e-9)


def test_worst_keeps_sign_in_both_orders():
    assert measure.worst([3.0, -7.0, 5.0]) == -7.0
    assert measure.worst([5.0, -7.0, 3.0]) == -7.0
    assert measure.worst([-2.0, 9.0]) == 9.0
    assert measure.worst([9.0, -2.0]) == 9.0
    assert measure.spread([1.081, 1.077, 1.079]) == pytest.approx(0.004)
    assert measure.spread([1.077, 1.081]) == pytest.approx(0.004)
    with pytest.raises(measure.MeasureError):
        measure.worst([])
    with pytest.raises(measure.MeasureError):
        measure.spread([1.0, float("nan")])


# Trim search on a known trip curve

def test_predicted_code_from_one_trip_both_ways():
    for offset, expected in ((0.0, 16), (0.0070, 15), (-0.0070, 17), (0.0030, 16), (-0.0030, 16), (0.040, 10)):
        assert trim.predicted(trim.TARGET + offset) == expected, offset
    assert trim.predicted(0.80) == 31
    assert trim.predicted(1.40) == 0


def test_code_from_the_step_law():
    assert trim.predicted(1.0797) == 16
    assert trim.predicted(1.0741) == 17
    assert trim.predicted(1.0900) == 14
    assert trim.predicted(0.9000) == 31
    assert trim.predicted(1.3000) == 0
    assert trim.predicted(2.7363, target=trim.IO_TARGET, step=trim.IO_STEP) == 17
    assert trim.predicted(2.7500, 20, trim.IO_TARGET, trim.IO_STEP) == 20


# Raw files written by ngspice

@pytest.fixture(scope="module")
def ramp_raw(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("ramp")
    paths = {}
    for kind in ("binary", "ascii"):
        path = folder / f"ramp_{kind}.raw"
        environment = {"SPICE_ASCIIRAWFILE": "1" if kind == "ascii" else "0"}
        done = subprocess.run(["ngspice", "-b", "-r", str(path), str(CASES / "ramp.sp")], capture_output=True, text=True,
                              cwd=folder, env={**__import__("os").environ, **environment})
        assert done.returncode == 0, done.stdout + done.stderr
        paths[kind] = path
    return paths


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_raw_ramp_crossings(ramp_raw, kind):
    plot = raw.last(ramp_raw[kind])
    assert {"time", "v(rail)", "v(out)"} <= set(plot)
    assert measure.crossing(plot["time"], plot["v(rail)"], 1.080, "fall") == pytest.approx(1.2e-3, rel=1e-6)
    assert measure.trip(plot["time"], plot["v(rail)"], plot["v(out)"], "fall") == pytest.approx(1.05, abs=2e-4)


def test_truncated_raw_fails(ramp_raw, tmp_path):
    data = ramp_raw["binary"].read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: len(data) - 100])
    with pytest.raises(raw.RawError):
        raw.read(cut)
    cut.write_bytes(data[:200])
    with pytest.raises(raw.RawError):
        raw.read(cut)


def test_garbled_raw_fails(ramp_raw, tmp_path):
    text = ramp_raw["ascii"].read_text()
    bad = tmp_path / "bad.raw"
    bad.write_text(text.replace("No. Points:", "No. Points: many #"))
    with pytest.raises(raw.RawError):
        raw.read(bad)
    lines = text.split("\n")
    middle = len(lines) - 20
    lines[middle] = "\tgarbage"
    bad.write_text("\n".join(lines))
    with pytest.raises(raw.RawError):
        raw.read(bad)
    empty = tmp_path / "empty.raw"
    empty.write_text("")
    with pytest.raises(raw.RawError):
        raw.read(empty)


# por_n edges and time in a state

def test_edges_counts_each_crossing_after_start():
    from ikat import monitor

    time = np.arange(10.0)
    rail = np.full(10, 1.2)
    output = np.array([1.2, 1.2, 0.0, 0.0, 1.2, 1.2, 0.0, 1.2, 1.2, 1.2])
    assert monitor.edges(time, rail, output) == (2, 2)
    assert monitor.edges(time, rail, output, start=5.0) == (1, 1)
    assert monitor.edges(time, rail, output[::-1]) == (2, 2)
    assert monitor.edges(time, rail, np.full(10, 1.2)) == (0, 0)


def test_time_in_a_state_and_span_within_a_window():
    from ikat import disturb

    time = np.array([0.0, 1.0, 2.0, 4.0, 8.0])
    low = np.array([False, True, True, False, False])
    assert disturb.time_in(time, low, (0.0, 8.0)) == pytest.approx(3.0)
    assert disturb.time_in(time, low, (2.0, 8.0)) == pytest.approx(2.0)
    assert disturb.time_in(time, ~low, (0.0, 8.0)) == pytest.approx(5.0)
    assert disturb.span(time, np.array([0.0, 1.0, -2.0, 0.5, 0.0]), (0.0, 4.0)) == pytest.approx(3.0)
    with pytest.raises(measure.MeasureError):
        disturb.span(time, np.zeros(5), (5.0, 6.0))


def test_trip_reads_the_rail_ahead_of_the_edge():
    time = np.linspace(0.0, 10e-6, 1001)
    rail = 1.2 - 1e3 * time                      # 1 mV/us down from 1.2 V
    output = np.where(time < 5e-6, rail, 0.0)    # falls at 5 us
    rail = np.where((time >= 4.9e-6) & (time < 5.2e-6), rail - 0.005, rail)  # the edge rings the rail
    assert measure.trip(time, rail, output, "fall") == pytest.approx(1.195 - 0.005, abs=2e-4)
    assert measure.trip(time, rail, output, "fall", lead=1e-6) == pytest.approx(1.196, abs=2e-5)


def test_trip_of_another_rail_reads_that_rail():
    time = np.linspace(0.0, 2e-3, 2001)
    vddio = 3.3 - 400.0 * time                   # crosses 2.750 V at 1.375 ms
    vcore = np.full_like(time, 1.2)
    output = np.where(vddio > 2.750, vcore, 0.0)
    fall = measure.trip(time, vddio, output, "fall", supply=vcore)
    assert fall == pytest.approx(2.750, abs=5e-4)
    # against half of VDDIO the output (0 or 1.2 V) is always low, so no falling edge is found
    with pytest.raises(measure.MeasureError):
        measure.trip(time, vddio, output, "fall")
    rising = np.where(vddio[::-1] > 2.800, 1.2, 0.0)
    assert measure.trip(time, vddio[::-1], rising, "rise", supply=vcore) == pytest.approx(2.800, abs=5e-4)


def test_edges_counts_only_inside_the_window():
    from ikat import monitor

    time = np.arange(10.0)
    rail = np.full(10, 1.2)
    output = np.array([1.2, 1.2, 0.0, 0.0, 1.2, 1.2, 0.0, 1.2, 1.2, 1.2])
    assert monitor.edges(time, rail, output, end=4.0) == (1, 1)
    assert monitor.edges(time, rail, output, start=4.0, end=6.0) == (1, 0)
    assert monitor.edges(time, rail, output, start=7.0) == (0, 0)
