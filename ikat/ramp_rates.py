"""Falling trip measured at two ramp rates"""

import sys

from . import measure, monitor

FASTER = 10.0  # times the measuring slope


def measurement(setting):
    fall = monitor.bracket(setting, monitor.MID_CODE).fall + monitor.CORE.lag
    near, far = monitor.CORE.window
    trips = {}
    for rate in (1.0, FASTER):
        line = monitor.Timeline(setting.vcore, setting.vdd)
        line.rail_to(fall + far, monitor.FAST_SLOPE)
        line.rail_to(fall - near, monitor.SLOW_SLOPE * rate)
        plot = monitor.run(setting, monitor.attempts(monitor.MID_CODE, line.rail, line.now, supply=line.io),
                           f"rate{rate:g}")
        monitor._good_at_start(plot)
        trips[rate] = measure.trip(plot["time"], plot["v(vcore)"], plot["v(por_n)"], "fall", monitor.POWER_UP,
                                    monitor.LEAD)
        print(f"ramp_rates: {monitor.SLOW_SLOPE * rate:g} V/s, falling trip {trips[rate] * 1e3:.3f} mV", flush=True)
    lag = (trips[1.0] - trips[FASTER]) / (FASTER - 1.0)
    return {"trip_slow_mv": trips[1.0] * 1e3, "trip_fast_mv": trips[FASTER] * 1e3,
            "lag_at_slow_mv": lag * 1e3}


if __name__ == "__main__":
    sys.exit(monitor.command("ramp_rates", measurement))
