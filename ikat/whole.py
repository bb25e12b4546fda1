"""Whole-monitor trip and hysteresis at the mid trim code"""

import sys

from . import measure, monitor


def measurement(setting):
    plot, turn = monitor.slow_run(setting, monitor.MID_CODE)
    time, rail, por = plot["time"], plot["v(vcore)"], plot["v(por_n)"]
    fall = measure.trip(time, rail, por, "fall", monitor.POWER_UP, monitor.LEAD)
    rise = measure.trip(time, rail, por, "rise", turn, monitor.LEAD)
    falls, rises = monitor.edges(time, rail, por, monitor.POWER_UP)
    print(f"whole: por_n falls {falls} and rises {rises} times in the slow-ramp run", flush=True)
    return {"trip_fall_mv": fall * 1e3, "trip_rise_mv": rise * 1e3, "hysteresis_mv": (rise - fall) * 1e3,
            "por_edges": falls + rises, "por_falls": falls, "por_rises": rises}


if __name__ == "__main__":
    sys.exit(monitor.command("whole", measurement))
