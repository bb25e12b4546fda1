"""Trim search at 27 C and 3.3 V, then the trip over 3.0 to 3.6 V"""

import sys

from . import measure, monitor

TARGET = 1.080
SEARCH_TEMP = 27.0
SEARCH_VDD = 3.3
SUPPLIES = (3.0, 3.3, 3.6)


def search(good, trip):
    """Code whose trip lies nearest TARGET, for a trip that rises with the code.

    good(code) tells whether the rail at TARGET still reads good, that is trip(code) < TARGET.
    trip(code) measures one code; the bisection's last code and its two neighbours are measured.
    """
    low, high = 0, 31
    while low < high:
        middle = (low + high + 1) // 2
        if good(middle):
            low = middle
        else:
            high = middle - 1
    candidates = [code for code in (low - 1, low, low + 1) if 0 <= code <= 31]
    measured = {code: trip(code) for code in candidates}
    return min(measured, key=lambda code: abs(measured[code] - TARGET)), measured


def measurement(setting):
    print(f"trim: search at {SEARCH_TEMP:g} C and {SEARCH_VDD:g} V", flush=True)

    def good(code):
        state = monitor.good_at(setting, code, TARGET, SEARCH_TEMP, SEARCH_VDD)
        print(f"trim: code {code} reads {'good' if state else 'bad'} at {TARGET:g} V", flush=True)
        return state

    def trip(code):
        fall, _ = monitor.trips(setting, code, SEARCH_TEMP, SEARCH_VDD, rising=False)
        print(f"trim: code {code} trips at {fall * 1e3:.2f} mV", flush=True)
        return fall

    code, measured = search(good, trip)
    print(f"trim: chose code {code}; holding it at {setting.temp:g} C", flush=True)
    falls = []
    for vdd in SUPPLIES:
        if setting.temp == SEARCH_TEMP and vdd == SEARCH_VDD:
            fall = measured[code]
        else:
            fall, _ = monitor.trips(setting, code, setting.temp, vdd, rising=False)
        print(f"trim: {vdd:g} V trips at {fall * 1e3:.2f} mV", flush=True)
        falls.append(fall)
    errors = [(fall - TARGET) * 1e3 for fall in falls]
    return {"code": code, "trip_error_mv": measure.worst(errors), "supply_shift_mv": measure.spread(falls) * 1e3}


if __name__ == "__main__":
    sys.exit(monitor.command("trim", measurement))
