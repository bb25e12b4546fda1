"""Falling trip measured at two ramp rates"""

import sys

from . import measure, monitor

FASTER = 10.0  # times the measuring slope


def measurement(setting):
    fall, rise = monitor.bracket(setting, monitor.MID_CODE)
    near, far = monitor.WINDOW
    trips = {}
    for rate in (1.0, FASTER):
        points = monitor.powered(setting.vcore)
        monitor.ramp(points, fall + far, monitor.FAST_SLOPE)
        monitor.ramp(points, fall - near, monitor.SLOW_SLOPE * rate)
        plot = monitor.run(setting, monitor.attempts(monitor.MID_CODE, points, points[-1][0]), f"rate{rate:g}")
        monitor._good_at_start(plot)
        trips[rate] = measure.trip(plot["time"], plot["v(vcore)"], plot["v(por_n)"], "fall", monitor.POWER_UP,
                                    monitor.LEAD)
        print(f"ramp_rates: {monitor.SLOW_SLOPE * rate:g} V/s, falling trip {trips[rate] * 1e3:.3f} mV", flush=True)
    lag = (trips[1.0] - trips[FASTER]) / (FASTER - 1.0)
    return {"trip_slow_mv": trips[1.0] * 1e3, "trip_fast_mv": trips[FASTER] * 1e3,
            "lag_at_slow_mv": lag * 1e3}


if __name__ == "__main__":
    sys.exit(monitor.command("ramp_rates", measurement))
