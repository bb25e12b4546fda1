# Lockout reference filter slowed the bias start-up

## Symptom

The first version of the filter on the lockout reference gate (2.4 MOhm of rppd to 1.9 pF of cmim, no bypass) brought ready within about 1 us of the threshold, but the bias settling time in the bias testbench rose from 13.0 us to 39.4 us at typical and to 49.7 us at slow_cold.

## Cause

The filter capacitor is charged from vbn through the resistor. About 1 pC had to come out of the multiplier's diode over some 15 us, which at a branch current of 0.25 uA held vbn and every output current low.

## Fix

An NMOS switch (0.5u/1u) with its gate on z shorts the resistor while VDDIO is below the lockout. During start-up the capacitor then charges together with the other gate capacitance on vbn, and the bias settles in 13.5 us at typical and 15.7 us at slow_cold. The switch also clears a stale reference after a dip. A smaller capacitor alone (0.5 pF) settled in 18.6 us but left ready 1.2 us late.
