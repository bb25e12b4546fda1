"""Tests of the whole-monitor logic run's measurements"""

import numpy as np
import pytest

from ikat import measure, whole_logic

CORE_LAG = 0.4e-6       # s, por_n behind cmp_raw in the synthetic run
IO_LAG = 0.7e-6         # s, por_n behind cmp_io_raw
CORE_RETURN = 1.5e-6    # s, CMP_OUT back after FORCE is raised
IO_RETURN = 3.0e-6      # s, CMP_OUT back after VDDIO turns


def square(periods, period=20e-9, points=40):
    time = np.linspace(0.0, periods * period, periods * points + 1)
    return time, np.where((time % period) < period / 2, 1.0, -1.0)


def test_rising_counts_every_edge():
    time, clock = square(10)
    edges = whole_logic.rising(time, -clock)
    assert len(edges) == 10
    assert edges[1] - edges[0] == pytest.approx(20e-9, rel=0.05)


def test_rising_ignores_falling_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert len(whole_logic.rising(time, np.array([1.0, -1.0, -1.0, -1.0]))) == 0


def test_low_and_high_time_split_a_known_pulse():
    time = np.linspace(0.0, 10e-6, 1001)
    rail = np.full_like(time, 1.2)
    signal = np.where((time >= 2e-6) & (time < 5e-6), 0.0, 1.2)
    assert whole_logic.low_time(time, signal, rail, 0.0, 10e-6) == pytest.approx(3e-6, rel=0.01)
    assert whole_logic.high_time(time, signal, rail, 0.0, 10e-6) == pytest.approx(7e-6, rel=0.01)
    assert whole_logic.low_time(time, signal, rail, 6e-6, 10e-6) == 0.0


def test_clock_points_run_only_inside_windows():
    points = whole_logic.clock_points([(1e-6, 1e-6 + 10 * whole_logic.PERIOD)])
    rises = [time for (time, level), (_, before) in zip(points[1:], points[:-1]) if level == 1.0 and before == 0.0]
    assert len(rises) == 10
    assert points[1][0] == pytest.approx(1e-6)
    assert points[-1][0] < 1e-6 + 10 * whole_logic.PERIOD


def test_timeline_keeps_rails_and_force_when_exits_move():
    first = whole_logic.Timeline(1.2, 3.3, 1.08)
    moved = whole_logic.Timeline(1.2, 3.3, 1.08, whole_logic.Exits(first.force_high + 2e-6, first.turn + 4e-6))
    assert moved.force == first.force
    assert moved.rail[:-1] == first.rail[:len(moved.rail) - 1]
    assert moved.io[:-1] == first.io[:len(moved.io) - 1]
    assert moved.end < first.end
    assert min(volts for time, volts in first.io if time > first.sweep) == whole_logic.IO_LOW


def test_timeline_enters_test_mode_on_clock_edges():
    timeline = whole_logic.Timeline(1.2, 3.3, 1.08)
    points = whole_logic.clock_points(timeline.clock)
    for entry in (timeline.entry, timeline.io_entry):
        rises = [time for (time, level), (_, before) in zip(points[1:], points[:-1])
                 if level == 1.0 and before == 0.0 and entry < time < entry + 1e-6]
        assert len(rises) >= 2
        assert rises[0] > entry + whole_logic.TESTER_EDGE


def test_timeline_refuses_exits_outside_their_readings():
    first = whole_logic.Timeline(1.2, 3.3, 1.08)
    with pytest.raises(measure.MeasureError):
        whole_logic.Timeline(1.2, 3.3, 1.08, whole_logic.Exits(first.force_low, first.turn + 4e-6))
    with pytest.raises(measure.MeasureError):
        whole_logic.Timeline(1.2, 3.3, 1.08, whole_logic.Exits(first.force_high + 2e-6, first.sweep))


