"""I/O-rail steps, ripple and power-up order with the rail near its trips"""

import math
import sys

import numpy as np

from . import measure, monitor

SLOPE = 100.0           # V/s, trip ramps of this run; 0.2 mV of comparator lag at most
LOW_IO, HIGH_IO = 3.0, 3.6
STEP_TIME = 1e-6        # s, each VDDIO step
DWELL = 20e-6           # s, after each step and for each ripple tone
ABOVE_FALL = 0.020      # V, rail above the falling trip during the steps
BELOW_RISE = 0.010      # V, rail below the rising trip during the steps after a trip
RIPPLE_ABOVE = 0.012    # V, rail above the falling trip during the ripple
RIPPLE = 0.150          # V, amplitude on VDDIO
TONES = (100e3, 1e6, 10e6)
POINTS_PER_CYCLE = 20
UNDER_FALL = 0.020      # V, rail below the falling trip for the power-up peak
IO_RAMP = 10e-6         # s, VDDIO ramps of the second and third power-up
IO_OFF = 40e-6          # s, VDDIO held at zero between power-ups
ORDER_HOLD = 280e-6     # s, after the second power-up; ready rises within it
PEAK_HOLD = 60e-6


class Timeline:
    """Rail and VDDIO as two point lists that advance together."""

    def __init__(self, setting):
        self.rail = monitor.powered(setting.vcore)
        self.io = [(0.0, 0.0), (10e-6, setting.vdd), (monitor.POWER_UP, setting.vdd)]
        self.marks = {}

    @property
    def now(self):
        return self.rail[-1][0]

    def rail_to(self, volts, slope=monitor.FAST_SLOPE):
        monitor.ramp(self.rail, volts, slope)
        self.io.append((self.now, self.io[-1][1]))

    def io_to(self, volts, seconds):
        self.io.append((self.now + seconds, volts))
        self.rail.append((self.now + seconds, self.rail[-1][1]))

    def wait(self, seconds):
        self.io_to(self.io[-1][1], seconds)

    def tone(self, frequency, seconds):
        start, level = self.now, self.io[-1][1]
        count = int(round(seconds * frequency * POINTS_PER_CYCLE))
        for index in range(1, count + 1):
            moment = index / (frequency * POINTS_PER_CYCLE)
            self.io.append((start + moment, level + RIPPLE * math.sin(2 * math.pi * frequency * moment)))
        self.io[-1] = (self.io[-1][0], level)
        self.rail.append((self.io[-1][0], self.rail[-1][1]))

    def steps(self, nominal):
        for volts in (LOW_IO, HIGH_IO, LOW_IO, nominal):
            self.io_to(volts, STEP_TIME)
            self.wait(DWELL)

    def mark(self, name, start):
        self.marks[name] = (start, self.now)


def schedule(setting, fall, rise, bracketed=None):
    """The run's rail and VDDIO: trips measured around the bracketed ones, then the disturbances.

    Without fall and rise (None), the schedule ends after the trips.
    """
    near, far = monitor.WINDOW
    line = Timeline(setting)
    low, high = bracketed
    line.rail_to(low + far)
    start = line.now
    line.rail_to(low - near, SLOPE)
    line.mark("fall", start)
    line.rail_to(high - far)
    start = line.now
    line.rail_to(high + near, SLOPE)
    line.mark("rise", start)
    if fall is None:
        return line

    # steps with the rail good
    line.rail_to(fall + ABOVE_FALL)
    line.wait(DWELL)
    start = line.now
    line.steps(setting.vdd)
    line.mark("steps_good", start)

    # ripple with the rail good
    line.rail_to(fall + RIPPLE_ABOVE)
    line.wait(DWELL)
    start = line.now
    for frequency in TONES:
        begin = line.now
        line.tone(frequency, DWELL)
        line.mark(f"tone_{frequency:g}", begin)
        line.wait(DWELL / 2)
    line.mark("ripple", start)

    # steps after a trip, the rail below its rising trip
    line.rail_to(fall - 0.030)
    line.wait(DWELL)
    line.rail_to(rise - BELOW_RISE)
    line.wait(DWELL)
    start = line.now
    line.steps(setting.vdd)
    line.mark("steps_reset", start)

    # second power-up, the rail between its trips
    line.io_to(0.0, IO_RAMP)
    line.rail_to(0.5 * (fall + rise))
    line.wait(IO_OFF)
    start = line.now
    line.io_to(setting.vdd, IO_RAMP)
    line.wait(ORDER_HOLD)
    line.mark("order", start)

    # third power-up, the rail below its falling trip
    line.io_to(0.0, IO_RAMP)
    line.rail_to(fall - UNDER_FALL)
    line.wait(IO_OFF)
    start = line.now
    line.io_to(setting.vdd, IO_RAMP)
    line.wait(PEAK_HOLD)
    line.mark("peak", start)
    return line


