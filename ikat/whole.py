"""Whole-monitor trips and hysteresis of both channels at the mid trim codes"""

import sys

from . import measure, monitor


def measurement(setting):
    plot, line = monitor.slow_run(setting, monitor.MID_CODE, io=True)
    time, rail, por = plot["time"], plot["v(vcore)"], plot["v(por_n)"]
    marks = line.marks
    fall = measure.trip(time, rail, por, "fall", marks["fall"][0], monitor.LEAD)
    rise = measure.trip(time, rail, por, "rise", marks["rise"][0], monitor.LEAD)
    io_fall = monitor.io_trip(plot, "por_n", "fall", marks["io_fall"][0], monitor.LEAD)
    io_rise = monitor.io_trip(plot, "por_n", "rise", marks["io_rise"][0], monitor.LEAD)

    # count por_n's edges while each rail moves
    falls, rises = monitor.edges(time, rail, por, monitor.POWER_UP, marks["rise"][1])
    io_falls, io_rises = monitor.edges(time, rail, por, marks["rise"][1])
    print(f"whole: por_n falls {falls} and rises {rises} times through the core rail's trips, "
          f"{io_falls} and {io_rises} times through VDDIO's", flush=True)
    return {"trip_fall_mv": fall * 1e3, "trip_rise_mv": rise * 1e3, "hysteresis_mv": (rise - fall) * 1e3,
            "por_edges": falls + rises, "por_falls": falls, "por_rises": rises,
            "io_trip_fall_mv": io_fall * 1e3, "io_trip_rise_mv": io_rise * 1e3,
            "io_hysteresis_mv": (io_rise - io_fall) * 1e3, "io_por_edges": io_falls + io_rises}


if __name__ == "__main__":
    sys.exit(monitor.command("whole", measurement))
