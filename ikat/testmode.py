"""Trips read in test mode on the raw decisions, with FORCE undriven and driven"""

import sys

from . import measure, monitor

OTHER_CODE = 20
LEAK = 1e-9            # A, a tester's pin in high impedance, into FORCE; the opposite case draws it out
FORCE_SOURCE = 100.0   # Ohm, a tester's driver on FORCE
FORCE_START = 0.030    # V, FORCE above the tap's trip at power-up, past the rising threshold
FORCE_ABOVE = 0.004    # V, start of the slow ramp above it
FORCE_BELOW = 0.005    # V, end of the slow ramp below it
FORCE_SLOPE = 20.0     # V/s, 20 uV of comparator lag at most
PIN_SLOPE = monitor.FAST_SLOPE / 5  # V/s, bracket with 50 pF on the 300 kOhm tap, a 15 us lag
# V/s, measuring ramp with 50 pF on the tap: at slow_cold the tap's 450 kOhm and the pin lag vsense by
# about 23 us, which read the trip 0.23 mV low at 10 V/s and 0.06 mV low here
PIN_MEASURING = monitor.SLOW_SLOPE / 4
# V, the pin bracket's lag. The tap and 50 pF lag the rail by up to 23 us, and the bracket read 5.4, 7.9 and
# 10.2 mV low at fast_hot, tt and slow_cold, so 7 mV centres those in the window. The core's own lag
# (5.5 mV) put the slow_cold window's top under the trip.
PIN_LAG = 0.007
SETTLE = 200e-6        # s, a reading must come this long after its window starts, 9 time constants of the cold tap and pin
SAVES = ("xtop.vsense", "xtop.vref")
LEAK_HOLD = 250e-6     # s, each leakage on the held rail, 11 time constants of 50 pF on the cold tap


def fall_in(plot, output, window, rail="vcore"):
    """The rail where output falls inside window, a (start, end) pair of a timeline's marks, and that moment."""
    time, core = plot["time"], plot["v(vcore)"]
    fell = measure.crossing(time, plot[f"v({output})"] - 0.5 * core, 0.0, "fall", window[0])
    if fell > window[1]:
        raise measure.MeasureError(f"{output} did not fall in its window from {window[0] * 1e6:.1f} to "
                                   f"{window[1] * 1e6:.1f} us")
    if fell < window[0] + SETTLE:
        raise measure.MeasureError(f"{output} fell {(fell - window[0]) * 1e6:.1f} us into its window, before the "
                                   f"tap had settled on the ramp, so the trip lies above the window")
    moment = fell - monitor.LEAD
    return measure.value_at(time, plot[f"v({rail})"], moment), moment


def sensed(plot, output, window):
    """Rail, vsense and vsense - vref where output falls inside window."""
    trip, moment = fall_in(plot, output, window)
    level = measure.value_at(plot["time"], plot["v(xtop.vsense)"], moment)
    return trip, level, level - measure.value_at(plot["time"], plot["v(xtop.vref)"], moment)


def normal(setting):
    """Falling trips of both channels on por_n, with vsense and its offset from vref at the core trip."""
    plot, line = monitor.slow_run(setting, monitor.MID_CODE, rising=False, saves=SAVES, io=True)
    return (*sensed(plot, "por_n", line.marks["fall"]), fall_in(plot, "por_n", line.marks["io_fall"], "vddio")[0])


def schedule(setting):
    """The test-mode run's timeline with its windows, the moment the code changes, and the moment LEAK reverses.

    The run brackets both channels at the mid code with LEAK into FORCE, reads the core trip and VDDIO's,
    then the core trip at OTHER_CODE, and holds the rail at its start value while LEAK is reversed.
    OTHER_CODE's window is the mid code's moved by the trim law.
    """
    line = monitor.Timeline(setting.vcore, setting.vdd)
    monitor.bracket_schedule(line, monitor.MID_CODE, PIN_SLOPE, io=True)
    shifts = monitor.bracket_shifts(line, monitor.MID_CODE, io=True)
    fall, io_fall = shifts["fall"], shifts["io_fall"]
    windows = {}

    # mid code and VDDIO, then the other code
    monitor.windows(line, monitor.CORE, fall.guess, measuring=PIN_MEASURING, lag=PIN_LAG, shifts=(fall.name, None))
    windows["mid"] = line.marks["fall"]
    monitor.windows(line, monitor.IO, io_fall.guess, shifts=(io_fall.name, None))
    windows["io"] = line.marks["io_fall"]
    changed = line.now
    other = fall.guess + monitor.CORE.step * (OTHER_CODE - monitor.MID_CODE)
    monitor.windows(line, monitor.CORE, other, measuring=PIN_MEASURING, lag=PIN_LAG, shifts=(fall.name, None))
    windows["other"] = line.marks["fall"]

    # hold the rail while the leakage reverses
    line.wait(LEAK_HOLD)
    reversed_at = line.now
    line.wait(LEAK_HOLD)
    return line, windows, changed, reversed_at