def time_in(time, flags, window):
    """Seconds within window during which flags hold."""
    start, end = window
    inside = (time[:-1] >= start) & (time[1:] <= end) & flags[:-1]
    return float(np.sum(np.diff(time)[inside]))


def span(time, signal, window, settle=0.0):
    start, end = window
    inside = (time >= start + settle) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError(f"no points from {start + settle:g} to {end:g} s")
    return float(np.ptp(signal[inside]))


def simulate(setting, line, name, saves=()):
    deck = lambda attempt: monitor.fixture(monitor.MID_CODE, line.rail, line.now, attempt=attempt, supply=line.io,
                                           saves=saves)
    plot = monitor.run(setting, deck, name)
    monitor._good_at_start(plot)
    time, rail, por = plot["time"], plot["v(vcore)"], plot["v(por_n)"]
    fall = measure.trip(time, rail, por, "fall", line.marks["fall"][0], monitor.LEAD)
    rise = measure.trip(time, rail, por, "rise", line.marks["rise"][0], monitor.LEAD)
    print(f"disturb: {name} run trips at {fall * 1e3:.2f} and {rise * 1e3:.2f} mV", flush=True)
    return plot, fall, rise


def measurement(setting):
    bracketed = monitor.bracket(setting, monitor.MID_CODE)

    # set the disturbances from trips measured first at the same slope
    _, fall, rise = simulate(setting, schedule(setting, None, None, bracketed), "trips")
    line = schedule(setting, fall, rise, bracketed)
    plot, measured_fall, measured_rise = simulate(setting, line, "disturb", ("xtop.vsense", "xtop.vref", "vddio"))
    time, rail, por = plot["time"], plot["v(vcore)"], plot["v(por_n)"]
    marks = line.marks
    high = por > 0.5 * rail
    tone = marks[f"tone_{1e6:g}"]
    figures = {
        "trip_fall_mv": measured_fall * 1e3,
        "trip_rise_mv": measured_rise * 1e3,
        "steps_above_fall_mv": (fall + ABOVE_FALL - measured_fall) * 1e3,
        "ripple_above_fall_mv": (fall + RIPPLE_ABOVE - measured_fall) * 1e3,
        "steps_below_rise_mv": (measured_rise - rise + BELOW_RISE) * 1e3,
        "order_share": (0.5 * (fall + rise) - measured_fall) / (measured_rise - measured_fall),
        "step_reset_us": time_in(time, ~high, marks["steps_good"]) * 1e6,
        "ripple_reset_us": time_in(time, ~high, marks["ripple"]) * 1e6,
        "step_release_us": time_in(time, high, marks["steps_reset"]) * 1e6,
        "order_release_us": time_in(time, high, marks["order"]) * 1e6,
        "vsense_pp_mv": span(time, plot["v(xtop.vsense)"], tone, 5e-6) * 1e3,
        "vref_pp_mv": span(time, plot["v(xtop.vref)"], tone, 5e-6) * 1e3,
        "vddio_pp_mv": span(time, plot["v(vddio)"], tone, 5e-6) * 1e3,
    }
    start, end = marks["peak"]
    inside = (time >= start) & (time <= end)
    figures["peak_por_v"] = float(np.max(por[inside]))
    return figures


if __name__ == "__main__":
    sys.exit(monitor.command("disturb", measurement))
