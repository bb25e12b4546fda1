# Comparator chatter at the rising decision

## Symptom

With the sink switch driven from a plain inverter, cmp_hv toggled 40 times in 0.27 us at the rising decision of the tt run, while inp sat 13.08 mV above inn. The testbench counts cmp_hv edges (`cmp_edges`), which must be 4 for one run.

## Cause

When the rail turns good the switch opens, and its channel charge and gate overlap pull out1 down (by 47 mV at fast_hot and -40 C even with the slowed gate below). Under a slow ramp the pair has almost no overdrive at that moment, so out2 and the inverter after it are still near their thresholds and the decision flips back. The hysteresis current then returns and the cycle repeats until the ramp has moved far enough.

## Fix

Two changes were needed, because the first alone still left one glitch at fast_hot with -40 C:

- The switch gate is driven by a weak inverter (w=0.5u l=20u) loaded with 54 fF of cmim, so the channel charge leaves over tens of ns as a small current.
- out2 is read by a Schmitt trigger, so a kick of some tens of mV on out2 cannot turn a crossing back.

The Schmitt trigger raised the trip point on out2 and the delay at tt grew from 0.39 us to 0.43 us. The second-stage NMOS was then shortened from w=1u l=20u to w=0.5u l=10u at the same W/L, which cut its Miller capacitance on out1 and brought the delay to 0.27 us at tt and 0.31 us at slow_cold with 0.7 uA bias. Every run now gives 4 edges.

The Schmitt trigger was later replaced by a minimum inverter with 150 fF on out2, because its regenerative edge stalled the simulator (note "The Schmitt trigger after the second stage stalled the simulator").
