"""Tests of the test-mode testbench's measurements"""

import numpy as np
import pytest

from ikat import measure, monitor, testmode


def ramp_plot(trip=1.0850, ratio=0.555, offset=0.0004, fall_at=None):
    """A rail ramping down at 2.5 V/s, vsense following it, and cmp_raw falling where the rail is at trip."""
    time = np.linspace(0.0, 4e-3, 40001)
    rail = 1.09 - 2.5 * time
    vsense = ratio * rail + offset
    moment = (1.09 - trip) / 2.5 if fall_at is None else fall_at
    cmp_raw = np.where(time < moment, rail, 0.0)
    return {"time": time, "v(vcore)": rail, "v(vddio)": np.full_like(time, 3.3), "v(cmp_raw)": cmp_raw,
            "v(xtop.vsense)": vsense, "v(xtop.vref)": np.full_like(time, 0.6)}


def test_fall_in_reads_the_rail_ahead_of_the_edge():
    plot = ramp_plot()
    trip, moment = testmode.fall_in(plot, "cmp_raw", (0.0, 4e-3))
    assert trip == pytest.approx(1.0850 + 2.5 * monitor.LEAD, abs=2e-6)
    assert moment == pytest.approx(0.002 - monitor.LEAD, abs=1e-6)


def test_fall_in_fails_outside_its_window():
    plot = ramp_plot()
    with pytest.raises(measure.MeasureError, match="did not fall in its window"):
        testmode.fall_in(plot, "cmp_raw", (0.0, 1.5e-3))
    with pytest.raises(measure.MeasureError):
        testmode.fall_in(plot, "cmp_raw", (2.5e-3, 4e-3))


def test_fall_in_fails_on_an_edge_at_its_window_start():
    plot = ramp_plot()
    with pytest.raises(measure.MeasureError, match="above the window"):
        testmode.fall_in(plot, "cmp_raw", (0.002 - testmode.SETTLE / 2, 4e-3))
    assert testmode.fall_in(plot, "cmp_raw", (0.002 - 2 * testmode.SETTLE, 4e-3))[0] > 1.085


def test_sensed_gives_vsense_and_its_offset():
    plot = ramp_plot(ratio=0.5)
    trip, level, offset = testmode.sensed(plot, "cmp_raw", (0.0, 4e-3))
    assert level == pytest.approx(0.5 * trip + 0.0004, abs=1e-9)
    assert offset == pytest.approx(level - 0.6, abs=1e-9)


def run_plot(ratio=0.54, offset=0.0003):
    """Both codes' windows, a VDDIO window and the held rail, with vsense offset by the leakage, which reverses at 10.25 ms."""
    time = np.linspace(0.0, 10.5e-3, 105001)
    rail = np.interp(time, [0.0, 4e-3, 4.001e-3, 6e-3, 6.001e-3, 10e-3, 10.001e-3, 10.5e-3],
                     [1.09, 1.08, 1.2, 1.2, 1.115, 1.105, 1.2, 1.2])
    vddio = np.interp(time, [0.0, 5e-3, 6e-3, 6.001e-3], [3.3, 2.76, 2.735, 3.3])
    cmp_raw = np.where(((time > 2e-3) & (time < 4e-3)) | ((time > 8e-3) & (time < 10e-3)), 0.0, rail)
    cmp_io_raw = np.where((time > 5.4e-3) & (time < 6e-3), 0.0, rail)
    vsense = ratio * rail + np.where(time <= 10.25e-3, offset, -offset)
    plot = {"time": time, "v(vcore)": rail, "v(vddio)": vddio, "v(cmp_raw)": cmp_raw, "v(cmp_io_raw)": cmp_io_raw,
            "v(xtop.vsense)": vsense, "v(xtop.vref)": np.full_like(time, 0.6)}
    windows = {"mid": (0.0, 4e-3), "io": (5e-3, 6e-3), "other": (6e-3, 10e-3)}
    return plot, windows


def test_readings_refer_the_leakage_to_the_rail():
    for ratio in (0.54, 0.6):
        plot, windows = run_plot(ratio)
        trips, drop, found, io_trip = testmode.readings(plot, windows, 10.25e-3, 10.5e-3)
        assert trips["mid"][0] == pytest.approx(1.085 + 2.5 * monitor.LEAD, abs=1e-5)
        assert trips["other"][0] == pytest.approx(1.11 + 2.5 * monitor.LEAD, abs=1e-5)
        assert drop == pytest.approx(0.0006, abs=1e-7)
        assert found == pytest.approx(ratio, rel=1e-3)
        assert io_trip == pytest.approx(2.75 + 25.0 * monitor.LEAD, abs=1e-4)


def test_readings_fail_without_the_other_trip():
    plot, windows = run_plot()
    plot["v(cmp_raw)"] = np.where(plot["time"] > 6e-3, plot["v(vcore)"], plot["v(cmp_raw)"])
    with pytest.raises(measure.MeasureError):
        testmode.readings(plot, windows, 10.25e-3, 10.5e-3)


def test_switched_raises_the_pins_that_the_other_code_sets():
    deck = monitor.fixture(monitor.MID_CODE, [(0.0, 1.2), (1e-3, 1.2)], 1e-3)
    changed = testmode.switched(deck, 5e-4)
    assert "rt2 0 t2 1k" not in changed
    assert "vt2 t2_src 0 pwl(0 0 0.0005 0 0.000501 {vdd})" in changed
    assert "rt2 t2_src t2 1k" in changed
    for line in ("rt4 vddio_src t4 1k", "rt3 0 t3 1k", "rt1 0 t1 1k", "rt0 0 t0 1k"):
        assert line in changed


def test_switched_fails_without_the_static_pin():
    deck = monitor.fixture(monitor.MID_CODE, [(0.0, 1.2), (1e-3, 1.2)], 1e-3).replace("rt2 0 t2 1k", "")
    with pytest.raises(ValueError, match="t2"):
        testmode.switched(deck, 5e-4)


def test_missing_vector_fails():
    plot = ramp_plot()
    del plot["v(xtop.vsense)"]
    with pytest.raises(KeyError):
        testmode.sensed(plot, "cmp_raw", (0.0, 4e-3))
