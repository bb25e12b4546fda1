"""VDDIO's trip trimmed at 27 C, then held at -40 and 125 C, in one sample"""

import sys

from . import monitor, trim

TEMPERATURES = (-40.0, 125.0)


def io_fall(setting, io_code, temp):
    """VDDIO's falling trip at io_code, bracketed and measured in one run with the core rail at its start value."""
    line = monitor.Timeline(setting.vcore, setting.vdd)
    monitor.bracket_schedule(line, monitor.MID_CODE, io=True, io_code=io_code, core=False)
    shift = monitor.bracket_shifts(line, monitor.MID_CODE, io=True, io_code=io_code, core=False)["io_fall"]
    monitor.windows(line, monitor.IO, shift.guess, shifts=(shift.name, None))
    plot, _ = monitor.session(setting, line, monitor.MID_CODE, f"io_code{io_code}_{temp:g}", temp,
                              trim.SEARCH_VDD if temp == trim.SEARCH_TEMP else None, io_code=io_code)
    return monitor.windowed_trip(plot, monitor.IO, "por_n", "fall", line.marks["io_fall"])


def measurement(setting):
    middle = io_fall(setting, monitor.MID_CODE, trim.SEARCH_TEMP)
    io_code = trim.predicted(middle, target=trim.IO_TARGET, step=trim.IO_STEP)
    print(f"io_trim_hold: code {monitor.MID_CODE} trips at {middle * 1e3:.2f} mV at 27 C; chose code {io_code}", flush=True)
    figures = {"io_code": io_code, "io_untrimmed_mv": middle * 1e3,
               "io_room_error_mv": (middle + trim.IO_STEP * (io_code - monitor.MID_CODE) - trim.IO_TARGET) * 1e3}
    errors = []
    for temp in TEMPERATURES:
        found = io_fall(setting, io_code, temp)
        print(f"io_trim_hold: {temp:g} C, VDDIO trips at {found * 1e3:.2f} mV", flush=True)
        name = "cold" if temp < 0 else "hot"
        figures[f"io_trip_error_{name}_mv"] = (found - trim.IO_TARGET) * 1e3
        errors.append(figures[f"io_trip_error_{name}_mv"])
    figures["io_trip_error_mv"] = max(errors, key=abs)
    return figures


if __name__ == "__main__":
    sys.exit(monitor.command("io_trim_hold", measurement))
