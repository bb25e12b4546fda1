"""Whole-monitor testbench: rail ramps, trips and reset delay"""

import sys
import typing

import numpy as np

from . import measure, simulate

MID_CODE = 16
POWER_UP = 260e-6      # s, VDDIO ramp, lockout and settle timer before a rail moves
IO_RAMP = 10e-6        # s, VDDIO ramp at power-up
LEAD = 1e-6            # s, the rail is read this far ahead of an output's edge, 10 uV at the core's slow slope
RECOVER = 20e-6        # s, after a channel's windows, so that por_n has released before the other rail moves
# s, after VDDIO's bracket: at 125 C its floor can take the lockout down, and ready returns only after the
# settle timer (up to 174 us at slow_cold)
IO_RECOVER = 250e-6
LOW_RAIL = 0.93        # V, core rail well under every trip


class Channel(typing.NamedTuple):
    """How one channel's trips are bracketed and measured, in volts and volts per second at its rail."""

    prefix: str         # of its marks and figures
    rail: str           # node of the rail at the IP's pin
    raw: str            # its raw decision, on VCORE levels
    mid: float          # trip at MID_CODE, by the trim law
    step: float         # trip step per code
    hysteresis: float   # expected
    span: float         # about the trim law's trip that a bracket covers: corners and 4 sigma of mismatch
    lag: float          # a bracket's falling trip reads about this low, and its rising trip this high
    fast: float         # bracket ramp
    slow: float         # measuring ramp
    edge: float         # moves between windows
    window: tuple       # measuring window past and ahead of the trip expected from the bracket
    floor: float        # lowest rail of a bracket

    def expected(self, code):
        return self.mid + self.step * (code - MID_CODE)


# The core rail's trips are measured at 10 V/s, so the comparator lags by well under 0.5 mV. VDDIO's
# use the same slopes and windows at the comparator input (its tap ratio is 0.218 against 0.556), and
# a bracket never takes VDDIO under the lockout's falling threshold (2.35 to 2.56 V over the corners).
CORE = Channel("", "vcore", "cmp_raw", 1.080, 0.0065, 0.025, 0.060, 0.0055, 2e3, 10.0, 2e4, (0.003, 0.005), LOW_RAIL)
IO = Channel("io_", "vddio", "cmp_io_raw", 2.750, 0.01375, 0.050, 0.140, 0.013, 5e3, 25.0, 5e4, (0.007, 0.012), 2.62)
CHANNELS = (CORE, IO)
FAST_SLOPE, SLOW_SLOPE = CORE.fast, CORE.slow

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


# Trim pin prefixes of the core rail's and VDDIO's channels
CORE_PINS, IO_PINS = "t", "ti"


def code_pins(changes, prefix=CORE_PINS, edge=1e-6):
    """Trim pins that a tester sets while the part is powered: changes is a list of (time, code), the first at 0.

    Each pin is a PWL source between 0 and the corner's VDDIO, through 1 kOhm, and a bit moves in edge
    seconds. A behavioural pin that followed VDDIO's own source made a test-mode run up to twenty times
    slower, so a bench that changes a code holds VDDIO at the corner's value meanwhile.
    """
    lines = []
    for position, bit in enumerate("43210"):
        level = bits(changes[0][1])[position]
        # a set pin rises with VDDIO's power-up ramp
        points = [(0.0, 0), (IO_RAMP, level)]
        for moment, code in changes[1:]:
            new = bits(code)[position]
            if new != level:
                points += [(moment, level), (moment + edge, new)]
                level = new
        pin = f"{prefix}{bit}"
        lines += [f"v{pin} {pin}_src 0 pwl({' '.join(f'{moment:.9g} {{{value}*vdd}}' for moment, value in points)})",
                  f"r{pin} {pin}_src {pin} 1k"]
    return lines


