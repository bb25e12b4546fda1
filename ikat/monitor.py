"""Whole-monitor testbench: rail ramps, trips and reset delay"""

import sys

import numpy as np

from . import measure, simulate

FAST_SLOPE = 2e3       # V/s, bracketing ramp at the rail
SLOW_SLOPE = 10.0      # V/s, measuring ramp, so the comparator lags by well under 0.5 mV
WINDOW = (0.005, 0.015)  # V, measuring window on the near and far side of the bracket
LOW_RAIL = 0.93
LEAD = 1e-6            # s, the rail is read this far ahead of an output's edge, 10 uV at SLOW_SLOPE
MID_CODE = 16
POWER_UP = 260e-6      # s, VDDIO ramp, lockout and settle timer before the rail moves
RAIL_RISE = 20e-6      # s, core rail ramp at power-up

# Each attempt at a run: options beside SHUNTS, and largest step. The npn13G2 units of the bias are
# named when some runs stall at a comparator decision, and which settings pass a given run is hard to
# foresee. Nine
# runs that had stalled were repeated with one change each: a 0.5 us largest step passed 8 at one and a
# half to two times the time, chgtol=1e-16 passed 8 at about twice the time, Sparse in place of KLU 5,
# method=trap 3 and itl4=5 none; the misses of the first three differ (note "Whole-monitor runs stalled
# at events"). Every attempt keeps gmin=1e-11 and 1e12 Ohm from every node, so that a figure does not
# move with the attempt: gmin=1e-10 passed 6, but moved a trip by 1.2 mV through the leakage it adds at
# the tap. Tight current tolerances on Sparse passed more, at up to 28 minutes a run at -40 C, so they
# are left out.
SHUNTS = "gmin=1e-11 rshunt=1e12"
ATTEMPTS = (("", 2e-6),
            ("", 0.5e-6),
            ("sparse", 2e-6),
            ("chgtol=1e-16", 2e-6),
            ("sparse", 0.5e-6),
            ("chgtol=1e-16 sparse", 2e-6),
            ("trtol=3", 2e-6),
            ("method=trap sparse", 2e-6))


def bits(code):
    if not 0 <= code < 32:
        raise ValueError(f"trim code {code} is outside 0 to 31")
    return [(code >> bit) & 1 for bit in range(4, -1, -1)]


# FORCE as the pad alone, and as a tester's pin in high impedance
PAD = ("cforce force 0 1p",)


def tester_pin(leak):
    """A tester's pin in high impedance on FORCE: 50 pF, and leak amperes into the pin (negative: out of it)."""
    return ("cforce force 0 50p", f"iforce 0 force {leak:.6g}")


def pwl(points):
    return " ".join(f"{time:.9g} {volts:.9g}" for time, volts in points)


def code_pins(changes, vdd, edge=1e-6):
    """Trim pins that a tester sets while the part is powered: changes is a list of (time, code), the first at 0.

    Each pin follows VDDIO's 10 us ramp when its bit is set at power-up, and moves in edge seconds afterwards.
    """
    lines = []
    for position, bit in enumerate("43210"):
        level = bits(changes[0][1])[position] * vdd
        points = [(0.0, 0.0), (10e-6, level)]
        for moment, code in changes[1:]:
            new = bits(code)[position] * vdd
            if new != level:
                points += [(moment, level), (moment + edge, new)]
                level = new
        lines += [f"vt{bit} t{bit}_src 0 pwl({pwl(points)})", f"rt{bit} t{bit}_src t{bit} 1k"]
    return lines


def supplies(rail, attempt, supply=None):
    """VDDIO and VCORE through their source impedance; rail and supply are lists of (time, volts).

    Without supply, VDDIO ramps to the corner's value in 10 us. A repeated attempt moves both power-up
    ramps a little.
    """
    rail = [rail[0], (rail[1][0] + 5e-6 * attempt, rail[1][1]), *rail[2:]]
    if supply is None:
        vddio = f"pwl(0 0 {10e-6 + 3e-6 * attempt:.9g} {{vdd}})"
    else:
        supply = [supply[0], (supply[1][0] + 3e-6 * attempt, supply[1][1]), *supply[2:]]
        vddio = f"pwl({pwl(supply)})"
    return [f"vdd vddio_src 0 {vddio}", "rdd vddio_src vddio 1", "cdd vddio 0 100n",
            f"vcore vcore_src 0 pwl({pwl(rail)})", "rcore vcore_src vcore 10"]


def trim_pins(code):
    """Static trim pins tied through 1 kOhm to VDDIO's source or to ground."""
    return [f"rt{bit} {'vddio_src' if level else '0'} t{bit} 1k" for bit, level in zip("43210", bits(code))]


