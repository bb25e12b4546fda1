"""Trim at 27 C, then both channels' trips held at -40 and 125 C over 3.0 to 3.6 V, in one sample"""

import sys

from . import measure, monitor, trim

TEMPERATURES = (-40.0, 125.0)


def held(setting, code, io_code, temp):
    """Falling trips at the held codes: VDDIO's, then the core rail's at each supply, about a bracket's."""
    line = monitor.Timeline(setting.vcore, setting.vdd)
    monitor.bracket_schedule(line, code, io=True, io_code=io_code)
    shifts = monitor.bracket_shifts(line, code, io=True, io_code=io_code)
    monitor.windows(line, monitor.IO, shifts["io_fall"].guess, shifts=(shifts["io_fall"].name, None))
    marks = [("io", line.marks["io_fall"])]
    for vdd in trim.SUPPLIES:
        line.io_to(vdd, abs(vdd - line.level(monitor.IO)) / trim.SUPPLY_EDGE)
        line.wait(trim.SETTLE)
        monitor.windows(line, monitor.CORE, shifts["fall"].guess, shifts=(shifts["fall"].name, None))
        marks.append((vdd, line.marks["fall"]))
    plot, _ = monitor.session(setting, line, code, f"held_{temp:g}", temp, io_code=io_code)
    return {key: monitor.windowed_trip(plot, monitor.IO if key == "io" else monitor.CORE, "por_n", "fall", mark)
            for key, mark in marks}


def measurement(setting):
    code, io_code, _, _ = trim.choose(setting)
    figures = {"code": code, "io_code": io_code}
    errors, io_errors = [], []
    for temp in TEMPERATURES:
        found = held(setting, code, io_code, temp)
        for vdd in trim.SUPPLIES:
            print(f"trim_hold: {temp:g} C, {vdd:g} V trips at {found[vdd] * 1e3:.2f} mV", flush=True)
        print(f"trim_hold: {temp:g} C, VDDIO trips at {found['io'] * 1e3:.2f} mV", flush=True)
        name = "cold" if temp < 0 else "hot"
        figures[f"trip_error_{name}_mv"] = measure.worst([(found[vdd] - trim.TARGET) * 1e3 for vdd in trim.SUPPLIES])
        figures[f"io_trip_error_{name}_mv"] = (found["io"] - trim.IO_TARGET) * 1e3
        errors.append(figures[f"trip_error_{name}_mv"])
        io_errors.append(figures[f"io_trip_error_{name}_mv"])
    figures["trip_error_mv"] = measure.worst(errors)
    figures["io_trip_error_mv"] = measure.worst(io_errors)
    return figures


if __name__ == "__main__":
    sys.exit(monitor.command("trim_hold", measurement))
