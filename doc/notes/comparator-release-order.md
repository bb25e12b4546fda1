# Power-up with VDDIO last released reset at the falling trip

## Symptom

With VCORE held at 1.090 V, above every corner's falling trip and below every rising trip, a 10 us VDDIO ramp ended with por_n high at tt, slow_cold and fast_hot. A rail that rose after VDDIO was released only at its rising trip, so the release point depended on the order of the rails.

## Cause

The hysteresis current was switched by good alone. While VDDIO came up the comparator settled into good before ready rose, so the hysteresis was off when ready released the output.

## Fix

The hysteresis switch gate is a NAND of good, ready and the reference-alive term, so the hysteresis stays on until all three are high and release always needs the rising trip. The disturb testbench measures both trips, then powers VDDIO down and up again in 10 us with the rail halfway between them (row rail_order), and prints the highest por_n while VDDIO ramps with the rail 20 mV below the falling trip.