def supplies(rail, attempt, supply=None, tone=None, line=None):
    """VDDIO and VCORE through their source impedance; rail, supply and tone are lists of (time, volts).

    The core rail is up from the start. Without supply, VDDIO ramps to the corner's value in IO_RAMP. A
    tone is a source in series between the decoupled supply and the IP's VDDIO pin, so the pin sees it
    whole. A line with shifts gives both rails, each its schedule plus its shift terms. A repeated
    attempt moves the VDDIO ramp a little.
    """
    if line is not None:
        rail, supply = line.rail, line.io
    if supply is None:
        vddio = f"pwl(0 0 {IO_RAMP + 3e-6 * attempt:.9g} {{vdd}})"
    else:
        supply = [supply[0], (supply[1][0] + 3e-6 * attempt, supply[1][1]), *supply[2:]]
        vddio = f"pwl({pwl(supply)})"
    if line is not None and line.shifts():
        lines = [f"vdd vddio_base 0 {vddio}", f"vcore vcore_base 0 pwl({pwl(rail)})"]
        for prefix, node in ((IO.prefix, "vddio"), (CORE.prefix, "vcore")):
            terms = _weighted(line, prefix)
            lines.append(f"b{node}_shift {node}_src {node}_base v={terms}" if terms
                         else f"v{node}_shift {node}_src {node}_base 0")
        lines += [f"vshift_{shift.name} shift_{shift.name} 0 dc 0" for shift in line.shifts()]
    else:
        lines = [f"vdd vddio_src 0 {vddio}", f"vcore vcore_src 0 pwl({pwl(rail)})"]
    decoupled = "vddio" if tone is None else "vddio_board"
    lines += [f"rdd vddio_src {decoupled} 1", f"cdd {decoupled} 0 100n"]
    if tone is not None:
        lines.append(f"vtone vddio {decoupled} pwl({pwl(tone)})")
    return lines + ["rcore vcore_src vcore 10"]


def trim_pins(code, prefix=CORE_PINS):
    """Static trim pins tied through 1 kOhm to VDDIO's source or to ground."""
    return [f"r{prefix}{bit} {'vddio_src' if level else '0'} {prefix}{bit} 1k" for bit, level in zip("43210", bits(code))]


def pins(code, changes=None, prefix=CORE_PINS):
    """Static pins at code, or pins that follow changes where they hold more than one code."""
    if changes and len({changed for _, changed in changes}) > 1:
        return code_pins(changes, prefix)
    return trim_pins(code, prefix)


def options(attempt):
    """The .options line of an attempt, and its largest step."""
    extra, longest = ATTEMPTS[attempt]
    return " ".join([".options", SHUNTS, *([extra] if extra else [])]), longest


TOP = "xtop vddio vcore 0 t4 t3 t2 t1 t0 ti4 ti3 ti2 ti1 ti0 force force_en por_n cmp_raw cmp_io_raw ikat_top"


def loads():
    """sg13g2_inv_1-sized gates on VCORE as the core logic's loads on por_n, cmp_raw and cmp_io_raw."""
    lines = []
    for node, name in (("por_n", "pn"), ("cmp_raw", "cr"), ("cmp_io_raw", "ci")):
        lines += [f"xl{name}n {name}_b {node} 0 0 sg13_lv_nmos w=0.74u l=0.13u",
                  f"xl{name}p {name}_b {node} vcore vcore sg13_lv_pmos w=1.12u l=0.13u"]
    return lines


def pace(zones):
    """A source on its own node with a point every step seconds inside each (start, end, step) zone.

    ngspice stops at every point of a PWL source, so the zones keep the short steps that events such as
    the bias's ready need, while a larger largest step serves the rest of a long run.
    """
    points = []
    for start, end, step in zones:
        count = int((end - start) / step) + 1
        points += [start + index * step for index in range(count + 1)]
    return f"vpace pace 0 pwl({' '.join(f'{moment:.9g} 0' for moment in sorted(set(points)))})"


