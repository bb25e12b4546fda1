"""Whole monitor with ikat_ctrl acting: brown-out, release and the exits from test mode"""

import shutil
import subprocess
import sys
import typing

import numpy as np

from . import measure, monitor, simulate, trim

SOURCES = (simulate.ROOT / "rtl" / "ikat_ctrl.sv", simulate.ROOT / "benches" / "ikat_ctrl_cosim.sv")

PERIOD = 20e-9          # s, CLK
CLOCK_EDGE = 1e-9
BURST_LEAD = 0.2e-6     # s, CLK starts this long before por_n rises
BURST = 1.8e-6          # s, each burst of CLK: 90 periods, for a release after 66 edges
STRETCH_EDGES = 66      # 2 synchronising and 64 stretch
ENTRY_DELAY = 0.3e-6    # s, from TEST_MODE rising to the first CLK edge of its entry burst
ENTRY_CLOCKS = 4        # periods of an entry burst; entry takes 2 edges
BELOW = 0.050           # V, brown-out depth under the falling trip
EDGE = 1e-6             # s, rail edges of the brown-out
LOW_HOLD = 10e-6
RECOVERED_HOLD = 16e-6  # s, por_n releases 6 to 10 us after the decision, then 66 clocks
TESTER_EDGE = 100e-9    # s, TEST_MODE, TEST_SEL and FORCE edges
CLEAR_AT = 0.1e-6       # s, start of a TEST_MODE pulse at power-up
FORCE_LOW = 0.55        # V on FORCE, under the 0.600 V threshold
FORCE_HIGH = 0.65       # V on FORCE, past the threshold and its hysteresis
FORCE_HOLD = 10e-6      # s, each FORCE level, long enough for CMP_OUT to follow
UNKNOWN = 0.6           # V, dac_bridge output for an unknown level
EXIT_LAG = 1e-6         # s, TEST_MODE falls this long after CMP_OUT rises
EXIT_SLACK = 0.2e-6     # s, allowed error of that lag, which is timed from the run with CLK stopped
AFTER_EXIT = 10e-6      # s, rst_n is watched this long after each exit
SELECT_LEAD = 1e-6      # s, TEST_SEL rises this long ahead of TEST_MODE
SWEEP_DELAY = 3e-6      # s, from TEST_MODE rising to the start of the VDDIO sweep
IO_LOW = 2.64           # V, bottom of the VDDIO sweep, under every trip and above the lockout's falling threshold
IO_LOW_HOLD = 5e-6
IO_SWEEP = monitor.IO.edge


def compile_logic(folder):
    """ikat_ctrl and its d_cosim wrapper compiled by Icarus into folder; returns the image's path."""
    if not shutil.which("iverilog"):
        raise simulate.SimulationError("iverilog is not on PATH")
    image = folder / "ikat_ctrl_cosim"
    done = subprocess.run(["iverilog", "-g2012", "-s", "ikat_ctrl_cosim", "-o", str(image), *map(str, SOURCES)],
                          capture_output=True, text=True)
    if done.returncode or not image.exists():
        raise simulate.SimulationError(f"iverilog failed: {done.stderr.strip() or done.stdout.strip()}")
    return image


class Exits(typing.NamedTuple):
    """Moments that TEST_MODE falls after the core channel's and VDDIO's readings."""

    core: float
    io: float


