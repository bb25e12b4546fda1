"""Trim at 27 C and 3.3 V, then the trip held at -40 and 125 C over 3.0 to 3.6 V, in one sample"""

import sys

from . import measure, monitor, trim

TEMPERATURES = (-40.0, 125.0)


def measurement(setting):
    code = trim.choose(setting)
    figures = {"code": code}
    errors = []
    for temp in TEMPERATURES:
        guess, _ = monitor.bracket(setting, code, temp)
        falls = trim.sweep(setting, f"supplies_{temp:g}", [(code, vdd, guess) for vdd in trim.SUPPLIES], temp, None)
        for vdd, trip in zip(trim.SUPPLIES, falls):
            print(f"trim_hold: {temp:g} C, {vdd:g} V trips at {trip * 1e3:.2f} mV", flush=True)
        name = "cold" if temp < 0 else "hot"
        figures[f"trip_error_{name}_mv"] = measure.worst([(trip - trim.TARGET) * 1e3 for trip in falls])
        errors.append(figures[f"trip_error_{name}_mv"])
    figures["trip_error_mv"] = measure.worst(errors)
    return figures


if __name__ == "__main__":
    sys.exit(monitor.command("trim_hold", measurement))
