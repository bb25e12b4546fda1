"""Tests of the whole-monitor logic run's measurements"""

import numpy as np
import pytest

from ikat import measure, whole_logic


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


def synthetic(release_edges=66, reset_falls=True):
    """A run whose rail browns out, with rst_n released release_edges CLK edges after por_n rises."""
    timeline = whole_logic.Timeline(1.2, 1.08)
    time = np.arange(0.0, timeline.end, 5e-9)
    rail = np.interp(time, *zip(*timeline.rail))
    timeline.bursts((150e-6, timeline.recovery + 8e-6))
    por_up, por_back = 150.007e-6, timeline.recovery + 8.007e-6
    clock = np.interp(time, *zip(*whole_logic.clock_points(timeline.clock))) * 1.2
    por = np.where((time > por_up) & ((time < timeline.brown_out + 0.5e-6) | (time > por_back)), 1.2, 0.0)
    reset = np.zeros_like(time)
    for rise in (por_up, por_back):
        edges = whole_logic.rising(time, clock - 0.6)
        after = edges[edges > rise][release_edges - 1] + 2e-9
        stop = timeline.brown_out + 1.8e-6 if rise == por_up else timeline.end
        reset[(time > after) & (time < stop)] = 1.2
    if not reset_falls:
        reset[(time > timeline.brown_out) & (time < por_back)] = 1.2
    reset[time > timeline.entry] = 1.2
    cmp_out = np.where((time > timeline.entry) & (time < timeline.force_low)
                       | (time > timeline.force_high + 1e-6) & (time < timeline.exit), 1.2, 0.0)
    plot = {"time": time, "v(vcore)": rail, "v(rst_n)": reset, "v(clk)": clock, "v(por_n)": por, "v(cmp_out)": cmp_out}
    return plot, timeline


def test_clocked_counts_the_stretch_and_the_delay():
    plot, timeline = synthetic()
    figures = whole_logic.clocked(plot, timeline)
    assert figures["release_clocks"] == 66
    assert figures["power_up_clocks"] == 66
    assert figures["delay_us"] == pytest.approx(0.8, abs=0.01)
    assert figures["testmode_reset_us"] == 0.0
    assert figures["cmp_out_low"] == 1 and figures["cmp_out_high"] == 1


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