class Timeline:
    """Rails, tester pins and CLK of one run, and the moments that the measurement needs.

    Without exits, TEST_MODE falls FORCE_HOLD after FORCE is raised and 5 us after VDDIO is back, which
    is where the run with CLK stopped finds CMP_OUT's edges. Each exit only moves TEST_MODE, so the
    rails and FORCE are the same in both runs.
    """

    def __init__(self, start, vdd, trip, exits=None):
        line = monitor.Timeline(start, vdd)
        self.target = trip - BELOW
        slope = (start - self.target) / EDGE

        # brown-out and recovery
        self.brown_out = line.now
        line.rail_to(self.target, slope)
        line.wait(LOW_HOLD)
        self.recovery = line.now
        line.rail_to(start, slope)
        line.wait(RECOVERED_HOLD)

        # core channel in test mode: FORCE taken under the threshold and raised
        self.entry = line.now
        self.force_low = self.entry + 5e-6
        self.force_high = self.force_low + FORCE_HOLD
        latest = self.force_high + FORCE_HOLD
        line.wait(latest + AFTER_EXIT - line.now)

        # VDDIO channel in test mode: VDDIO swept under its trip and back
        self.select = line.now
        self.io_entry = self.select + SELECT_LEAD
        line.wait(SELECT_LEAD + SWEEP_DELAY)
        self.sweep = line.now
        line.io_to(IO_LOW, IO_SWEEP)
        line.wait(IO_LOW_HOLD)
        self.turn = line.now
        line.io_to(vdd, IO_SWEEP)
        self.swept = line.now

        self.exits = Exits(latest, self.swept + 5e-6) if exits is None else exits
        if not (self.force_high < self.exits.core < self.select and self.turn < self.exits.io):
            raise measure.MeasureError(f"exits from test mode at {self.exits.core * 1e6:.2f} and "
                                       f"{self.exits.io * 1e6:.2f} us fall outside their readings")
        self.end = max(self.exits.io + AFTER_EXIT, self.swept + 1e-6)
        line.wait(self.end - line.now)
        self.rail, self.io = line.rail, line.io

        # Pulse TEST_MODE before VDDIO is up. Icarus clears ikat_ctrl's test-mode flops only on a falling
        # edge of TEST_MODE, where silicon clears them while it is low, and the d_cosim wrapper sees no
        # event at time zero, so a TEST_MODE held low from the start left rst_n, force_en and cmp_out
        # unknown until the first CLK edge. Without CLK the pulse does not enter test mode.
        self.test_mode = [(0.0, 0.0), (CLEAR_AT, 0.0), (CLEAR_AT + TESTER_EDGE, 1.0),
                          (CLEAR_AT + 2 * TESTER_EDGE, 1.0), (CLEAR_AT + 3 * TESTER_EDGE, 0.0),
                          (self.entry, 0.0), (self.entry + TESTER_EDGE, 1.0),
                          (self.exits.core, 1.0), (self.exits.core + TESTER_EDGE, 0.0),
                          (self.io_entry, 0.0), (self.io_entry + TESTER_EDGE, 1.0),
                          (self.exits.io, 1.0), (self.exits.io + TESTER_EDGE, 0.0)]
        self.test_sel = [(0.0, 0.0), (self.select, 0.0), (self.select + TESTER_EDGE, 1.0)]
        self.force = [(0.0, FORCE_HIGH), (self.force_low, FORCE_HIGH), (self.force_low + TESTER_EDGE, FORCE_LOW),
                      (self.force_high, FORCE_LOW), (self.force_high + TESTER_EDGE, FORCE_HIGH)]
        self.entries = [(moment + ENTRY_DELAY, moment + ENTRY_DELAY + ENTRY_CLOCKS * PERIOD)
                        for moment in (self.entry, self.io_entry)]
        self.clock = list(self.entries)

    def bursts(self, moments):
        """Run CLK from shortly before each of moments, and at each entry into test mode."""
        self.clock = [(moment - BURST_LEAD, moment - BURST_LEAD + BURST) for moment in moments] + self.entries


def levels(points):
    """PWL text of logic levels given as fractions of the core rail's start value."""
    return " ".join(f"{time:.9g} {{{level:g}*vcore}}" for time, level in points)


def clock_points(windows):
    """Unit PWL points of CLK, running only inside each (start, stop) window.

    CLK runs only where a release or an entry into test mode needs it, since every period costs some
    40 time steps of the whole monitor.
    """
    points = [(0.0, 0.0)]
    for start, stop in sorted(windows):
        for cycle in range(int(round((stop - start) / PERIOD))):
            rise = start + cycle * PERIOD
            fall = rise + PERIOD / 2
            points += [(rise, 0.0), (rise + CLOCK_EDGE, 1.0), (fall, 1.0), (fall + CLOCK_EDGE, 0.0)]
    return points


def buffer(name, source, out):
    middle = f"{name}_b"
    return [f"xb{name}1n {middle} {source} 0 0 sg13_lv_nmos w=0.74u l=0.13u",
            f"xb{name}1p {middle} {source} vcore vcore sg13_lv_pmos w=1.12u l=0.13u",
            f"xb{name}2n {out} {middle} 0 0 sg13_lv_nmos w=0.74u l=0.13u",
            f"xb{name}2p {out} {middle} vcore vcore sg13_lv_pmos w=1.12u l=0.13u"]


def gate_load(node):
    return [f"xl{node}n {node}_load {node} 0 0 sg13_lv_nmos w=0.74u l=0.13u",
            f"xl{node}p {node}_load {node} vcore vcore sg13_lv_pmos w=1.12u l=0.13u"]