def options(attempt):
    """The .options line of an attempt, and its largest step."""
    extra, longest = ATTEMPTS[attempt]
    return " ".join([".options", SHUNTS, *([extra] if extra else [])]), longest


def fixture(code, rail, end, step="1u", force_en=0, attempt=0, supply=None, force=PAD, saves=(), pins=None):
    """The monitor with its supplies, pins and next-stage loads; rail and supply are lists of (time, volts).

    A repeated attempt moves the power-up ramps a little and takes the next entry of ATTEMPTS, since
    ngspice can stall on an event that other integration settings pass.
    """
    option_line, longest = options(attempt)
    lines = [
        "* supplies through their source impedance, both ramped from zero after an operating point at zero",
        *supplies(rail, attempt, supply),
        "* trim pins",
    ]
    lines += trim_pins(code) if pins is None else pins
    lines += [
        f"vfe force_en_src 0 {{{force_en}*vcore}}",
        "rfe force_en_src force_en 1k",
        "* FORCE",
        *force,
        "xtop vddio vcore 0 t4 t3 t2 t1 t0 force force_en por_n cmp_raw ikat_top",
        "* core-logic loads, sg13g2_inv_1 sized",
        "xlpn pn_b por_n 0 0 sg13_lv_nmos w=0.74u l=0.13u",
        "xlpp pn_b por_n vcore vcore sg13_lv_pmos w=1.12u l=0.13u",
        "xlcn cr_b cmp_raw 0 0 sg13_lv_nmos w=0.74u l=0.13u",
        "xlcp cr_b cmp_raw vcore vcore sg13_lv_pmos w=1.12u l=0.13u",
        " ".join([".save v(vcore) v(por_n) v(cmp_raw)", *(f"v({node})" for node in saves)]),
        option_line,
        f".tran {step} {end:.9g} 0 {longest:.4g}",
    ]
    return "\n".join(lines)


def attempts(code, rail, end, **settings):
    return lambda attempt: fixture(code, rail, end, attempt=attempt, **settings)


HOT = 100.0             # C, from here on runs take Sparse


def run(setting, deck, name, temp=None, vdd=None):
    """Simulate a fixture, each attempt in turn.

    KLU took four times as long as Sparse for the same power-up at fast_hot and 125 C, while at -40 C it
    was eight times faster with the extracted core, so hot runs take Sparse on every attempt.
    """
    hot = (setting.temp if temp is None else float(temp)) >= HOT

    def text(attempt):
        body = deck(attempt)
        if hot and "sparse" not in body:
            body = body.replace(".options ", ".options sparse ", 1)
        return body

    return simulate.run(setting, text, name, temp, vdd, attempts=len(ATTEMPTS))


def ramp(points, target, slope):
    time, volts = points[-1]
    points.append((time + abs(volts - target) / slope, target))
    return points


def hold(points, seconds):
    time, volts = points[-1]
    points.append((time + seconds, volts))
    return points


def powered(start):
    """Rail points for the power-up: both rails rise from zero, the core rail to start."""
    return [(0.0, 0.0), (RAIL_RISE, start), (POWER_UP, start)]


def _good_at_start(plot, output="por_n"):
    time = plot["time"]
    level = measure.value_at(time, plot[f"v({output})"], POWER_UP)
    if level < 0.5 * measure.value_at(time, plot["v(vcore)"], POWER_UP):
        raise measure.MeasureError(f"{output} is still low {POWER_UP * 1e6:g} us after power-up, with the rail at its start value")


def bracket(setting, code, temp=None, vdd=None, output="por_n", test_mode=False, force=PAD, slope=FAST_SLOPE):
    """Falling and rising trips under a fast ramp, each off by the comparator's lag."""
    start = setting.vcore
    points = powered(start)
    ramp(points, LOW_RAIL, slope)
    turn = hold(points, 10e-6)[-1][0]
    ramp(points, LOW_RAIL + 0.3, slope)
    deck = attempts(code, points, points[-1][0], force_en=int(test_mode), force=force)
    plot = run(setting, deck, f"bracket_code{code}", temp, vdd)
    _good_at_start(plot, output)

    # read cmp_raw, since por_n releases some microseconds after the decision, many millivolts late on this ramp
    time, rail, out = plot["time"], plot["v(vcore)"], plot["v(cmp_raw)"]
    fall = measure.trip(time, rail, out, "fall", POWER_UP)
    rise = measure.trip(time, rail, out, "rise", turn)
    return fall, rise


