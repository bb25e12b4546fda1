"""Trip read in test mode through CMP_OUT, with FORCE undriven and driven"""

import sys

from . import measure, monitor

OTHER_CODE = 20
LEAK = 1e-9            # A, a tester's pin in high impedance: into FORCE at the mid code, out of it at the other
FORCE_SOURCE = 100.0   # Ohm, a tester's driver on FORCE
FORCE_START = 0.030    # V, FORCE above the tap's trip at power-up, past the rising threshold
FORCE_ABOVE = 0.004    # V, start of the slow ramp above it
FORCE_BELOW = 0.005    # V, end of the slow ramp below it
FORCE_SLOPE = 20.0     # V/s, 20 uV of comparator lag at most
PIN_SLOPE = monitor.FAST_SLOPE / 5  # V/s, bracket with 50 pF on the 300 kOhm tap, a 15 us lag
# V/s, measuring ramp with 50 pF on the tap: at slow_cold the tap's 450 kOhm and the pin lag vsense by
# about 23 us, which read the trip 0.23 mV low at 10 V/s and 0.06 mV low here
PIN_MEASURING = monitor.SLOW_SLOPE / 4


def sensed_trip(setting, code, output="por_n", test_mode=False, force=monitor.PAD, slope=monitor.FAST_SLOPE,
                measuring=monitor.SLOW_SLOPE):
    """Falling trip, with vsense and vsense - vref at that moment."""
    plot, _ = monitor.slow_run(setting, code, rising=False, output=output, test_mode=test_mode, force=force,
                               saves=("xtop.vsense", "xtop.vref"), slope=slope, measuring=measuring)
    time, rail, out = plot["time"], plot["v(vcore)"], plot[f"v({output})"]
    moment = measure.crossing(time, out - 0.5 * rail, 0.0, "fall", monitor.POWER_UP) - monitor.LEAD
    sensed = measure.value_at(time, plot["v(xtop.vsense)"], moment)
    return measure.value_at(time, rail, moment), sensed, sensed - measure.value_at(time, plot["v(xtop.vref)"], moment)


def forced_flip(setting, threshold):
    """FORCE at the cmp_raw flip, driven down through threshold with the rail at its start value."""
    rail = monitor.powered(setting.vcore)
    start = threshold + FORCE_START
    points = [(0.0, 0.0), (10e-6, start), (monitor.POWER_UP, start)]
    monitor.ramp(points, threshold + FORCE_ABOVE, 1e3)
    monitor.hold(points, 20e-6)
    monitor.ramp(points, threshold - FORCE_BELOW, FORCE_SLOPE)
    monitor.hold(rail, points[-1][0] - rail[-1][0])
    force = (f"vforce force_src 0 pwl({monitor.pwl(points)})", f"rforce force_src force {FORCE_SOURCE:g}",
             "cforce force 0 50p")
    deck = monitor.attempts(monitor.MID_CODE, rail, points[-1][0], force_en=1, force=force, saves=("force",))
    plot = monitor.run(setting, deck, "forced")
    monitor._good_at_start(plot, "cmp_raw")
    time, core, raw = plot["time"], plot["v(vcore)"], plot["v(cmp_raw)"]
    moment = measure.crossing(time, raw - 0.5 * core, 0.0, "fall", monitor.POWER_UP) - monitor.LEAD
    return measure.value_at(time, plot["v(force)"], moment)


def measurement(setting):
    normal, sensed, offset = sensed_trip(setting, monitor.MID_CODE)
    print(f"testmode: normal mode, code {monitor.MID_CODE}, por_n falls at {normal * 1e3:.2f} mV "
          f"with vsense at {sensed * 1e3:.2f} mV, {offset * 1e6:.0f} uV from vref", flush=True)
    tested = {}
    for code, leak in ((monitor.MID_CODE, LEAK), (OTHER_CODE, -LEAK)):
        tested[code], level, offset = sensed_trip(setting, code, "cmp_raw", True, monitor.tester_pin(leak), PIN_SLOPE,
                                                   PIN_MEASURING)
        print(f"testmode: test mode, code {code}, {leak * 1e9:+.0f} nA into FORCE, cmp_raw falls at "
              f"{tested[code] * 1e3:.2f} mV with vsense at {level * 1e3:.2f} mV, {offset * 1e6:.0f} uV from vref",
              flush=True)
    forced = forced_flip(setting, sensed)
    print(f"testmode: FORCE driven, cmp_raw falls with FORCE at {forced * 1e3:.3f} mV", flush=True)
    step = (tested[OTHER_CODE] - tested[monitor.MID_CODE]) / (OTHER_CODE - monitor.MID_CODE)
    return {"trip_test_mv": tested[monitor.MID_CODE] * 1e3,
            "test_delta_mv": (tested[monitor.MID_CODE] - normal) * 1e3,
            "test_step_mv": step * 1e3,
            "vsense_trip_mv": sensed * 1e3,
            "force_delta_mv": (forced - sensed) * 1e3}


if __name__ == "__main__":
    sys.exit(monitor.command("testmode", measurement))