def deck(image, timeline, attempt):
    """The monitor, ikat_ctrl in d_cosim, and the tester's CLK, TEST_MODE, TEST_SEL and FORCE."""
    option_line, longest = monitor.options(attempt)
    lines = [
        "* supplies through their source impedance",
        *monitor.supplies(timeline.rail, attempt, timeline.io),
        "* trim pins at the mid codes",
        *monitor.trim_pins(monitor.MID_CODE),
        *monitor.trim_pins(monitor.MID_CODE, monitor.IO_PINS),
        "* tester: CLK in bursts, TEST_MODE, TEST_SEL, and FORCE driven through 100 Ohm",
        f"vclk clk_src 0 pwl({levels(clock_points(timeline.clock))})",
        "rclk clk_src clk 50",
        f"vtm test_mode_src 0 pwl({levels(timeline.test_mode)})",
        "rtm test_mode_src test_mode 1k",
        f"vts test_sel_src 0 pwl({levels(timeline.test_sel)})",
        "rts test_sel_src test_sel 1k",
        f"vforce force_src 0 pwl({monitor.pwl(timeline.force)})",
        "rforce force_src force 100",
        "cforce force 0 50p",
        monitor.TOP,
        "* ikat_ctrl in Icarus, between bridges at half the core rail",
        ".model tobits adc_bridge(in_low=0.45 in_high=0.55)",
        ".model tovolts dac_bridge(out_low=0 out_high=1.2 t_rise=0.1n t_fall=0.1n)",
        f".model ctrl d_cosim simulation=\"ivlng\" sim_args=[\"{image}\"]",
        "abits [clk test_mode test_sel por_n cmp_raw cmp_io_raw] [dclk dtest dsel dpor dcmp dcmpio] tobits",
        "actrl [dclk dtest dsel dpor dcmp dcmpio] [drst dforce dcmpout] ctrl",
        "avolts [drst dforce dcmpout] [rst_a force_a cmp_out_a] tovolts",
        "* outputs buffered by sg13g2_inv_1-sized pairs on VCORE, so they carry the rail's level",
        *buffer("rst", "rst_a", "rst_n"),
        *buffer("fe", "force_a", "force_en"),
        *buffer("co", "cmp_out_a", "cmp_out"),
        "* loads: the input pins' wiring, one core gate on each raw input and on each output",
        "xcclk clk 0 cparasitic c=5f",
        "xctest test_mode 0 cparasitic c=5f",
        "xcsel test_sel 0 cparasitic c=5f",
        *monitor.loads(),
        *gate_load("rst_n"), *gate_load("cmp_out"),
        ".save v(vcore) v(vddio) v(por_n) v(cmp_raw) v(cmp_io_raw) v(clk) v(test_mode) v(rst_n) v(force_en) v(cmp_out)",
        ".save v(rst_a) v(force_a) v(cmp_out_a)",
        option_line,
        f".tran 1u {timeline.end:.9g} 0 {longest:.4g}",
    ]
    return "\n".join(lines)


def rising(time, signal):
    """Every moment that signal rises through zero."""
    before, after = signal[:-1], signal[1:]
    found = np.flatnonzero((before < 0) & (after >= 0))
    share = before[found] / (before[found] - after[found])
    return time[found] + share * (time[found + 1] - time[found])


def high_time(time, signal, rail, start, stop):
    """Seconds that a rail-supplied signal spends above half the rail between start and stop."""
    inside = (time >= start) & (time <= stop)
    steps, high = time[inside], (signal - 0.5 * rail)[inside] > 0
    return float(np.sum(np.diff(steps)[high[:-1]]))


def low_time(time, signal, rail, start, stop):
    """Seconds that a rail-supplied signal spends under half the rail between start and stop."""
    inside = (time >= start) & (time <= stop)
    steps, low = time[inside], (signal - 0.5 * rail)[inside] < 0
    return float(np.sum(np.diff(steps)[low[:-1]]))


def unknown(plot, start):
    """Seconds after start that any of ikat_ctrl's outputs sits at the bridge's unknown level, 0.6 V.

    Stays in that band shorter than 1 ns are the bridges' own 0.1 ns edges and are left out.
    """
    time = plot["time"]
    worst = 0.0
    for node in ("rst_a", "force_a", "cmp_out_a"):
        middle = (np.abs(plot[f"v({node})"] - UNKNOWN) < 0.1) & (time >= start)
        bounds = np.flatnonzero(np.diff(np.concatenate(([0], middle.astype(int), [0]))))
        stays = time[bounds[1::2] - 1] - time[bounds[0::2]]
        worst = max(worst, float(np.sum(stays[stays > 1e-9])))
    return worst