def fixture(code, rail, end, step="1u", force_en=0, attempt=0, supply=None, force=PAD, saves=(), changes=None,
            io_code=MID_CODE, io_changes=None, tone=None, longest=None, line=None, zones=()):
    """The monitor with its supplies, pins and next-stage loads; rail and supply are lists of (time, volts).

    changes and io_changes are the (time, code) lists of each channel's trim pins where they move. A
    repeated attempt moves the VDDIO ramp a little and takes the next entry of ATTEMPTS, since ngspice
    can stall on an event that other integration settings pass.
    """
    option_line, attempt_longest = options(attempt)
    longest = attempt_longest if longest is None else max(longest, attempt_longest)
    lines = [*([pace(zones)] if zones else []),
        "* supplies through their source impedance, VDDIO ramped from zero after an operating point at zero",
        *supplies(rail, attempt, supply, tone, line),
        "* trim pins",
        *pins(code, changes),
        *pins(io_code, io_changes, IO_PINS),
        f"vfe force_en_src 0 {{{force_en}*vcore}}",
        "rfe force_en_src force_en 1k",
        "* FORCE",
        *force,
        TOP,
        "* core-logic loads, sg13g2_inv_1 sized",
        *loads(),
        option_line,
        f".tran {step} {end:.9g} 0 {longest:.4g}",
    ]
    vectors = ["v(vcore)", "v(vddio)", "v(por_n)", "v(cmp_raw)", "v(cmp_io_raw)",
               *(node if node.startswith("@") else f"v({node})" for node in saves)]
    if line is not None and line.shifts():
        vectors += [f"v(shift_{shift.name})" for shift in line.shifts()]
        lines += [*save_lines(vectors), *session_control(line)]
    else:
        lines[-2:-2] = save_lines(vectors)
    return "\n".join(lines)


def save_lines(vectors, width=40):
    return [" ".join([".save", *vectors[index:index + width]]) for index in range(0, len(vectors), width)]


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
    """Rail points for the power-up: the core rail at start while VDDIO ramps from zero."""
    return [(0.0, start), (POWER_UP, start)]


class Shift(typing.NamedTuple):
    """A level found while the run goes on: the rail at which output crosses half the core rail in edge,
    after start and lead seconds ahead of the crossing, less the guess that the schedule was written for."""

    name: str
    channel: Channel
    output: str
    edge: str
    start: float
    guess: float
    lead: float = 0.0


class Timeline:
    """VCORE and VDDIO as two lists of (time, volts) that advance together from the power-up.

    A move may name a shift: its level is then the schedule's level plus a value that the run itself
    measures at a checkpoint ahead of it (one ngspice run with stops, see session_control), so that a
    bracket and the slow ramps about its trips share one power-up.
    """

    def __init__(self, start, vdd):
        self.rail = powered(start)
        self.io = [(0.0, 0.0), (IO_RAMP, vdd), (POWER_UP, vdd)]
        self.start, self.vdd = start, vdd
        self.marks = {}
        self.weights = {CORE.prefix: {}, IO.prefix: {}}
        self.active = {CORE.prefix: None, IO.prefix: None}
        self.checkpoints = []

    @property
    def now(self):
        return self.rail[-1][0]

    def _add(self, prefix, moment, volts):
        (self.io if prefix == IO.prefix else self.rail).append((moment, volts))
        for name, points in self.weights[prefix].items():
            points.append((moment, 1.0 if self.active[prefix] == name else 0.0))

    def _move(self, prefix, moment, volts, shift):
        other = CORE.prefix if prefix == IO.prefix else IO.prefix
        if shift is not None and shift not in self.weights[prefix]:
            raise ValueError(f"shift {shift} is not measured at a checkpoint ahead of its use")
        self.active[prefix] = shift
        self._add(prefix, moment, volts)
        self._add(other, moment, self.level(IO if other == IO.prefix else CORE))

    def rail_to(self, volts, slope=CORE.edge, shift=None):
        self._move(CORE.prefix, self.now + abs(volts - self.rail[-1][1]) / slope, volts, shift)

    def io_to(self, volts, slope=IO.edge, shift=None):
        self._move(IO.prefix, self.now + abs(volts - self.io[-1][1]) / slope, volts, shift)

    def io_in(self, volts, seconds, shift=None):
        self._move(IO.prefix, self.now + seconds, volts, shift)

    def wait(self, seconds):
        self.io_in(self.io[-1][1], seconds, self.active[IO.prefix])

    def to(self, channel, volts, slope=None, shift=None):
        """Move the channel's rail to volts, at its edge slope unless given."""
        move = self.io_to if channel is IO else self.rail_to
        move(volts, channel.edge if slope is None else slope, shift)

    def level(self, channel):
        return (self.io if channel is IO else self.rail)[-1][1]

    def home(self, channel):
        return self.vdd if channel is IO else self.start

    def mark(self, name, start):
        self.marks[name] = (start, self.now)

    def checkpoint(self, *shifts):
        """Measure shifts here, from what the run has simulated so far, for the moves after it."""
        for shift in shifts:
            if any(shift.name in names for names in self.weights.values()):
                raise ValueError(f"shift {shift.name} is measured twice")
            self.weights[shift.channel.prefix][shift.name] = [(0.0, 0.0), (self.now, 0.0)]
        self.checkpoints.append((self.now, shifts))

    def shifts(self):
        return [shift for _, shifts in self.checkpoints for shift in shifts]


