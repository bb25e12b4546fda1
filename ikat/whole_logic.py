"""Whole monitor with ikat_ctrl acting: brown-out, release and the exit from test mode"""

import shutil
import subprocess
import sys

import numpy as np

from . import measure, monitor, simulate, trim

SOURCES = (simulate.ROOT / "rtl" / "ikat_ctrl.sv", simulate.ROOT / "benches" / "ikat_ctrl_cosim.sv")

PERIOD = 20e-9          # s, CLK
CLOCK_EDGE = 1e-9
BURST_LEAD = 0.2e-6     # s, CLK starts this long before por_n rises
BURST = 1.8e-6          # s, each burst of CLK: 90 periods, for a release after 66 edges
STRETCH_EDGES = 66      # 2 synchronising and 64 stretch
BELOW = 0.050           # V, brown-out depth under the falling trip
EDGE = 1e-6             # s, rail edges of the brown-out
LOW_HOLD = 10e-6
RECOVERED_HOLD = 16e-6  # s, por_n releases 6 to 10 us after the decision, then 66 clocks
TESTER_EDGE = 100e-9    # s, TEST_MODE and FORCE edges
FORCE_LOW = 0.55        # V on FORCE, under the 0.600 V threshold
FORCE_HIGH = 0.65       # V on FORCE, past the threshold and its hysteresis
FORCE_HOLD = 10e-6      # s, each FORCE level, long enough for CMP_OUT to follow
RAIL_UP = 0.9           # V, core rail above which the logic's outputs are judged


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


class Timeline:
    """Rail, TEST_MODE, FORCE and CLK of one run, and the moments that the measurement needs."""

    def __init__(self, start, trip):
        self.rail = monitor.powered(start)
        self.target = trip - BELOW

        # brown-out and recovery
        self.brown_out = self.rail[-1][0]
        monitor.ramp(self.rail, self.target, (start - self.target) / EDGE)
        monitor.hold(self.rail, LOW_HOLD)
        self.recovery = self.rail[-1][0]
        monitor.ramp(self.rail, start, (start - self.target) / EDGE)
        monitor.hold(self.rail, RECOVERED_HOLD)

        # test mode: FORCE under the threshold, then raised until CMP_OUT is high, then TEST_MODE falls
        self.entry = self.rail[-1][0]
        self.force_low = self.entry + 5e-6
        self.force_high = self.force_low + FORCE_HOLD
        self.exit = self.force_high + FORCE_HOLD
        self.end = self.exit + 10e-6
        monitor.hold(self.rail, self.end - self.entry)
        self.test_mode = [(0.0, 0.0), (self.entry, 0.0), (self.entry + TESTER_EDGE, 1.0),
                          (self.exit, 1.0), (self.exit + TESTER_EDGE, 0.0)]
        self.force = [(0.0, FORCE_HIGH), (self.force_low, FORCE_HIGH), (self.force_low + TESTER_EDGE, FORCE_LOW),
                      (self.force_high, FORCE_LOW), (self.force_high + TESTER_EDGE, FORCE_HIGH)]
        self.clock = []

    def bursts(self, moments):
        """Run CLK from shortly before each of moments."""
        self.clock = [(moment - BURST_LEAD, moment - BURST_LEAD + BURST) for moment in moments]


def levels(points):
    """PWL text of logic levels given as fractions of the core rail's start value."""
    return " ".join(f"{time:.9g} {{{level:g}*vcore}}" for time, level in points)