def releases(plot, timeline):
    """The moments por_n rises at power-up and after the brown-out.

    The core rail is up from the start and VDDIO ramps, so the power-up release is por_n's last rise
    ahead of the brown-out.
    """
    time, rail = plot["time"], plot["v(vcore)"]
    por = plot["v(por_n)"] - 0.5 * rail
    rises = rising(time, por)
    rises = rises[rises < timeline.brown_out]
    if rises.size == 0:
        raise measure.MeasureError("por_n did not rise at power-up")
    return rises[-1], measure.crossing(time, por, 0.0, "rise", timeline.recovery)


def stopped(plot, timeline):
    """Seconds that rst_n is high, with CLK stopped, from the start of the run to the entry into test mode."""
    return high_time(plot["time"], plot["v(rst_n)"], plot["v(vcore)"], 0.0, timeline.entry)


def cmp_out_returns(plot, timeline):
    """The moments CMP_OUT rises again after the core reading (FORCE low) and after the VDDIO sweep."""
    time, rail = plot["time"], plot["v(vcore)"]
    cmp_out = plot["v(cmp_out)"] - 0.5 * rail
    core_low = measure.crossing(time, cmp_out, 0.0, "fall", timeline.force_low)
    io_low = measure.crossing(time, cmp_out, 0.0, "fall", timeline.sweep)
    return Exits(measure.crossing(time, cmp_out, 0.0, "rise", core_low),
                 measure.crossing(time, cmp_out, 0.0, "rise", io_low))


def lag(plot, raw, start):
    """Seconds from a raw decision rising after start to por_n rising."""
    time, rail = plot["time"], plot["v(vcore)"]
    began = measure.crossing(time, plot[f"v({raw})"] - 0.5 * rail, 0.0, "rise", start)
    return measure.crossing(time, plot["v(por_n)"] - 0.5 * rail, 0.0, "rise", began) - began


def clocked(plot, timeline):
    """Figures of the run with CLK: reset delay, releases, and both exits from test mode."""
    time, rail = plot["time"], plot["v(vcore)"]
    reset, clock = plot["v(rst_n)"] - 0.5 * rail, plot["v(clk)"] - 0.5 * rail
    edges = rising(time, clock)
    power_up, recovered = releases(plot, timeline)

    def edges_to_release(por_rise):
        released = measure.crossing(time, reset, 0.0, "rise", por_rise)
        return int(np.count_nonzero((edges > por_rise) & (edges <= released)))

    began = measure.crossing(time, rail, timeline.target + 1e-4, "fall", timeline.brown_out)
    asserted = measure.crossing(time, reset, 0.0, "fall", timeline.brown_out)
    if asserted > timeline.recovery:
        raise measure.MeasureError("rst_n did not fall during the brown-out")

    # check that TEST_MODE fell about EXIT_LAG after CMP_OUT rose, in this run
    returns = cmp_out_returns(plot, timeline)
    test_mode = plot["v(test_mode)"] - 0.5 * rail
    leads = {}
    for name, returned, start in (("core", returns.core, timeline.force_high), ("VDDIO", returns.io, timeline.sweep)):
        leads[name] = measure.crossing(time, test_mode, 0.0, "fall", start) - returned
        if abs(leads[name] - EXIT_LAG) > EXIT_SLACK:
            raise measure.MeasureError(f"TEST_MODE fell {leads[name] * 1e6:.3f} us after CMP_OUT rose in "
                                       f"the {name} reading, not {EXIT_LAG * 1e6:g} us")

    cmp_out = plot["v(cmp_out)"] - 0.5 * rail
    swept = min(timeline.swept, timeline.exits.io)
    return {"delay_us": max(asserted - began, 0.0) * 1e6,
            "power_up_clocks": edges_to_release(power_up),
            "release_clocks": edges_to_release(recovered),
            "testmode_reset_us": low_time(time, plot["v(rst_n)"], rail, timeline.entry,
                                          timeline.exits.core + AFTER_EXIT) * 1e6,
            "testmode_lag_us": lag(plot, "cmp_raw", timeline.force_high) * 1e6,
            "exit_after_cmp_out_us": leads["core"] * 1e6,
            "cmp_out_low": int(measure.value_at(time, cmp_out, timeline.force_high) < 0),
            "cmp_out_high": int(measure.value_at(time, cmp_out, timeline.exits.core - TESTER_EDGE) > 0),
            "io_testmode_reset_us": low_time(time, plot["v(rst_n)"], rail, timeline.io_entry,
                                             timeline.exits.io + AFTER_EXIT) * 1e6,
            "io_sweep_reset_us": low_time(time, plot["v(rst_n)"], rail, timeline.sweep, swept) * 1e6,
            "io_testmode_lag_us": lag(plot, "cmp_io_raw", timeline.turn) * 1e6,
            "io_exit_after_cmp_out_us": leads["VDDIO"] * 1e6,
            "io_cmp_out_low": int(measure.value_at(time, cmp_out, timeline.turn) < 0),
            "io_cmp_out_high": int(measure.value_at(time, cmp_out, timeline.exits.io - TESTER_EDGE) > 0)}


