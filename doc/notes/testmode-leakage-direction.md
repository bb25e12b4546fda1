# Test-mode step mixed the tester's leakage directions

## Symptom

The trip step per code read in test mode (testmode_step) fed 1 nA into FORCE at code 16 and drew 1 nA out of it at code 20. The two readings then differ by the pin's leakage as well as by four codes, which adds about 0.3 mV to each code's step.

## Cause

With FORCE undriven in test mode, the tester's pin loads the divider tap, and its leakage flows through the tap's Thevenin resistance (300 kOhm at tt, about 450 kOhm at slow_cold). Current into FORCE raises vsense, so the comparator falls at a lower rail, and current out of FORCE does the opposite.

## Fix

The testmode testbench reads both codes with 1 nA into FORCE, so test_step_mv carries no leakage. In the same run it holds the rail at its start value at code 20 and reverses the current. The drop in vsense, divided by the tap's ratio between the held rail and the trip, gives the trip's shift with the current reversed, and the mixed case is printed as test_step_opposite_mv.

| Corner | test_step_mv | test_step_opposite_mv | Trip shift per nA into FORCE |
|---|---|---|---|
| tt | 6.497 | 6.784 | -0.573 mV |
| slow_cold | 6.468 | 6.873 | -0.810 mV |
| fast_hot | 6.540 | 6.724 | -0.367 mV |

These come from `signoff sim signoff/ikat.toml testmode --corner CORNER --samples 0 -j 1` on top of commit a65e10a.

## Leakage that a trim reading assumes

A trim reading sweeps VCORE with FORCE undriven and reads CMP_OUT, so the tester's pin leakage moves the reading by up to 0.81 mV per nA at slow_cold. testmode_trip holds the reading within 1 mV of the normal-mode trip with 1 nA into FORCE and 50 pF on it, and the reading was 0.78 mV low at slow_cold. A reading therefore assumes that the pin leaks no more than 1 nA, in either direction, and that the rail moves at 2.5 V/s or slower while the pin is connected.
