"""Falling trip with FORCE held at 0 V and at VDDIO in normal mode"""

import sys

from . import monitor

HELD = {"pad": monitor.PAD,
        "low": ("vforce force_src 0 0", "rforce force_src force 100"),
        "high": ("rforce vddio_src force 100", "cforce force 0 50p")}


def measurement(setting):
    falls = {}
    for name, force in HELD.items():
        falls[name] = monitor.trips(setting, monitor.MID_CODE, rising=False, force=force).fall
        print(f"force_leak: FORCE {name}, falling trip {falls[name] * 1e3:.3f} mV", flush=True)
    return {"trip_fall_mv": falls["pad"] * 1e3,
            "shift_low_mv": (falls["low"] - falls["pad"]) * 1e3,
            "shift_high_mv": (falls["high"] - falls["pad"]) * 1e3}


if __name__ == "__main__":
    sys.exit(monitor.command("force_leak", measurement))
