"""Whole-monitor trip and hysteresis at the mid trim code"""

import sys

from . import monitor


def measurement(setting):
    fall, rise = monitor.trips(setting, monitor.MID_CODE)
    return {"trip_fall_mv": fall * 1e3, "trip_rise_mv": rise * 1e3, "hysteresis_mv": (rise - fall) * 1e3}


if __name__ == "__main__":
    sys.exit(monitor.command("whole", measurement))
