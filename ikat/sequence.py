"""Power-up in both rail orders, VDDIO ramped in 10 us and in 20 ms"""

import sys

import numpy as np

from . import measure, monitor

FAST_RAMP, SLOW_RAMP = 10e-6, 20e-3   # s, VDDIO ramps
CORE_RAMP = 100e-6     # s, VCORE ramps
READY_HOLD = 300e-6    # s, with both rails up, past the lockout's timer
OFF_HOLD = 50e-6       # s, with VDDIO at zero between cases
LONGEST = 50e-6        # s, largest step outside the zones below
# V of VDDIO where the lockout, its timer and VDDIO's comparator decide. A 20 ms ramp keeps its slope
# (165 V/s at 3.3 V) from here to the rail; below, where the lockout holds ready low, VDDIO moves as
# in the 10 us ramp, since the whole ramp at the short steps that the bias's start-up needs would cost
# several runs.
ZONE = (2.2, 3.0)
ZONE_STEP = 2e-6       # s, largest step inside them, as in every whole-monitor run


class Cases(monitor.Timeline):
    """Both rails from zero, step after step, with the zones that need short steps."""

    def __init__(self):
        super().__init__(0.0, 0.0)
        self.rail, self.io = [(0.0, 0.0)], [(0.0, 0.0)]
        self.windows, self.zones = {}, []

    def core(self, volts):
        start = self.now
        self.rail.append((start + CORE_RAMP, volts))
        self.io.append((self.now, self.io[-1][1]))
        self.zones.append((start, self.now + READY_HOLD, ZONE_STEP))

    def supply(self, volts, ramp):
        """VDDIO to volts at the slope of a ramp over the whole rail; a slow ramp keeps that slope only over
        the zone and up to the rail, and moves below the zone as a fast ramp does."""
        level = self.io[-1][1]
        slope = max(level, volts) / ramp
        if ramp > FAST_RAMP:
            fast = max(level, volts) / FAST_RAMP
            if level < ZONE[0] < volts:
                self.io_in(ZONE[0], (ZONE[0] - level) / fast)
            elif volts < ZONE[0] < level:
                self._slow(ZONE[0], slope)
                self.io_in(volts, (ZONE[0] - volts) / fast)
                return
        self._slow(volts, slope)

    def _slow(self, volts, slope):
        start, level = self.now, self.io[-1][1]
        self.io_in(volts, abs(volts - level) / slope)
        inside = [start + abs(edge - level) / slope for edge in ZONE if min(level, volts) <= edge <= max(level, volts)]
        self.zones.append((min(inside, default=start), max(inside, default=self.now) + READY_HOLD, ZONE_STEP))

    def step(self, name, move, hold):
        start = self.now
        move()
        self.wait(hold)
        self.windows[name] = (start, self.now)


def schedule(vdd, vcore):
    """Both orders at each ramp: VDDIO up first, VCORE up, VDDIO down and up again under a live VCORE."""
    line = Cases()
    for ramp, label in ((FAST_RAMP, "fast"), (SLOW_RAMP, "slow")):
        line.step(f"io_first_{label}", lambda: line.supply(vdd, ramp), READY_HOLD)
        line.step(f"core_last_{label}", lambda: line.core(vcore), READY_HOLD)
        line.step(f"down_{label}", lambda: line.supply(0.0, ramp), OFF_HOLD)
        line.step(f"core_first_{label}", lambda: line.supply(vdd, ramp), READY_HOLD)
        line.core(0.0)
        line.supply(0.0, FAST_RAMP)
        line.wait(OFF_HOLD)
    return line


# edges of por_n expected in each window, as (falls, rises)
EXPECTED = {"io_first": (0, 0), "core_last": (0, 1), "down": (1, 0), "core_first": (0, 1)}


def measurement(setting):
    line = schedule(setting.vdd, setting.vcore)
    print(f"sequence: {len(line.windows)} steps over {line.now * 1e3:.1f} ms", flush=True)
    deck = monitor.attempts(monitor.MID_CODE, line.rail, line.now, supply=line.io, longest=LONGEST, zones=line.zones)
    plot = monitor.run(setting, deck, "orders")
    time, rail, io, por = plot["time"], plot["v(vcore)"], plot["v(vddio)"], plot["v(por_n)"]

    # por_n counts high above half of a live core rail
    live = np.maximum(rail, 0.5)
    figures, extra, gaps = {}, 0, []
    for name, (start, end) in line.windows.items():
        falls, rises = monitor.edges(time, live, por, start, end)
        want = EXPECTED[name.rsplit("_", 1)[0]]
        extra += abs(falls - want[0]) + abs(rises - want[1])
        figures[f"{name}_edges"] = falls + rises
        print(f"sequence: {name}, {rises} rising and {falls} falling edges of por_n", flush=True)
    for label in ("fast", "slow"):
        asserted = measure.value_at(time, io, measure.crossing(time, por - 0.5 * live, 0.0, "fall",
                                                               line.windows[f"down_{label}"][0]))
        released = measure.value_at(time, io, measure.crossing(time, por - 0.5 * live, 0.0, "rise",
                                                               line.windows[f"core_first_{label}"][0]))
        figures[f"assert_{label}_v"], figures[f"release_{label}_v"] = asserted, released
        gaps.append((released - asserted) * 1e3)
        print(f"sequence: VDDIO ramped in {FAST_RAMP if label == 'fast' else SLOW_RAMP:g} s, por_n asserted at "
              f"{asserted:.4f} V on the way down and released at {released:.4f} V on the way up", flush=True)
    figures["extra_edges"] = extra
    figures["release_above_assert_mv"] = min(gaps)
    return figures


if __name__ == "__main__":
    sys.exit(monitor.command("sequence", measurement))
