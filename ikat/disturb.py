"""VDDIO steps, ripple, power-up order and cross-kick with the rails near their trips"""

import math
import sys

import numpy as np

from . import measure, monitor

SLOPE = 100.0           # V/s, trip ramps of the core rail in this run; 0.2 mV of comparator lag at most
IO_SLOPE = 250.0        # V/s, VDDIO's, the same at the comparator input
LOW_IO, HIGH_IO = 3.0, 3.6
STEP_TIME = 1e-6        # s, each VDDIO step
DWELL = 20e-6           # s, after each step and for each ripple tone
ABOVE_FALL = 0.020      # V, rail above the falling trip during the steps
BELOW_RISE = 0.010      # V, rail below the rising trip during the steps after a trip
RIPPLE_ABOVE = 0.012    # V, rail above the falling trip during the ripple
RIPPLE = 0.150          # V, amplitude at the VDDIO pin
TONES = (100e3, 1e6, 10e6)
CYCLES = {100e3: 2, 1e6: 10, 10e6: 50}   # of each tone, each over 5 us or more
POINTS_PER_CYCLE = 20
UNDER_FALL = 0.020      # V, rail below the falling trip for the power-up peak
IO_RAMP = 10e-6         # s, VDDIO ramps of the second and third power-up
IO_OFF = 40e-6          # s, VDDIO held at zero between power-ups
ORDER_HOLD = 280e-6     # s, after the second power-up; ready rises within it
PEAK_HOLD = 60e-6
KICK_ABOVE = 0.012      # V, the quiet channel's rail above its falling trip while the other crosses its trips
CROSS_PAST = 0.030      # V, at the crossing channel's rail, past each trip
CROSS_SLOPES = {"": 2e3, "io_": 5e3}  # V/s, the crossing rail's ramps


class Timeline(monitor.Timeline):
    """Both rails, and a tone in series with the VDDIO pin."""

    def __init__(self, setting):
        super().__init__(setting.vcore, setting.vdd)
        self.tone = [(0.0, 0.0)]

    def ripple(self, frequency, seconds):
        start = self.now
        count = int(round(seconds * frequency * POINTS_PER_CYCLE))
        self.tone.append((start, 0.0))
        for index in range(1, count + 1):
            moment = index / (frequency * POINTS_PER_CYCLE)
            self.tone.append((start + moment, RIPPLE * math.sin(2 * math.pi * frequency * moment)))
        self.tone[-1] = (self.tone[-1][0], 0.0)
        self.wait(self.tone[-1][0] - start)

    def steps(self, nominal):
        for volts in (LOW_IO, HIGH_IO, LOW_IO, nominal):
            self.io_in(volts, STEP_TIME)
            self.wait(DWELL)

    def cross(self, channel, fall, rise):
        """Take the channel's rail past its falling trip and back past its rising trip."""
        slope = CROSS_SLOPES[channel.prefix]
        self.to(channel, fall - CROSS_PAST, slope)
        self.wait(DWELL)
        self.to(channel, rise + CROSS_PAST, slope)
        self.wait(DWELL)


def trip_windows(line, shifts):
    """Both channels' trips at this run's slopes, about the bracket's, then a checkpoint that measures them."""
    near, far = monitor.CORE.window
    measured = []
    for channel, slope in ((monitor.CORE, SLOPE), (monitor.IO, IO_SLOPE)):
        scale = 1.0 if channel is monitor.CORE else 2.5
        for edge, sign in (("fall", 1), ("rise", -1)):
            shift = shifts[f"{channel.prefix}{edge}"]
            trip = shift.guess + sign * channel.lag
            line.to(channel, trip + sign * scale * far, shift=shift.name)
            start = line.now
            line.to(channel, trip - sign * scale * near, slope, shift=shift.name)
            line.mark(f"{channel.prefix}{edge}", start)
            measured.append(monitor.Shift(f"m_{channel.prefix}{edge}", channel, "por_n", edge, start, trip, monitor.LEAD))
        line.to(channel, line.home(channel))
        line.wait(monitor.RECOVER)
    line.checkpoint(*measured)
    return {shift.name[2:]: shift for shift in measured}


