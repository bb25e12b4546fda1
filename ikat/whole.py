"""Whole-monitor trip and hysteresis at the mid trim code"""

import sys

from . import measure, monitor, simulate


def main():
    try:
        setting = simulate.Setting()
        print(f"whole: corner {setting.corner}, {setting.temp:g} C, {setting.vdd:g} V, code {monitor.MID_CODE}", flush=True)
        fall, rise = monitor.trips(setting, monitor.MID_CODE)
    except (simulate.SimulationError, measure.MeasureError) as error:
        print(f"whole: {error}", file=sys.stderr)
        return 1
    print(f"trip_fall_mv = {fall * 1e3:.3f}")
    print(f"trip_rise_mv = {rise * 1e3:.3f}")
    print(f"hysteresis_mv = {(rise - fall) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