def slow_run(setting, code, temp=None, vdd=None, rising=True, output="por_n", test_mode=False, force=PAD,
             saves=(), slope=FAST_SLOPE, measuring=SLOW_SLOPE):
    """The slow-ramp run through the bracketed trips; returns the plot and the time the rail turns.

    slope is the bracket's and measuring the slow ramp's; FORCE loaded as a tester's pin (50 pF on the
    tap) needs slower ones.
    """
    fall, rise = bracket(setting, code, temp, vdd, output, test_mode, force, slope)
    near, far = WINDOW
    points = powered(setting.vcore)
    ramp(points, fall + far, FAST_SLOPE)
    ramp(points, fall - near, measuring)
    turn = points[-1][0]
    if rising:
        ramp(points, rise - far, FAST_SLOPE)
        ramp(points, rise + near, measuring)
    deck = attempts(code, points, points[-1][0], force_en=int(test_mode), force=force, saves=saves)
    plot = run(setting, deck, f"trip_code{code}", temp, vdd)
    _good_at_start(plot, output)
    return plot, turn


def trips(setting, code, temp=None, vdd=None, rising=True, output="por_n", test_mode=False, force=PAD,
          slope=FAST_SLOPE):
    """Falling (and rising) trip in volts, bracketed and then measured under a slow ramp."""
    plot, turn = slow_run(setting, code, temp, vdd, rising, output, test_mode, force, slope=slope)
    time, rail, out = plot["time"], plot["v(vcore)"], plot[f"v({output})"]
    measured_fall = measure.trip(time, rail, out, "fall", POWER_UP, LEAD)
    if not rising:
        return measured_fall, None
    return measured_fall, measure.trip(time, rail, out, "rise", turn, LEAD)


def edges(time, rail, output, start=0.0):
    """Falling and rising edges of a rail-supplied output through half the rail, after start."""
    time = np.asarray(time, float)
    high = (np.asarray(output, float) - 0.5 * np.asarray(rail, float))[time >= start] > 0
    changes = high[1:] != high[:-1]
    return int(np.count_nonzero(changes & high[:-1])), int(np.count_nonzero(changes & high[1:]))


def good_at(setting, code, volts, temp=None, vdd=None):
    """Whether por_n stays high with the rail brought down to volts and held there."""
    points = powered(setting.vcore)
    ramp(points, volts, FAST_SLOPE)
    hold(points, 60e-6)
    plot = run(setting, attempts(code, points, points[-1][0]), f"state_code{code}", temp, vdd)
    _good_at_start(plot)
    return bool(plot["v(por_n)"][-1] > 0.5 * plot["v(vcore)"][-1])


def reset_delay(setting, code, below=0.050, edge=1e-6, kick=10e-6):
    """Reset delay with the rail 50 mV below its falling trip, after an edge from the start value.

    Returns the falling trip, the delay, and the largest moves of vref within kick seconds after the
    decision (cmp_raw falls) and after the release once the rail has returned to its start value.
    """
    fall, _ = trips(setting, code, rising=False)
    target = fall - below
    points = powered(setting.vcore)
    ramp(points, target, (setting.vcore - target) / edge)
    back = hold(points, 20e-6)[-1][0]
    ramp(points, setting.vcore, (setting.vcore - target) / edge)
    hold(points, 20e-6)
    plot = run(setting, attempts(code, points, points[-1][0], step="10n", saves=("xtop.vref",)), f"response_code{code}")
    _good_at_start(plot)
    time, rail, out, vref = plot["time"], plot["v(vcore)"], plot["v(por_n)"], plot["v(xtop.vref)"]
    began = measure.crossing(time, rail, target + 1e-4, "fall")
    low = measure.crossing(time, out - 0.5 * rail, 0.0, "fall", POWER_UP)
    decided = measure.crossing(time, plot["v(cmp_raw)"] - 0.5 * rail, 0.0, "fall", POWER_UP)
    released = measure.crossing(time, plot["v(cmp_raw)"] - 0.5 * rail, 0.0, "rise", back)

    def moved(moment, sign):
        # from 1 us ahead of cmp_raw's edge, since out1 swings before it
        before = measure.value_at(time, vref, moment - 1e-6)
        inside = (time >= moment - 1e-6) & (time <= moment + kick)
        change = vref[inside] - before
        return float(change.min() if sign < 0 else change.max())

    return fall, max(low - began, 0.0), moved(decided, -1), moved(released, 1)


def command(name, measurement, errors=()):
    """Run a measurement at signoff's corner, print its figures as 'name = value', and return the exit code.

    errors are further exception classes that end the run as failed.
    """
    try:
        setting = simulate.Setting()
        print(f"{name}: corner {setting.corner}, {setting.temp:g} C, {setting.vdd:g} V", flush=True)
        figures = measurement(setting)
    except (simulate.SimulationError, measure.MeasureError, *errors) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    figures["attempt"] = setting.attempt
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0