def tested(setting):
    """Falling trips in test mode with FORCE as a tester's pin, on cmp_raw and cmp_io_raw, and the shift of
    OTHER_CODE's trip when the pin's leakage reverses."""
    line, windows, changed, reversed_at = schedule(setting)
    leak = f"pwl(0 {LEAK:.6g} {reversed_at:.9g} {LEAK:.6g} {reversed_at + 1e-6:.9g} {-LEAK:.6g})"
    force = ("cforce force 0 50p", f"iforce 0 force {leak}")
    deck = lambda attempt: switched(monitor.fixture(monitor.MID_CODE, line.rail, line.now, attempt=attempt, line=line,
                                                    force_en=1, force=force, saves=SAVES), changed)
    plot = monitor.run(setting, deck, "trip_test")
    monitor._good_at_start(plot, "cmp_raw")
    monitor.check_shifts(plot, line)
    return readings(plot, windows, reversed_at, line.now)


def readings(plot, windows, reversed_at, end):
    """Trips at both codes, VDDIO's trip, and how far OTHER_CODE's trip rises when LEAK reverses.

    vsense drops on the held rail when LEAK reverses, and the tap's ratio, from the held rail down to
    the trip, refers that drop to the rail.
    """
    trips = {name: sensed(plot, "cmp_raw", windows[name]) for name in ("mid", "other")}
    time, rail, level = plot["time"], plot["v(vcore)"], plot["v(xtop.vsense)"]
    held = measure.value_at(time, level, reversed_at)
    drop = held - measure.value_at(time, level, end - 1e-6)
    _, moment = fall_in(plot, "cmp_raw", windows["other"])
    ratio = ((held - measure.value_at(time, level, moment))
             / (measure.value_at(time, rail, reversed_at) - measure.value_at(time, rail, moment)))
    return trips, drop, ratio, fall_in(plot, "cmp_io_raw", windows["io"], "vddio")[0]


def switched(deck, moment):
    """The deck with each trim pin that OTHER_CODE sets and the mid code does not raised to VDDIO at moment.

    Only those pins get a PWL source. monitor's code pins drive every pin from one, so a pin set at the
    mid code would sit at the corner's VDDIO from time zero while VDDIO ramps up, where a static pin
    follows VDDIO through its 1 kOhm. VDDIO is steady at moment.
    """
    for position, (before, after) in enumerate(zip(monitor.bits(monitor.MID_CODE), monitor.bits(OTHER_CODE))):
        if before == after:
            continue
        if before:
            raise ValueError("a pin that falls between the two codes would have to follow VDDIO's ramp at power-up")
        pin = f"{monitor.CORE_PINS}{'43210'[position]}"
        static = f"r{pin} 0 {pin} 1k"
        if deck.count(static) != 1:
            raise ValueError(f"the deck does not tie {pin} low exactly once")
        deck = deck.replace(static, f"v{pin} {pin}_src 0 pwl(0 0 {moment:.9g} 0 {moment + 1e-6:.9g} {{vdd}})\n"
                                    f"r{pin} {pin}_src {pin} 1k")
    return deck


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
    trip, level, offset, io_trip = normal(setting)
    print(f"testmode: normal mode, code {monitor.MID_CODE}, por_n falls at {trip * 1e3:.2f} mV "
          f"with vsense at {level * 1e3:.2f} mV, {offset * 1e6:.0f} uV from vref, and at VDDIO {io_trip * 1e3:.2f} mV",
          flush=True)

    trips, drop, ratio, io_test = tested(setting)
    for name, code in (("mid", monitor.MID_CODE), ("other", OTHER_CODE)):
        rail, sense, flip = trips[name]
        print(f"testmode: test mode, code {code}, {LEAK * 1e9:+.0f} nA into FORCE, cmp_raw falls at "
              f"{rail * 1e3:.2f} mV with vsense at {sense * 1e3:.2f} mV, {flip * 1e6:.0f} uV from vref", flush=True)

    # the reversed leakage's trip: vsense's drop on the held rail, referred to the rail by the tap's ratio
    shift = drop / ratio
    print(f"testmode: test mode, code {OTHER_CODE}, reversing {LEAK * 1e9:.0f} nA lowers vsense by "
          f"{drop * 1e3:.3f} mV on the held rail, a tap ratio of {ratio:.4f}, so the trip rises "
          f"by {shift * 1e3:.3f} mV", flush=True)
    print(f"testmode: test mode, cmp_io_raw falls at VDDIO {io_test * 1e3:.2f} mV", flush=True)

    forced = forced_flip(setting, level)
    print(f"testmode: FORCE driven, cmp_raw falls with FORCE at {forced * 1e3:.3f} mV", flush=True)

    codes = OTHER_CODE - monitor.MID_CODE
    mid, other = trips["mid"][0], trips["other"][0]
    return {"trip_test_mv": mid * 1e3,
            "test_delta_mv": (mid - trip) * 1e3,
            "test_step_mv": (other - mid) / codes * 1e3,
            "test_step_opposite_mv": (other + shift - mid) / codes * 1e3,
            "leak_shift_mv_per_na": -shift / (2 * LEAK * 1e9) * 1e3,
            "vsense_trip_mv": level * 1e3,
            "force_delta_mv": (forced - level) * 1e3,
            "io_trip_test_mv": io_test * 1e3,
            "io_test_delta_mv": (io_test - io_trip) * 1e3}


if __name__ == "__main__":
    sys.exit(monitor.command("testmode", measurement))
