"""Reset delay with the rail 50 mV below its falling trip"""

import sys

from . import measure, monitor, simulate


def main():
    try:
        setting = simulate.Setting()
        print(f"response: corner {setting.corner}, {setting.temp:g} C, {setting.vdd:g} V", flush=True)
        fall, seconds = monitor.reset_delay(setting, monitor.MID_CODE)
    except (simulate.SimulationError, measure.MeasureError) as error:
        print(f"response: {error}", file=sys.stderr)
        return 1
    print(f"trip_fall_mv = {fall * 1e3:.3f}")
    print(f"delay_us = {seconds * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
