"""Trim at 27 C, then the trips over temperature and supply"""

import sys
import typing

from . import measure, monitor

TARGET = 1.080
STEP = 0.0065          # V, trip step per code
IO_TARGET = 2.750
IO_STEP = 0.01375
SEARCH_TEMP = 27.0
SEARCH_VDD = 3.3
SUPPLIES = (3.0, 3.3, 3.6)
SETTLE = 40e-6         # s, after a code or supply change and after each recovery
SUPPLY_EDGE = 5e-6     # s, VDDIO step between supplies
LAG = 0.0035           # V, typical lag of the core bracket's falling trip
RECOVER = {"": 0.060, "io_": 0.120}  # V above a falling trip, past the rising trip


class Window(typing.NamedTuple):
    """Slow window about an expected trip, in volts at the channel's rail."""

    above: float
    below: float


# About a trimmed trip predicted from the search at 27 C: the supply moves the core rail's trip by well
# under 1 mV and temperature a trimmed trip by a few, VDDIO's 2.5 times as much at its rail.
WINDOWS = {"": Window(0.010, 0.010), "io_": Window(0.025, 0.025)}


class Entry(typing.NamedTuple):
    """One falling trip to measure: the channel, VDDIO before the ramp, and the expected trip."""

    channel: monitor.Channel
    vddio: float
    guess: float


def predicted(fall, code=monitor.MID_CODE, target=TARGET, step=STEP):
    """The code expected nearest target from a falling trip at code, within 0 to 31."""
    return max(0, min(31, code + round((target - fall) / step)))


def choose(setting):
    """Each channel's code from its falling trip at code 16, measured at 27 C and 3.3 V by sweeping its rail.

    The code is the one that the step law puts nearest the target; the divider bench holds each step.
    Returns both codes and both trips predicted for them.
    """
    print(f"trim: search at {SEARCH_TEMP:g} C and {SEARCH_VDD:g} V", flush=True)
    found = monitor.trips(setting, monitor.MID_CODE, SEARCH_TEMP, SEARCH_VDD, rising=False, io=True)
    code = predicted(found.fall)
    io_code = predicted(found.io_fall, target=IO_TARGET, step=IO_STEP)
    expected = found.fall + STEP * (code - monitor.MID_CODE)
    io_expected = found.io_fall + IO_STEP * (io_code - monitor.MID_CODE)
    print(f"trim: code {monitor.MID_CODE} trips at {found.fall * 1e3:.2f} mV and VDDIO at {found.io_fall * 1e3:.2f} mV; "
          f"codes {code} and {io_code} expected at {expected * 1e3:.2f} and {io_expected * 1e3:.2f} mV", flush=True)
    return code, io_code, expected, io_expected


def sweep(setting, name, code, io_code, entries, temp=None, vdd=None):
    """One powered run at fixed codes that measures each entry's falling trip in turn.

    VDDIO changes while both rails are at their start values; each measurement ramps its channel's
    rail slowly through a window about its guess, then back past the rising trip. VDDIO's entries come
    first, at the run's own VDDIO.
    """
    line = monitor.Timeline(setting.vcore, entries[0].vddio)
    marks = []
    for index, entry in enumerate(entries):
        if entry.vddio != line.level(monitor.IO) and entry.channel is monitor.CORE:
            line.io_to(entry.vddio, abs(entry.vddio - line.level(monitor.IO)) / SUPPLY_EDGE)
            line.wait(SETTLE)
        channel, window = entry.channel, WINDOWS[entry.channel.prefix]
        line.to(channel, entry.guess + window.above)
        begin = line.now
        line.to(channel, entry.guess - window.below, channel.slow)
        marks.append((begin, line.now))
        line.to(channel, entry.guess + RECOVER[channel.prefix])
        line.wait(SETTLE)
        line.to(channel, entry.vddio if channel is monitor.IO else setting.vcore)
    line.wait(SETTLE)
    deck = monitor.attempts(code, line.rail, line.now, supply=line.io, io_code=io_code)
    plot = monitor.run(setting, deck, name, temp, vdd)
    monitor._good_at_start(plot)
    return [monitor.windowed_trip(plot, entry.channel, "por_n", "fall", mark) for entry, mark in zip(entries, marks)]


def measurement(setting):
    code, io_code, expected, io_expected = choose(setting)
    print(f"trim: holding codes {code} and {io_code} at {setting.temp:g} C", flush=True)
    entries = [Entry(monitor.IO, setting.vdd, io_expected)]
    entries += [Entry(monitor.CORE, vdd, expected) for vdd in SUPPLIES]
    io_trip, *falls = sweep(setting, "held", code, io_code, entries)
    trips = dict(zip(SUPPLIES, falls))
    for vdd, trip in trips.items():
        print(f"trim: {vdd:g} V trips at {trip * 1e3:.2f} mV", flush=True)
    print(f"trim: VDDIO trips at {io_trip * 1e3:.2f} mV", flush=True)
    errors = [(trip - TARGET) * 1e3 for trip in falls]
    return {"code": code, "trip_error_mv": measure.worst(errors), "supply_shift_mv": measure.spread(falls) * 1e3,
            "io_code": io_code, "io_trip_error_mv": (io_trip - IO_TARGET) * 1e3}


if __name__ == "__main__":
    sys.exit(monitor.command("trim", measurement))
