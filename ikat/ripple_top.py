"""VDDIO ripple with VDDIO's trip trimmed to the top of its window"""

import sys

import numpy as np

from . import disturb, monitor, trim

WINDOW_TOP = trim.IO_TARGET + 0.055   # V, highest trimmed VDDIO trip


def measurement(setting):
    found = monitor.bracket(setting, monitor.MID_CODE, io=True)
    io_code = trim.predicted(found.io_fall + monitor.IO.lag, target=WINDOW_TOP, step=trim.IO_STEP)
    expected = found.io_fall + monitor.IO.lag + trim.IO_STEP * (io_code - monitor.MID_CODE)
    print(f"ripple_top: VDDIO code {io_code}, trip expected at {expected * 1e3:.1f} mV", flush=True)

    # measure both falling trips, then ripple with the core rail 12 mV above its own
    line = disturb.Timeline(setting)
    monitor.windows(line, monitor.CORE, found.fall)
    monitor.windows(line, monitor.IO, expected - monitor.IO.lag)
    rail = found.fall + monitor.CORE.lag + disturb.RIPPLE_ABOVE
    line.rail_to(rail)
    line.wait(disturb.DWELL)
    start = line.now
    for frequency in disturb.TONES:
        line.ripple(frequency, disturb.DWELL)
        line.wait(disturb.DWELL / 2)
    line.mark("ripple", start)

    deck = lambda attempt: monitor.fixture(monitor.MID_CODE, line.rail, line.now, attempt=attempt, supply=line.io,
                                           io_code=io_code, tone=line.tone)
    plot = monitor.run(setting, deck, "ripple_top")
    monitor._good_at_start(plot)
    time = plot["time"]
    fall = monitor.channel_trip(plot, monitor.CORE, "por_n", "fall", line.marks["fall"][0], monitor.LEAD)
    io_fall = monitor.channel_trip(plot, monitor.IO, "por_n", "fall", line.marks["io_fall"][0], monitor.LEAD)
    high = plot["v(por_n)"] > 0.5 * plot["v(vcore)"]
    start, end = line.marks["ripple"]
    inside = (time >= start) & (time <= end)
    return {"io_code": io_code, "io_trip_fall_mv": io_fall * 1e3, "trip_fall_mv": fall * 1e3,
            "ripple_above_fall_mv": (rail - fall) * 1e3,
            "vddio_trough_mv": float(np.min(plot["v(vddio)"][inside])) * 1e3,
            "ripple_reset_us": disturb.time_in(time, ~high, line.marks["ripple"]) * 1e6}


if __name__ == "__main__":
    sys.exit(monitor.command("ripple_top", measurement))