def _weighted(line, prefix):
    """Terms of a rail's shift source: each shift's value times its weight over time."""
    return " + ".join(f"v(shift_{name})*pwl(time, {', '.join(f'{moment:.9g}, {weight:g}' for moment, weight in points)}, "
                      f"{points[-1][0] + 1.0:.9g}, {points[-1][1]:g})"
                      for name, points in line.weights[prefix].items())


def session_control(line):
    """The .control section: run to each checkpoint, measure its shifts from the plot so far, set them, go on."""
    lines = [".control"]
    for index, (moment, shifts) in enumerate(line.checkpoints):
        lines += [f"stop when time > {moment:.9g}", "run" if index == 0 else "resume"]
        for shift in shifts:
            rail = shift.channel.rail
            lines += [f"let d_{shift.name} = v({shift.output}) - 0.5*v(vcore)",
                      f"meas tran t_{shift.name} when d_{shift.name}=0 {shift.edge}=1 from={shift.start:.9g}",
                      f"let at_{shift.name} = t_{shift.name} - {shift.lead:g}",
                      f"meas tran m_{shift.name} find v({rail}) at=$&at_{shift.name}",
                      f"let s_{shift.name} = m_{shift.name} - {shift.guess:.9g}",
                      f"alter vshift_{shift.name} dc = $&s_{shift.name}",
                      f"echo \"shift {shift.name} = $&s_{shift.name}\"",
                      f"unlet d_{shift.name} t_{shift.name} at_{shift.name} m_{shift.name} s_{shift.name}"]
        lines.append("delete all")
    # write every saved vector, and nothing that the checkpoints computed
    lines += ["run" if not line.checkpoints else "resume", "write {rawfile}", ".endc"]
    return lines


def check_shifts(plot, line, tolerance=1e-3):
    """Each shift as the run set it, against the same crossing read from the run's own plot.

    ngspice's meas and this reading differ by about 0.1 mV on a bracket's fast ramp. A shift only places
    a window, whose measured trip must then lie inside it, so the tolerance is a millivolt.
    """
    found = {}
    for shift in line.shifts():
        expected = measure.trip(plot["time"], plot[f"v({shift.channel.rail})"], plot[f"v({shift.output})"], shift.edge,
                                shift.start, shift.lead, plot["v(vcore)"]) - shift.guess
        applied = float(plot[f"v(shift_{shift.name})"][-1])
        if abs(applied - expected) > tolerance:
            raise measure.MeasureError(f"shift {shift.name} was set to {applied * 1e3:.3f} mV, but the plot gives "
                                       f"{expected * 1e3:.3f} mV")
        found[shift.name] = expected + shift.guess
    return found


class Trips(typing.NamedTuple):
    """Falling and rising trips of the core rail and, where measured, of VDDIO, in volts at each rail."""

    fall: float
    rise: float = None
    io_fall: float = None
    io_rise: float = None


def _good_at_start(plot, output="por_n"):
    time = plot["time"]
    level = measure.value_at(time, plot[f"v({output})"], POWER_UP)
    if level < 0.5 * measure.value_at(time, plot["v(vcore)"], POWER_UP):
        raise measure.MeasureError(f"{output} is still low {POWER_UP * 1e6:g} us after power-up, with the rail at its start value")


