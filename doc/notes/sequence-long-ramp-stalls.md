# Long VDDIO ramps stalled with a large step

## Symptom

The sequencing testbench first ran its 10 us and 20 ms VDDIO ramps in one transient of 83 ms with a largest step of 20 us, since 2 us would have cost about 40,000 steps. Every attempt stalled ("timestep too small"), at 205 us during the settle timer after the first 10 us ramp, and again, with a 50 us largest step, at 5.6 ms while a 20 ms ramp passed 0.73 V. A whole-monitor run at tt with a 5 us or 10 us largest step in place of 2 us stalled at the ready event of its power-up (116 us) in the same way.

## Cause

As in the note "Whole-monitor runs stalled at events": a long step across a regenerative edge (the lockout, the settle timer, the bias's start-up) fails Newton, and no shorter step recovers from the failed iterate. The 2 us largest step of every other run keeps those steps short.

## Fix

ikat/monitor.py can add a PWL source on its own node with a point every 2 us inside given time zones (monitor.pace). ngspice stops at every such point, so the step stays short where the monitor decides, and the largest step of the run is 50 us elsewhere. The sequencing testbench sets a zone from the moment VDDIO passes 2.2 V to 300 us after it passes 3.0 V on each ramp, and around each VCORE ramp. A 20 ms ramp keeps its slope of 165 V/s from 2.2 V to the rail; below 2.2 V, where the lockout holds ready low, it moves as the 10 us ramp does, because the whole ramp at 2 us steps would cost more than the rest of the testbench. A whole-monitor run at tt with a 5 us and a 10 us largest step and 2 us points through the first 300 us passed, but took 130 and 136 s against 126 s with 2 us throughout, so the other testbenches keep 2 us.
