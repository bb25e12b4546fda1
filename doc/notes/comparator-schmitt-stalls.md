# The Schmitt trigger after the second stage stalled the simulator

## Symptom

About one whole-monitor run in four stopped with "timestep too small" at a comparator decision, and the repeats that passed took up to 28 minutes a run at -40 C. With the repeats the CI run took 48 minutes, and the 30-sample trim run could not finish: in four of its first five samples at fast_hot one run, the trim search or the hold at -40 C, stalled on all eight attempts.

## Cause

In every stalled run that was inspected, the stall came as out2 crossed the Schmitt trigger's threshold and good began to flip. The trigger's feedback (xmnfb, xmpfb) makes that edge regenerative: past the fold there is no nearby solution, Newton fails on the long step that the slow ramp allows, and no shorter step recovered (note "Whole-monitor runs stalled at events"). With the two feedback devices left out of the netlist, all nine stalled runs that were tried finished at the cost of a normal run.

The Schmitt trigger had been added against chatter: the hysteresis switch's kick, and later the trigger's own kick through its input gates, turned a slow crossing back. Left as a plain inverter of the same devices, the comparator testbench counted 6 edges where 4 are right at -40 C at every corner and at slow_cold 27 C: when good rose, the inverter's gate-drain overlap lifted out2 by 37 mV back over its threshold, and good fell again 0.2 us later.

## Fix

out2 is read by a minimum inverter (0.5/0.5 um both), whose overlap is a third of the former stack's, and out2 carries 150 fF instead of 40 fF. The kick on out2 is then below 0.1 mV, and the comparator testbench counts 4 edges at tt, slow_cold and fast_hot at -40, 27 and 125 C. The hysteresis switch still opens over about 6 us, so its own kick stays a few nA. out2 slews more slowly into the larger capacitor, and the comparator's delay in its testbench grew from 0.34 to 0.40 us to 0.56 to 0.61 us.