def channel_trip(plot, channel, output, edge, start, lead=0.0):
    """The channel's rail at which a VCORE-level output crosses half the core rail in the given edge."""
    return measure.trip(plot["time"], plot[f"v({channel.rail})"], plot[f"v({output})"], edge, start, lead,
                        plot["v(vcore)"])


def io_trip(plot, output, edge, start, lead=0.0):
    return channel_trip(plot, IO, output, edge, start, lead)


def channels(io):
    return CHANNELS if io else (CORE,)


def bracket_schedule(line, code, slope=FAST_SLOPE, io=False, io_code=MID_CODE, core=True):
    """Fast ramps through the span about each channel's trim law, marked fall and rise (io_fall, io_rise)."""
    for channel, channel_code in zip(channels(io), (code, io_code)):
        if channel is CORE and not core:
            continue
        expected = channel.expected(channel_code)
        ramp_slope = slope if channel is CORE else channel.fast
        if expected + channel.span < line.level(channel):
            line.to(channel, expected + channel.span)
        begin = line.now
        line.to(channel, max(channel.floor, expected - channel.span), ramp_slope)
        line.wait(10e-6)
        turn = line.now
        line.to(channel, expected + channel.hysteresis + channel.span, ramp_slope)
        line.to(channel, line.home(channel))
        line.wait(IO_RECOVER if channel is IO else RECOVER)
        line.mark(f"{channel.prefix}fall", begin)
        line.mark(f"{channel.prefix}rise", turn)


def bracket_shifts(line, code, io=False, io_code=MID_CODE, core=True):
    """Checkpoint at the end of a bracket: the raw decisions' trips, each less the trim law's trip off by the lag.

    The bracket reads the raw decisions, since por_n releases some microseconds after them, many
    millivolts late on these ramps.
    """
    shifts = []
    for channel, channel_code in zip(channels(io), (code, io_code)):
        if channel is CORE and not core:
            continue
        expected = channel.expected(channel_code)
        for edge, guess in (("fall", expected - channel.lag), ("rise", expected + channel.hysteresis + channel.lag)):
            name = f"{channel.prefix}{edge}"
            shifts.append(Shift(f"b_{name}", channel, channel.raw, edge, line.marks[name][0], guess))
    line.checkpoint(*shifts)
    line.marks = {f"bracket_{name}": mark for name, mark in line.marks.items()}
    return {shift.name[2:]: shift for shift in shifts}


def bracket(setting, code, temp=None, vdd=None, output="por_n", test_mode=False, force=PAD, slope=FAST_SLOPE,
            io=False, io_code=MID_CODE):
    """Trips under a fast ramp through the span about each channel's trim law, each off by the comparator's
    lag; VDDIO's too with io. slope is the core rail's bracket ramp."""
    line = Timeline(setting.vcore, setting.vdd if vdd is None else vdd)
    bracket_schedule(line, code, slope, io, io_code)
    deck = attempts(code, line.rail, line.now, force_en=int(test_mode), force=force, supply=line.io, io_code=io_code)
    plot = run(setting, deck, f"bracket_code{code}", temp, vdd)
    _good_at_start(plot, output)
    found = {}
    for channel in channels(io):
        for edge in ("fall", "rise"):
            name = f"{channel.prefix}{edge}"
            found[name] = channel_trip(plot, channel, channel.raw, edge, line.marks[name][0])
    return Trips(**found)


def windows(line, channel, fall, rise=None, measuring=None, lag=None, shifts=(None, None)):
    """Slow ramps of the channel's rail through the trips expected from a bracket's fall and rise, each marked.

    shifts name the checkpoint values added to the fall and rise windows' levels.
    """
    past, ahead = channel.window
    lag = channel.lag if lag is None else lag
    measuring = channel.slow if measuring is None else measuring
    line.to(channel, fall + lag + ahead, shift=shifts[0])
    begin = line.now
    line.to(channel, fall + lag - past, measuring, shift=shifts[0])
    line.mark(f"{channel.prefix}fall", begin)
    if rise is not None:
        line.to(channel, rise - lag - ahead, shift=shifts[1])
        begin = line.now
        line.to(channel, rise - lag + past, measuring, shift=shifts[1])
        line.mark(f"{channel.prefix}rise", begin)
    line.to(channel, line.home(channel))
    line.wait(RECOVER)


