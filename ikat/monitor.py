"""Whole-monitor testbench: rail ramps, trips and reset delay"""

import sys

from . import measure, simulate

FAST_SLOPE = 2e3       # V/s, bracketing ramp at the rail
SLOW_SLOPE = 10.0      # V/s, measuring ramp, so the comparator lags by well under 0.5 mV
WINDOW = (0.005, 0.015)  # V, measuring window on the near and far side of the bracket
LOW_RAIL = 0.93
MID_CODE = 16
POWER_UP = 260e-6      # s, VDDIO ramp, lockout and settle timer before the rail moves
RAIL_RISE = 20e-6      # s, core rail ramp at power-up

# Each repeat of a stalled run: extra options and largest step. Each of the last three passed a stall that
# the defaults and smaller reltol or a 1 us step did not.
ATTEMPTS = (("", 2e-6), (".options method=trap", 2e-6), (".options gmin=1e-11", 2e-6), ("", 0.4e-6))


def bits(code):
    if not 0 <= code < 32:
        raise ValueError(f"trim code {code} is outside 0 to 31")
    return [(code >> bit) & 1 for bit in range(4, -1, -1)]


def fixture(code, rail, end, step="1u", force_en=0, attempt=0):
    """The monitor with its supplies, pins and next-stage loads; rail is a list of (time, volts).

    A repeated attempt moves the power-up ramps a little and takes the next entry of ATTEMPTS, since
    ngspice can stall on an event that other integration settings pass.
    """
    rail = [rail[0], (rail[1][0] + 5e-6 * attempt, rail[1][1]), *rail[2:]]
    points = " ".join(f"{time:.9g} {volts:.9g}" for time, volts in rail)
    options, longest = ATTEMPTS[attempt]
    lines = [
        "* supplies through their source impedance, both ramped from zero after an operating point at zero",
        f"vdd vddio_src 0 pwl(0 0 {10e-6 + 3e-6 * attempt:.9g} {{vdd}})",
        "rdd vddio_src vddio 1",
        "cdd vddio 0 100n",
        f"vcore vcore_src 0 pwl({points})",
        "rcore vcore_src vcore 10",
        "* static pins",
    ]
    for bit, level in zip("43210", bits(code)):
        lines.append(f"rt{bit} {'vddio_src' if level else '0'} t{bit} 1k")
    lines += [
        f"vfe force_en_src 0 {{{force_en}*vcore}}",
        "rfe force_en_src force_en 1k",
        "* FORCE left undriven, pad capacitance only",
        "cforce force 0 1p",
        "xtop vddio vcore 0 t4 t3 t2 t1 t0 force force_en por_n cmp_raw ikat_top",
        "* core-logic loads, sg13g2_inv_1 sized",
        "xlpn pn_b por_n 0 0 sg13_lv_nmos w=0.74u l=0.13u",
        "xlpp pn_b por_n vcore vcore sg13_lv_pmos w=1.12u l=0.13u",
        "xlcn cr_b cmp_raw 0 0 sg13_lv_nmos w=0.74u l=0.13u",
        "xlcp cr_b cmp_raw vcore vcore sg13_lv_pmos w=1.12u l=0.13u",
        ".save v(vcore) v(por_n) v(cmp_raw)",
        *([options] if options else []),
        f".tran {step} {end:.9g} 0 {longest:.4g}",
    ]
    return "\n".join(lines)


def attempts(code, rail, end, **settings):
    return lambda attempt: fixture(code, rail, end, attempt=attempt, **settings)


def run(setting, deck, name, temp=None, vdd=None):
    return simulate.run(setting, deck, name, temp, vdd, attempts=len(ATTEMPTS))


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


def bracket(setting, code, temp=None, vdd=None, output="por_n", test_mode=False):
    """Falling and rising trips under a fast ramp, each off by the comparator's lag."""
    start = setting.vcore
    points = powered(start)
    ramp(points, LOW_RAIL, FAST_SLOPE)
    turn = hold(points, 10e-6)[-1][0]
    ramp(points, LOW_RAIL + 0.3, FAST_SLOPE)
    deck = attempts(code, points, points[-1][0], force_en=int(test_mode))
    plot = run(setting, deck, f"bracket_code{code}", temp, vdd)
    _good_at_start(plot, output)
    time, rail, out = plot["time"], plot["v(vcore)"], plot[f"v({output})"]
    fall = measure.trip(time, rail, out, "fall", POWER_UP)
    rise = measure.trip(time, rail, out, "rise", turn)
    return fall, rise


def trips(setting, code, temp=None, vdd=None, rising=True, output="por_n", test_mode=False):
    """Falling (and rising) trip in volts, bracketed and then measured under a slow ramp."""
    fall, rise = bracket(setting, code, temp, vdd, output, test_mode)
    near, far = WINDOW
    points = powered(setting.vcore)
    ramp(points, fall + far, FAST_SLOPE)
    ramp(points, fall - near, SLOW_SLOPE)
    turn = points[-1][0]
    if rising:
        ramp(points, rise - far, FAST_SLOPE)
        ramp(points, rise + near, SLOW_SLOPE)
    deck = attempts(code, points, points[-1][0], force_en=int(test_mode))
    plot = run(setting, deck, f"trip_code{code}", temp, vdd)
    _good_at_start(plot, output)
    time, rail, out = plot["time"], plot["v(vcore)"], plot[f"v({output})"]
    measured_fall = measure.trip(time, rail, out, "fall", POWER_UP)
    if not rising:
        return measured_fall, None
    return measured_fall, measure.trip(time, rail, out, "rise", turn)


def good_at(setting, code, volts, temp=None, vdd=None):
    """Whether por_n stays high with the rail brought down to volts and held there."""
    points = powered(setting.vcore)
    ramp(points, volts, FAST_SLOPE)
    hold(points, 60e-6)
    plot = run(setting, attempts(code, points, points[-1][0]), f"state_code{code}", temp, vdd)
    _good_at_start(plot)
    return bool(plot["v(por_n)"][-1] > 0.5 * plot["v(vcore)"][-1])


def reset_delay(setting, code, below=0.050, edge=1e-6):
    """Time from the rail reaching 50 mV below its falling trip to por_n low, after an edge from the start value."""
    fall, _ = trips(setting, code, rising=False)
    target = fall - below
    points = powered(setting.vcore)
    ramp(points, target, (setting.vcore - target) / edge)
    hold(points, 20e-6)
    plot = run(setting, attempts(code, points, points[-1][0], step="10n"), f"response_code{code}")
    _good_at_start(plot)
    time, rail, out = plot["time"], plot["v(vcore)"], plot["v(por_n)"]
    began = measure.crossing(time, rail, target + 1e-4, "fall")
    low = measure.crossing(time, out - 0.5 * rail, 0.0, "fall", POWER_UP)
    return fall, max(low - began, 0.0)


def command(name, measurement):
    """Run a measurement at signoff's corner, print its figures as 'name = value', and return the exit code."""
    try:
        setting = simulate.Setting()
        print(f"{name}: corner {setting.corner}, {setting.temp:g} C, {setting.vdd:g} V", flush=True)
        figures = measurement(setting)
    except (simulate.SimulationError, measure.MeasureError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0