def check_known(plot):
    held = unknown(plot, CLEAR_AT + 4 * TESTER_EDGE)
    if held > 0.0:
        raise measure.MeasureError(f"ikat_ctrl's outputs were unknown for {held * 1e6:.3f} us after the TEST_MODE pulse")


def measurement(setting):
    image = compile_logic(setting.folder)
    print("whole_logic: compiled ikat_ctrl for d_cosim", flush=True)

    trip = monitor.bracket(setting, monitor.MID_CODE).fall + trim.LAG
    timeline = Timeline(setting.vcore, setting.vdd, trip)
    print(f"whole_logic: code {monitor.MID_CODE} trips near {trip * 1e3:.1f} mV; "
          f"brown-out to {timeline.target * 1e3:.1f} mV", flush=True)

    # run with CLK stopped but for the entries, which times por_n and CMP_OUT for the next run
    plot = monitor.run(setting, lambda attempt: deck(image, timeline, attempt), "logic_stopped")
    check_known(plot)
    high = stopped(plot, timeline)
    power_up, recovered = releases(plot, timeline)
    returns = cmp_out_returns(plot, timeline)
    io_fell = measure.crossing(plot["time"], plot["v(cmp_io_raw)"] - 0.5 * plot["v(vcore)"], 0.0, "fall",
                               timeline.sweep)
    print(f"whole_logic: CLK stopped, rst_n high for {high * 1e6:.3f} us; por_n rises at "
          f"{power_up * 1e6:.2f} us and {recovered * 1e6:.2f} us; CMP_OUT rises at {returns.core * 1e6:.2f} us "
          f"(FORCE) and {returns.io * 1e6:.2f} us (VDDIO, which fell at "
          f"{measure.value_at(plot['time'], plot['v(vddio)'], io_fell):.3f} V)", flush=True)
    if recovered + BURST > timeline.entry:
        raise measure.MeasureError(f"por_n rises at {recovered * 1e6:.2f} us, too late for its release "
                                   f"before test mode at {timeline.entry * 1e6:.2f} us")

    # run with CLK about each release, and TEST_MODE lowered soon after CMP_OUT rises
    timeline = Timeline(setting.vcore, setting.vdd, trip, Exits(returns.core + EXIT_LAG, returns.io + EXIT_LAG))
    timeline.bursts((power_up, recovered))
    plot = monitor.run(setting, lambda attempt: deck(image, timeline, attempt), "logic_clocked")
    check_known(plot)
    figures = clocked(plot, timeline)
    print(f"whole_logic: brown-out asserts rst_n {figures['delay_us']:.3f} us after the rail is "
          f"{BELOW * 1e3:g} mV under its trip", flush=True)
    print(f"whole_logic: rst_n released {figures['power_up_clocks']} and {figures['release_clocks']} CLK edges "
          f"after por_n rises", flush=True)
    print(f"whole_logic: FORCE reading, CMP_OUT {'low' if figures['cmp_out_low'] else 'high'} with FORCE low and "
          f"{'high' if figures['cmp_out_high'] else 'low'} at the exit; por_n {figures['testmode_lag_us']:.3f} us "
          f"behind cmp_raw; TEST_MODE fell {figures['exit_after_cmp_out_us']:.3f} us after CMP_OUT rose; rst_n low for "
          f"{figures['testmode_reset_us']:.3f} us", flush=True)
    print(f"whole_logic: VDDIO reading, CMP_OUT {'low' if figures['io_cmp_out_low'] else 'high'} at the bottom and "
          f"{'high' if figures['io_cmp_out_high'] else 'low'} at the exit; por_n {figures['io_testmode_lag_us']:.3f} "
          f"us behind cmp_io_raw; TEST_MODE fell {figures['io_exit_after_cmp_out_us']:.3f} us after CMP_OUT rose; "
          f"rst_n low for {figures['io_sweep_reset_us']:.3f} us in the sweep and "
          f"{figures['io_testmode_reset_us']:.3f} us in all", flush=True)
    return {"trip_fall_mv": trip * 1e3, "stopped_high_us": high * 1e6, **figures}


if __name__ == "__main__":
    sys.exit(monitor.command("whole_logic", measurement))
