"""Trim search at 27 C and 3.3 V, then the trip over 3.0 to 3.6 V"""

import sys

from . import measure, monitor

TARGET = 1.080
STEP = 0.0065          # V, trip step per code
SEARCH_TEMP = 27.0
SEARCH_VDD = 3.3
SUPPLIES = (3.0, 3.3, 3.6)
ABOVE, BELOW = 0.010, 0.004  # V, slow window about a bracketed trip, which reads a few mV low
LAG = 0.0035           # V, typical lag of the bracket's falling trip
RECOVER = 0.060        # V, above a falling trip, past the rising trip, between measurements
SETTLE = 40e-6         # s, after a code or supply change and after each recovery
SUPPLY_EDGE = 5e-6     # s, VDDIO step between supplies


def nearest(trips):
    """The code whose trip lies nearest TARGET."""
    return min(trips, key=lambda code: abs(trips[code] - TARGET))


def predicted(fall, code=monitor.MID_CODE):
    """The code expected nearest TARGET from one falling trip, within 0 to 31."""
    return max(0, min(31, code + round((TARGET - fall) / STEP)))


def sweep(setting, name, entries, temp, vdd):
    """One powered run that measures the falling trip for each (code, vddio, guess) in turn.

    The trim pins and VDDIO change while the rail is at its start value, and each measurement ramps the
    rail slowly through a window about its guess, then back above the rising trip.
    """
    start = setting.vcore
    rail = monitor.powered(start)
    supply = [(0.0, 0.0), (10e-6, entries[0][1]), (monitor.POWER_UP, entries[0][1])]
    changes, windows = [(0.0, entries[0][0])], []
    for index, (code, vddio, guess) in enumerate(entries):
        if index:
            moment = rail[-1][0]
            changes.append((moment, code))
            supply += [(moment, supply[-1][1]), (moment + SUPPLY_EDGE, vddio)]
            monitor.hold(rail, SUPPLY_EDGE + SETTLE)
        monitor.ramp(rail, guess + ABOVE, monitor.FAST_SLOPE)
        begin = rail[-1][0]
        monitor.ramp(rail, guess - BELOW, monitor.SLOW_SLOPE)
        windows.append((begin, rail[-1][0]))
        monitor.ramp(rail, guess + RECOVER, monitor.FAST_SLOPE)
        monitor.hold(rail, SETTLE)
        monitor.ramp(rail, start, monitor.FAST_SLOPE)
    supply.append((rail[-1][0], supply[-1][1]))
    end = rail[-1][0]
    # pins tied to VDDIO while the code holds, so they follow a supply change as in use
    pins = monitor.code_pins(changes, entries[0][1]) if len({code for code, _, _ in entries}) > 1 else None
    deck = lambda attempt: monitor.fixture(entries[0][0], rail, end, attempt=attempt, supply=supply, pins=pins)
    plot = monitor.run(setting, deck, name, temp, vdd)
    monitor._good_at_start(plot)
    time, core, por = plot["time"], plot["v(vcore)"], plot["v(por_n)"]
    falls = []
    for (code, vddio, guess), (begin, finish) in zip(entries, windows):
        fall = measure.trip(time, core, por, "fall", begin, monitor.LEAD)
        if fall > guess + ABOVE or measure.crossing(time, por - 0.5 * core, 0.0, "fall", begin) > finish:
            raise measure.MeasureError(f"{name}: code {code} at {vddio:g} V did not trip inside its window")
        falls.append(fall)
    return falls


def choose(setting):
    """The code whose falling trip at 27 C and 3.3 V lies nearest TARGET."""
    print(f"trim: search at {SEARCH_TEMP:g} C and {SEARCH_VDD:g} V", flush=True)
    fall, _ = monitor.bracket(setting, monitor.MID_CODE, SEARCH_TEMP, SEARCH_VDD)
    middle = predicted(fall + LAG)
    codes = [code for code in (middle - 1, middle, middle + 1) if 0 <= code <= 31]
    print(f"trim: code {monitor.MID_CODE} brackets at {fall * 1e3:.2f} mV; measuring codes {codes}", flush=True)
    entries = [(code, SEARCH_VDD, fall + STEP * (code - monitor.MID_CODE)) for code in codes]
    measured = dict(zip(codes, sweep(setting, "search", entries, SEARCH_TEMP, SEARCH_VDD)))
    for code, trip in measured.items():
        print(f"trim: code {code} trips at {trip * 1e3:.2f} mV", flush=True)
    # a code at the edge of those measured is the nearest only if it lies within half a step
    code = nearest(measured)
    if code in (codes[0], codes[-1]) and 0 < code < 31 and abs(measured[code] - TARGET) > 0.55 * STEP:
        raise measure.MeasureError(f"the nearest code {code} lies at the edge of the measured codes")
    return code


def measurement(setting):
    code = choose(setting)
    print(f"trim: chose code {code}; holding it at {setting.temp:g} C", flush=True)
    guess, _ = monitor.bracket(setting, code)
    entries = [(code, vdd, guess) for vdd in SUPPLIES]
    falls = sweep(setting, "supplies", entries, None, None)
    for vdd, trip in zip(SUPPLIES, falls):
        print(f"trim: {vdd:g} V trips at {trip * 1e3:.2f} mV", flush=True)
    errors = [(trip - TARGET) * 1e3 for trip in falls]
    return {"code": code, "trip_error_mv": measure.worst(errors), "supply_shift_mv": measure.spread(falls) * 1e3}


if __name__ == "__main__":
    sys.exit(monitor.command("trim", measurement))
