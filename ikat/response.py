"""Reset delays with each rail under its falling trip"""

import sys

from . import monitor


def measurement(setting):
    found, seconds, io_seconds, decide, release = monitor.reset_delay(setting, monitor.MID_CODE)
    return {"trip_fall_mv": found.fall * 1e3, "io_trip_fall_mv": found.io_fall * 1e3, "delay_us": seconds * 1e6,
            "io_delay_us": io_seconds * 1e6, "vref_kick_reset_mv": decide * 1e3, "vref_kick_release_mv": release * 1e3}


if __name__ == "__main__":
    sys.exit(monitor.command("response", measurement))
