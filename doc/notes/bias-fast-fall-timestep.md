# Bias testbench stalled on the fast VDDIO fall

## Symptom

Once the bias testbench ended with a fall of VDDIO at 330 mV/us, the fast_hot run stopped with "Timestep too small" on the sense npn xq1 about 3.5 us into the fall. tt and slow_cold finished.

## Cause

The lockout trips during the fall and its hysteresis switch changes the sense current within a few nanoseconds. The stall came from the step control at that event, as in the earlier lockout stalls, and the waveforms up to the stop were clean.

## Fix

The largest step of the bias testbench is 0.4 us instead of 0.5 us. With 0.4 us, 0.25 us and 0.2 us the fast_hot run finishes and reports the same delay within 10 ns.