def schedule(setting):
    """The run's rails: a bracket, trips measured about it, then the disturbances about those trips."""
    line = Timeline(setting)
    monitor.bracket_schedule(line, monitor.MID_CODE, io=True)
    found = trip_windows(line, monitor.bracket_shifts(line, monitor.MID_CODE, io=True))
    fall, rise, io_fall, io_rise = (found[name] for name in ("fall", "rise", "io_fall", "io_rise"))

    # steps with the rail good
    line.rail_to(fall.guess + ABOVE_FALL, shift=fall.name)
    line.wait(DWELL)
    start = line.now
    line.steps(setting.vdd)
    line.mark("steps_good", start)

    # ripple at the pin with the rail good
    line.rail_to(fall.guess + RIPPLE_ABOVE, shift=fall.name)
    line.wait(DWELL)
    start = line.now
    for frequency in TONES:
        begin = line.now
        line.ripple(frequency, CYCLES[frequency] / frequency)
        line.mark(f"tone_{frequency:g}", begin)
        line.wait(DWELL / 2)
    line.mark("ripple", start)

    # VDDIO through its trips, the core rail just above its falling trip
    line.wait(DWELL)
    start = line.now
    slope = CROSS_SLOPES[monitor.IO.prefix]
    line.io_to(io_fall.guess - CROSS_PAST, slope, io_fall.name)
    line.wait(DWELL)
    line.io_to(io_rise.guess + CROSS_PAST, slope, io_rise.name)
    line.wait(DWELL)
    line.mark("cross_io", start)

    # core rail through its trips, VDDIO just above its falling trip
    line.rail_to(setting.vcore)
    line.io_to(io_fall.guess + KICK_ABOVE, shift=io_fall.name)
    line.wait(DWELL)
    start = line.now
    slope = CROSS_SLOPES[monitor.CORE.prefix]
    line.rail_to(fall.guess - CROSS_PAST, slope, fall.name)
    line.wait(DWELL)
    line.rail_to(rise.guess + CROSS_PAST, slope, rise.name)
    line.wait(DWELL)
    line.mark("cross_core", start)
    line.io_to(setting.vdd)

    # steps after a trip, the rail below its rising trip
    line.rail_to(fall.guess - 0.030, shift=fall.name)
    line.wait(DWELL)
    line.rail_to(rise.guess - BELOW_RISE, shift=rise.name)
    line.wait(DWELL)
    start = line.now
    line.steps(setting.vdd)
    line.mark("steps_reset", start)

    # second power-up, the rail between its trips
    line.io_in(0.0, IO_RAMP)
    line.rail_to(0.5 * (fall.guess + rise.guess), shift=fall.name)
    line.wait(IO_OFF)
    start = line.now
    line.io_in(setting.vdd, IO_RAMP)
    line.wait(ORDER_HOLD)
    line.mark("order", start)

    # third power-up, the rail below its falling trip
    line.io_in(0.0, IO_RAMP)
    line.rail_to(fall.guess - UNDER_FALL, shift=fall.name)
    line.wait(IO_OFF)
    start = line.now
    line.io_in(setting.vdd, IO_RAMP)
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


def measurement(setting):
    line = schedule(setting)
    plot, levels = monitor.session(setting, line, monitor.MID_CODE, "disturb", saves=("xtop.vsense", "xtop.vref"),
                                   tone=line.tone)
    found = monitor.Trips(*(levels[f"m_{name}"] for name in ("fall", "rise", "io_fall", "io_rise")))
    print(f"disturb: trips at {found.fall * 1e3:.2f} and {found.rise * 1e3:.2f} mV, VDDIO at "
          f"{found.io_fall * 1e3:.2f} and {found.io_rise * 1e3:.2f} mV", flush=True)
    time, rail, por = plot["time"], plot["v(vcore)"], plot["v(por_n)"]
    marks = line.marks
    high = por > 0.5 * rail

    def level(moment, node="v(vcore)"):
        return measure.value_at(time, plot[node], moment)

    figures = {
        "trip_fall_mv": found.fall * 1e3,
        "trip_rise_mv": found.rise * 1e3,
        "io_trip_fall_mv": found.io_fall * 1e3,
        "io_trip_rise_mv": found.io_rise * 1e3,
        "steps_above_fall_mv": (level(marks["steps_good"][0]) - found.fall) * 1e3,
        "ripple_above_fall_mv": (level(marks["ripple"][0]) - found.fall) * 1e3,
        "steps_below_rise_mv": (found.rise - level(marks["steps_reset"][0])) * 1e3,
        "kick_above_io_fall_mv": (level(marks["cross_core"][0], "v(vddio)") - found.io_fall) * 1e3,
        "kick_above_fall_mv": (level(marks["cross_io"][0]) - found.fall) * 1e3,
        "order_share": (level(marks["order"][1]) - found.fall) / (found.rise - found.fall),
        "step_reset_us": time_in(time, ~high, marks["steps_good"]) * 1e6,
        "ripple_reset_us": time_in(time, ~high, marks["ripple"]) * 1e6,
        "step_release_us": time_in(time, high, marks["steps_reset"]) * 1e6,
        "order_release_us": time_in(time, high, marks["order"]) * 1e6,
    }

    # the quiet channel's raw decision holds while the other crosses
    flips = 0
    for mark, quiet in (("cross_io", "cmp_raw"), ("cross_core", "cmp_io_raw")):
        start, end = marks[mark]
        falls, rises = monitor.edges(time, rail, plot[f"v({quiet})"], start, end)
        figures[f"{mark}_flips"] = falls + rises
        flips += falls + rises
    figures["cross_kick_flips"] = flips

    # peak-to-peak at the pin and inside, for each tone
    for frequency, label in zip(TONES, ("100k", "1m", "10m")):
        tone = marks[f"tone_{frequency:g}"]
        figures[f"vddio_pp_{label}_mv"] = span(time, plot["v(vddio)"], tone, 1e-6) * 1e3
        # inside, after the filters have settled on the tone
        settle = 0.4 * (tone[1] - tone[0])
        figures[f"vsense_pp_{label}_mv"] = span(time, plot["v(xtop.vsense)"], tone, settle) * 1e3
        figures[f"vref_pp_{label}_mv"] = span(time, plot["v(xtop.vref)"], tone, settle) * 1e3
    start, end = marks["peak"]
    inside = (time >= start) & (time <= end)
    figures["peak_por_v"] = float(np.max(por[inside]))
    return figures


if __name__ == "__main__":
    sys.exit(monitor.command("disturb", measurement))