def clock_points(windows):
    """Unit PWL points of CLK, running only inside each (start, stop) window.

    CLK runs only where a release needs it, since every period costs some 40 time steps of the
    whole monitor.
    """
    points = [(0.0, 0.0)]
    for start, stop in windows:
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
    """The monitor, ikat_ctrl in d_cosim, and the tester's CLK, TEST_MODE and FORCE."""
    option_line, longest = monitor.options(attempt)
    lines = [
        "* supplies through their source impedance",
        *monitor.supplies(timeline.rail, attempt),
        "* trim pins at the mid code",
        *monitor.trim_pins(monitor.MID_CODE),
        "* tester: CLK in bursts, TEST_MODE, and FORCE driven through 100 Ohm from above the threshold",
        f"vclk clk_src 0 pwl({levels(clock_points(timeline.clock))})",
        "rclk clk_src clk 50",
        f"vtm test_mode_src 0 pwl({levels(timeline.test_mode)})",
        "rtm test_mode_src test_mode 1k",
        f"vforce force_src 0 pwl({monitor.pwl(timeline.force)})",
        "rforce force_src force 100",
        "cforce force 0 50p",
        "xtop vddio vcore 0 t4 t3 t2 t1 t0 force force_en por_n cmp_raw ikat_top",
        "* ikat_ctrl in Icarus, between bridges at half the core rail",
        ".model tobits adc_bridge(in_low=0.45 in_high=0.55)",
        ".model tovolts dac_bridge(out_low=0 out_high=1.2 t_rise=0.1n t_fall=0.1n)",
        f".model ctrl d_cosim simulation=\"ivlng\" sim_args=[\"{image}\"]",
        "abits [clk test_mode por_n cmp_raw] [dclk dtest dpor dcmp] tobits",
        "actrl [dclk dtest dpor dcmp] [drst dforce dcmpout] ctrl",
        "avolts [drst dforce dcmpout] [rst_a force_a cmp_out_a] tovolts",
        "* outputs buffered by sg13g2_inv_1-sized pairs on VCORE, so they carry the rail's level",
        *buffer("rst", "rst_a", "rst_n"),
        *buffer("fe", "force_a", "force_en"),
        *buffer("co", "cmp_out_a", "cmp_out"),
        "* loads: the input pins' wiring, and one core gate on each output",
        "xcclk clk 0 cparasitic c=5f",
        "xctest test_mode 0 cparasitic c=5f",
        *gate_load("rst_n"), *gate_load("cmp_out"),
        ".save v(vcore) v(por_n) v(cmp_raw) v(clk) v(test_mode) v(rst_n) v(force_en) v(cmp_out)",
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


def releases(plot, timeline):
    """The moments por_n rises at power-up and after the brown-out."""
    time, rail = plot["time"], plot["v(vcore)"]
    por = plot["v(por_n)"] - 0.5 * rail
    up = measure.crossing(time, rail, RAIL_UP, "rise")
    return (measure.crossing(time, por, 0.0, "rise", up),
            measure.crossing(time, por, 0.0, "rise", timeline.recovery))


def stopped(plot, timeline):
    """Seconds that rst_n is high, with CLK stopped, while the rail is up and before test mode."""
    time, rail = plot["time"], plot["v(vcore)"]
    up = measure.crossing(time, rail, RAIL_UP, "rise")
    return high_time(time, plot["v(rst_n)"], rail, up, timeline.entry)


def clocked(plot, timeline):
    """Figures of the run with CLK: reset delay, releases, and the exit from test mode."""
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
    cmp_out = plot["v(cmp_out)"] - 0.5 * rail
    return {"delay_us": max(asserted - began, 0.0) * 1e6,
            "power_up_clocks": edges_to_release(power_up),
            "release_clocks": edges_to_release(recovered),
            "testmode_reset_us": low_time(time, plot["v(rst_n)"], rail, timeline.entry, timeline.end) * 1e6,
            "cmp_out_low": int(measure.value_at(time, cmp_out, timeline.force_high) < 0),
            "cmp_out_high": int(measure.value_at(time, cmp_out, timeline.exit) > 0)}


def measurement(setting):
    image = compile_logic(setting.folder)
    print("whole_logic: compiled ikat_ctrl for d_cosim", flush=True)

    fall, _ = monitor.bracket(setting, monitor.MID_CODE)
    trip = fall + trim.LAG
    timeline = Timeline(setting.vcore, trip)
    print(f"whole_logic: code {monitor.MID_CODE} trips near {trip * 1e3:.1f} mV; "
          f"brown-out to {timeline.target * 1e3:.1f} mV", flush=True)

    # run with CLK stopped, which also times por_n for the bursts of the next run
    plot = monitor.run(setting, lambda attempt: deck(image, timeline, attempt), "logic_stopped")
    high = stopped(plot, timeline)
    power_up, recovered = releases(plot, timeline)
    print(f"whole_logic: CLK stopped, rst_n high for {high * 1e6:.3f} us; por_n rises at "
          f"{power_up * 1e6:.2f} us and {recovered * 1e6:.2f} us", flush=True)
    if recovered + BURST > timeline.entry:
        raise measure.MeasureError(f"por_n rises at {recovered * 1e6:.2f} us, too late for its release "
                                   f"before test mode at {timeline.entry * 1e6:.2f} us")

    # run with CLK about each release
    timeline.bursts((power_up, recovered))
    plot = monitor.run(setting, lambda attempt: deck(image, timeline, attempt), "logic_clocked")
    figures = clocked(plot, timeline)
    print(f"whole_logic: brown-out asserts rst_n {figures['delay_us']:.3f} us after the rail is "
          f"{BELOW * 1e3:g} mV under its trip", flush=True)
    print(f"whole_logic: rst_n released {figures['power_up_clocks']} and {figures['release_clocks']} CLK edges "
          f"after por_n rises", flush=True)
    print(f"whole_logic: test mode, CMP_OUT {'low' if figures['cmp_out_low'] else 'high'} with FORCE low and "
          f"{'high' if figures['cmp_out_high'] else 'low'} with FORCE raised; rst_n low for "
          f"{figures['testmode_reset_us']:.3f} us", flush=True)
    return {"trip_fall_mv": trip * 1e3, "stopped_high_us": high * 1e6, **figures}


if __name__ == "__main__":
    sys.exit(monitor.command("whole_logic", measurement))