def session(setting, line, code, name, temp=None, vdd=None, output="por_n", **settings):
    """Run a timeline with checkpoints as one simulation; returns the plot and each shift's measured level."""
    deck = lambda attempt: fixture(code, line.rail, line.now, attempt=attempt, line=line, **settings)
    plot = run(setting, deck, name, temp, vdd)
    _good_at_start(plot, output)
    return plot, check_shifts(plot, line)


def slow_run(setting, code, temp=None, vdd=None, rising=True, output="por_n", test_mode=False, force=PAD,
             saves=(), slope=FAST_SLOPE, measuring=SLOW_SLOPE, lag=None, io=False, io_code=MID_CODE):
    """The bracket and the slow ramps through its trips in one run; returns the plot and its timeline.

    The timeline's marks fall and rise (and io_fall and io_rise with io) give the start and end of each
    measuring window. slope is the core rail's bracket ramp and measuring its slow ramp, and lag the
    bracket's lag at that slope; FORCE loaded as a tester's pin (50 pF on the tap) needs slower ones.
    """
    line = Timeline(setting.vcore, setting.vdd if vdd is None else vdd)
    bracket_schedule(line, code, slope, io, io_code)
    shifts = bracket_shifts(line, code, io, io_code)
    for channel in channels(io):
        fall, rise = shifts[f"{channel.prefix}fall"], shifts[f"{channel.prefix}rise"]
        windows(line, channel, fall.guess, rise.guess if rising else None, measuring if channel is CORE else None,
                lag if channel is CORE else None, (fall.name, rise.name))
    plot, _ = session(setting, line, code, f"trip_code{code}", temp, vdd, output, force_en=int(test_mode),
                      force=force, saves=saves, io_code=io_code)
    return plot, line


def trips(setting, code, temp=None, vdd=None, rising=True, output="por_n", test_mode=False, force=PAD,
          slope=FAST_SLOPE, io=False, io_code=MID_CODE):
    """Trips in volts, bracketed and then measured under a slow ramp; the rising ones are None without rising."""
    plot, line = slow_run(setting, code, temp, vdd, rising, output, test_mode, force, slope=slope, io=io,
                          io_code=io_code)
    measured = {}
    for channel in channels(io):
        for edge in ("fall", "rise") if rising else ("fall",):
            name = f"{channel.prefix}{edge}"
            measured[name] = windowed_trip(plot, channel, output, edge, line.marks[name])
    return Trips(**measured)


SETTLED = 5e-6          # s, into a measuring window before a crossing counts as the slow ramp's


def windowed_trip(plot, channel, output, edge, mark, lead=LEAD):
    """The channel's trip read on output in a measuring window.

    The crossing must come at least SETTLED into the window and before its end, so that an output that
    flipped during the fast edge into the window, because the window sat past the trip, fails.
    """
    time, rail = plot["time"], plot[f"v({channel.rail})"]
    moment = measure.crossing(time, plot[f"v({output})"] - 0.5 * plot["v(vcore)"], 0.0, edge, mark[0])
    if not mark[0] + SETTLED <= moment <= mark[1]:
        raise measure.MeasureError(f"{channel.prefix}{edge} crossing at {moment * 1e6:.1f} us lies outside its window, "
                                   f"{(mark[0] + SETTLED) * 1e6:.1f} to {mark[1] * 1e6:.1f} us")
    return measure.value_at(time, rail, moment - lead)


def edges(time, rail, output, start=0.0, end=None):
    """Falling and rising edges of a rail-supplied output through half the rail, from start to end."""
    time = np.asarray(time, float)
    inside = (time >= start) & (time <= (time[-1] if end is None else end))
    high = (np.asarray(output, float) - 0.5 * np.asarray(rail, float))[inside] > 0
    changes = high[1:] != high[:-1]
    return int(np.count_nonzero(changes & high[:-1])), int(np.count_nonzero(changes & high[1:]))


