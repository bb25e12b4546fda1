"""Trip read in test mode through CMP_OUT at two trim codes"""

import sys

from . import monitor

OTHER_CODE = 20


def measurement(setting):
    normal, _ = monitor.trips(setting, monitor.MID_CODE, rising=False)
    print(f"testmode: normal mode, code {monitor.MID_CODE}, por_n falls at {normal * 1e3:.2f} mV", flush=True)
    tested = {}
    for code in (monitor.MID_CODE, OTHER_CODE):
        tested[code], _ = monitor.trips(setting, code, rising=False, output="cmp_raw", test_mode=True)
        print(f"testmode: test mode, code {code}, cmp_raw falls at {tested[code] * 1e3:.2f} mV", flush=True)
    step = (tested[OTHER_CODE] - tested[monitor.MID_CODE]) / (OTHER_CODE - monitor.MID_CODE)
    return {"trip_test_mv": tested[monitor.MID_CODE] * 1e3,
            "test_delta_mv": (tested[monitor.MID_CODE] - normal) * 1e3,
            "test_step_mv": step * 1e3}


if __name__ == "__main__":
    sys.exit(monitor.command("testmode", measurement))