def synthetic(release_edges=66, reset_falls=True, exit_lag=whole_logic.EXIT_LAG, reset_after_exit=0.0,
              reset_in_sweep=0.0):
    """A run whose rail browns out, with rst_n released release_edges CLK edges after por_n rises, then
    both readings in test mode with TEST_MODE lowered exit_lag after CMP_OUT rises.

    reset_after_exit pulls rst_n low for that long after the core channel's exit, and reset_in_sweep
    for that long from the bottom of the VDDIO sweep.
    """
    base = whole_logic.Timeline(1.2, 3.3, 1.08)
    core_back, io_back = base.force_high + CORE_RETURN, base.turn + IO_RETURN
    timeline = whole_logic.Timeline(1.2, 3.3, 1.08, whole_logic.Exits(core_back + exit_lag, io_back + exit_lag))
    timeline.bursts((150e-6, timeline.recovery + 8e-6))
    time = np.arange(0.0, timeline.end, 5e-9)
    rail = np.interp(time, *zip(*timeline.rail))
    clock = np.interp(time, *zip(*whole_logic.clock_points(timeline.clock))) * 1.2
    test_mode = np.interp(time, *zip(*timeline.test_mode)) * 1.2
    por_up, por_back = 150.007e-6, timeline.recovery + 8.007e-6

    # raw decisions and por_n
    core_low = (time > timeline.force_low + 1e-6) & (time < core_back)
    io_low = (time > timeline.sweep + 2e-6) & (time < io_back)
    cmp_raw = np.where(core_low, 0.0, 1.2)
    cmp_io_raw = np.where(io_low, 0.0, 1.2)
    por = np.where((time > por_up) & ((time < timeline.brown_out + 0.5e-6) | (time > por_back)), 1.2, 0.0)
    por[(time > timeline.force_low + 1e-6) & (time < core_back + CORE_LAG)] = 0.0
    por[(time > timeline.sweep + 2e-6) & (time < io_back + IO_LAG)] = 0.0

    # rst_n released after the stretch, held high in test mode
    reset = np.zeros_like(time)
    for rise in (por_up, por_back):
        edges = whole_logic.rising(time, clock - 0.6)
        after = edges[edges > rise][release_edges - 1] + 2e-9
        stop = timeline.brown_out + 1.8e-6 if rise == por_up else timeline.end
        reset[(time > after) & (time < stop)] = 1.2
    if not reset_falls:
        reset[(time > timeline.brown_out) & (time < por_back)] = 1.2
    reset[time > timeline.entry] = 1.2
    exited = timeline.exits.core + whole_logic.TESTER_EDGE
    reset[(time > exited) & (time < exited + reset_after_exit)] = 0.0
    reset[(time > timeline.turn) & (time < timeline.turn + reset_in_sweep)] = 0.0

    # CMP_OUT shows the selected raw decision in test mode
    testing = np.zeros_like(time, bool)
    for entry, leave in ((timeline.entry, timeline.exits.core), (timeline.io_entry, timeline.exits.io)):
        testing |= (time > entry + 0.4e-6) & (time < leave + 0.05e-6)
    selected = np.where(time > timeline.select, cmp_io_raw, cmp_raw)
    cmp_out = np.where(testing, selected, 0.0)
    plot = {"time": time, "v(vcore)": rail, "v(rst_n)": reset, "v(clk)": clock, "v(por_n)": por,
            "v(cmp_out)": cmp_out, "v(cmp_raw)": cmp_raw, "v(cmp_io_raw)": cmp_io_raw, "v(test_mode)": test_mode}
    return plot, timeline


def test_clocked_counts_the_stretch_and_the_delay():
    plot, timeline = synthetic()
    figures = whole_logic.clocked(plot, timeline)
    assert figures["release_clocks"] == 66
    assert figures["power_up_clocks"] == 66
    assert figures["delay_us"] == pytest.approx(0.8, abs=0.01)
    assert figures["testmode_reset_us"] == 0.0
    assert figures["cmp_out_low"] == 1 and figures["cmp_out_high"] == 1


def test_clocked_reads_both_readings_in_test_mode():
    plot, timeline = synthetic()
    figures = whole_logic.clocked(plot, timeline)
    assert figures["testmode_lag_us"] == pytest.approx(CORE_LAG * 1e6, abs=0.01)
    assert figures["io_testmode_lag_us"] == pytest.approx(IO_LAG * 1e6, abs=0.01)
    assert figures["io_testmode_reset_us"] == 0.0
    assert figures["io_sweep_reset_us"] == 0.0
    assert figures["io_cmp_out_low"] == 1 and figures["io_cmp_out_high"] == 1