def good_at(setting, code, volts, temp=None, vdd=None):
    """Whether por_n stays high with the rail brought down to volts and held there."""
    line = Timeline(setting.vcore, setting.vdd if vdd is None else vdd)
    line.rail_to(volts)
    line.wait(60e-6)
    plot = run(setting, attempts(code, line.rail, line.now, supply=line.io), f"state_code{code}", temp, vdd)
    _good_at_start(plot)
    return bool(plot["v(por_n)"][-1] > 0.5 * plot["v(vcore)"][-1])


IO_BELOW = 0.150        # V, VDDIO under its falling trip in the VDDIO reset-delay step


def reset_delay(setting, code, below=0.050, edge=1e-6, kick=10e-6):
    """Reset delays with the rail 50 mV below its falling trip and VDDIO 150 mV below its own, each after
    an edge from its start value, in one run after the trips have been measured.

    Returns the trips, the two delays, and the largest moves of vref within kick seconds after the
    core decision (cmp_raw falls) and after its release once the rail has returned to its start value.
    """
    line = Timeline(setting.vcore, setting.vdd)
    bracket_schedule(line, code, io=True)
    shifts = bracket_shifts(line, code, io=True)
    measured = []
    for channel in CHANNELS:
        shift = shifts[f"{channel.prefix}fall"]
        windows(line, channel, shift.guess, shifts=(shift.name, None))
        mark = line.marks[f"{channel.prefix}fall"]
        measured.append(Shift(f"m_{channel.prefix}fall", channel, "por_n", "fall", mark[0], shift.guess + channel.lag,
                              LEAD))
    line.checkpoint(*measured)
    trip, io_trip = (shift.guess for shift in measured)

    # step each rail under its measured trip, the core rail first
    stepped = line.now
    target, io_target = trip - below, io_trip - IO_BELOW
    line.rail_to(target, (setting.vcore - target) / edge, measured[0].name)
    back = line.now + 20e-6
    line.wait(20e-6)
    line.rail_to(setting.vcore, (setting.vcore - target) / edge)
    line.wait(30e-6)
    io_began = line.now
    line.io_to(io_target, (setting.vdd - io_target) / edge, measured[1].name)
    line.wait(20e-6)
    line.io_to(setting.vdd, (setting.vdd - io_target) / edge)
    line.wait(5e-6)
    plot, levels = session(setting, line, code, f"response_code{code}", step="10n", saves=("xtop.vref",))
    found = Trips(fall=levels[measured[0].name], io_fall=levels[measured[1].name])
    target, io_target = found.fall - below, found.io_fall - IO_BELOW

    time, rail, out, vref = plot["time"], plot["v(vcore)"], plot["v(por_n)"], plot["v(xtop.vref)"]
    if measure.value_at(time, out - 0.5 * rail, stepped) < 0:
        raise measure.MeasureError("por_n is still low when the core rail steps down")
    began = measure.crossing(time, rail, target + 1e-4, "fall", stepped)
    low = measure.crossing(time, out - 0.5 * rail, 0.0, "fall", stepped)
    decided = measure.crossing(time, plot["v(cmp_raw)"] - 0.5 * rail, 0.0, "fall", stepped)
    released = measure.crossing(time, plot["v(cmp_raw)"] - 0.5 * rail, 0.0, "rise", back)
    if measure.value_at(time, out - 0.5 * rail, io_began) < 0:
        raise measure.MeasureError("por_n is still low when VDDIO steps down")
    io_crossed = measure.crossing(time, plot["v(vddio)"], io_target + 1e-4, "fall", io_began)
    io_low = measure.crossing(time, out - 0.5 * rail, 0.0, "fall", io_began)

    def moved(moment, sign):
        # from 1 us ahead of cmp_raw's edge, since out1 swings before it
        before = measure.value_at(time, vref, moment - 1e-6)
        inside = (time >= moment - 1e-6) & (time <= moment + kick)
        change = vref[inside] - before
        return float(change.min() if sign < 0 else change.max())

    return found, max(low - began, 0.0), max(io_low - io_crossed, 0.0), moved(decided, -1), moved(released, 1)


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
