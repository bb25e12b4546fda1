"""Power-up in both rail orders, VDDIO ramped in 10 us and in 20 ms"""

import sys

import numpy as np

from . import measure, monitor

FAST_RAMP, SLOW_RAMP = 10e-6, 20e-3   # s, VDDIO ramps
CORE_RAMP = 100e-6     # s, VCORE ramps
READY_HOLD = 300e-6    # s, with both rails up, past the lockout's timer
OFF_HOLD = 50e-6       # s, with VDDIO at zero between cases
LONGEST = 20e-6        # s, largest step; VDDIO moves 3.3 mV in it on the slow ramp


class Cases(monitor.Timeline):
    """Both rails from zero, case after case."""

    def __init__(self):
        super().__init__(0.0, 0.0)
        self.rail, self.io = [(0.0, 0.0)], [(0.0, 0.0)]
        self.cases = []

    def core(self, volts):
        self.rail.append((self.now + CORE_RAMP, volts))
        self.io.append((self.now, self.io[-1][1]))

    def case(self, name, vdd, vcore, ramp, core_first):
        start = self.now
        if core_first:
            self.core(vcore)
            self.io_in(vdd, ramp)
        else:
            self.io_in(vdd, ramp)
            self.wait(READY_HOLD)
            self.core(vcore)
        self.wait(READY_HOLD)
        top = self.now
        if core_first:
            self.io_in(0.0, ramp)
            self.core(0.0)
        else:
            self.core(0.0)
            self.io_in(0.0, ramp)
        self.wait(OFF_HOLD)
        self.cases.append((name, start, top, self.now, core_first))


def measurement(setting):
    line = Cases()
    for ramp, label in ((FAST_RAMP, "fast"), (SLOW_RAMP, "slow")):
        for core_first in (True, False):
            line.case(f"{'core' if core_first else 'io'}_first_{label}", setting.vdd, setting.vcore, ramp, core_first)
    print(f"sequence: {len(line.cases)} power-ups over {line.now * 1e3:.1f} ms", flush=True)
    deck = monitor.attempts(monitor.MID_CODE, line.rail, line.now, supply=line.io, longest=LONGEST)
    plot = monitor.run(setting, deck, "orders")
    time, rail, io, por = plot["time"], plot["v(vcore)"], plot["v(vddio)"], plot["v(por_n)"]

    # one release and one assertion each; por_n counts high above half of a live core rail
    live = np.maximum(rail, 0.5)
    figures, extra, gaps = {}, 0, []
    for name, start, top, end, core_first in line.cases:
        falls, rises = monitor.edges(time, live, por, start, end)
        extra += abs(falls - 1) + abs(rises - 1)
        figures[f"{name}_edges"] = falls + rises
        if core_first:
            released = measure.value_at(time, io, measure.crossing(time, por - 0.5 * live, 0.0, "rise", start))
            asserted = measure.value_at(time, io, measure.crossing(time, por - 0.5 * live, 0.0, "fall", top))
            figures[f"{name}_release_v"], figures[f"{name}_assert_v"] = released, asserted
            gaps.append((released - asserted) * 1e3)
            print(f"sequence: {name}, por_n released at VDDIO {released:.4f} V and asserted at {asserted:.4f} V", flush=True)
        print(f"sequence: {name}, {rises} rising and {falls} falling edges of por_n", flush=True)
    figures["extra_edges"] = extra
    figures["release_above_assert_mv"] = min(gaps)
    return figures


if __name__ == "__main__":
    sys.exit(monitor.command("sequence", measurement))