def test_cmp_out_returns_find_each_reading():
    plot, timeline = synthetic()
    returns = whole_logic.cmp_out_returns(plot, timeline)
    assert returns.core == pytest.approx(timeline.force_high + CORE_RETURN, abs=10e-9)
    assert returns.io == pytest.approx(timeline.turn + IO_RETURN, abs=10e-9)


def test_clocked_sees_a_reset_after_the_core_exit():
    plot, timeline = synthetic(reset_after_exit=9.9e-6)
    figures = whole_logic.clocked(plot, timeline)
    assert figures["testmode_reset_us"] == pytest.approx(9.9, abs=0.02)
    assert figures["io_testmode_reset_us"] == 0.0


def test_clocked_sees_a_reset_in_the_vddio_sweep():
    plot, timeline = synthetic(reset_in_sweep=2e-6)
    figures = whole_logic.clocked(plot, timeline)
    assert figures["io_sweep_reset_us"] == pytest.approx(2.0, abs=0.02)
    assert figures["io_testmode_reset_us"] == pytest.approx(2.0, abs=0.02)
    assert figures["testmode_reset_us"] == 0.0


def test_clocked_fails_when_the_exit_is_late():
    plot, timeline = synthetic(exit_lag=3e-6)
    with pytest.raises(measure.MeasureError, match="TEST_MODE fell"):
        whole_logic.clocked(plot, timeline)


def test_clocked_sees_a_short_stretch():
    plot, timeline = synthetic(release_edges=63)
    assert whole_logic.clocked(plot, timeline)["release_clocks"] == 63


def test_clocked_fails_when_reset_never_falls():
    plot, timeline = synthetic(reset_falls=False)
    with pytest.raises(measure.MeasureError):
        whole_logic.clocked(plot, timeline)


def test_missing_vector_fails():
    plot, timeline = synthetic()
    del plot["v(clk)"]
    with pytest.raises(KeyError):
        whole_logic.clocked(plot, timeline)


def test_missing_cmp_out_edge_fails():
    plot, timeline = synthetic()
    plot["v(cmp_out)"] = np.where(plot["time"] > timeline.sweep, 1.2, plot["v(cmp_out)"])
    with pytest.raises(measure.MeasureError):
        whole_logic.clocked(plot, timeline)


def test_unknown_times_the_bridge_level():
    time = np.linspace(0.0, 10e-6, 10001)
    clean = np.where(time > 5e-6, 1.2, 0.0)
    unknown = np.where((time > 2e-6) & (time < 4e-6), whole_logic.UNKNOWN, clean)
    plot = {"time": time, "v(rst_a)": clean, "v(force_a)": unknown, "v(cmp_out_a)": clean}
    assert whole_logic.unknown(plot, 0.0) == pytest.approx(2e-6, rel=0.01)
    assert whole_logic.unknown(plot, 4e-6) == 0.0
    plot["v(force_a)"] = clean
    assert whole_logic.unknown(plot, 0.0) == 0.0


def test_unknown_leaves_out_bridge_edges():
    time = np.concatenate((np.linspace(0.0, 5e-6, 501), [5e-6 + 0.02e-9, 5e-6 + 0.05e-9], np.linspace(5.1e-6, 10e-6, 491)))
    edge = np.where(time < 5e-6, 0.0, 1.2)
    edge[501:503] = (0.55, 0.65)
    plot = {"time": time, "v(rst_a)": edge, "v(force_a)": edge, "v(cmp_out_a)": edge}
    assert whole_logic.unknown(plot, 0.0) == 0.0


def test_clocked_reports_each_exit_after_cmp_out():
    plot, timeline = synthetic(exit_lag=1.1e-6)
    figures = whole_logic.clocked(plot, timeline)
    assert figures["exit_after_cmp_out_us"] == pytest.approx(1.1 + 0.05, abs=0.01)
    assert figures["io_exit_after_cmp_out_us"] == pytest.approx(1.1 + 0.05, abs=0.01)
