# ready fell late when VDDIO dropped fast

## Symptom

When VDDIO fell from 3.6 V at 330 mV/us, ready stayed high for 3.7 us at typical, 4.5 us at slow_cold and 2.9 us at fast_hot after VDDIO passed the lockout's falling threshold, by which time VDDIO was near 1.5 V. During that time vref had already dropped, so the comparator could read a low rail as good.

## Cause

Four things added up:

- The lockout reference (xmzs) took its gate from vbn, and the multiplier current drops while VDDIO falls (see the note on the bias multiplier under supply transients), so the reference fell with the sense current.
- xmzs had no cascode. Its drain zn follows VDDIO while the rail is good, and its overlap capacitance pulled its own gate down as well.
- The sense current was mirrored 1:4 to the comparison node, so the current that discharges zn grew by only 34 nA per microsecond past the threshold.
- zn had to fall from VDDIO to the threshold of a symmetric inverter, more than 1 V at 2.4 V.

## Fix

- The npn mirror is 8:8, so the full sense current reaches zn, and xmzs sinks twice the branch current through an NMOS cascode on vcas. xmzs is 41 um wide, which puts the rising threshold back at 2.63 V at typical.
- xmzs takes its gate from vbnf, a copy of vbn behind 2.4 MOhm of rppd and 1.9 pF of cmim (about 5 us). An NMOS switch on z shorts the resistor while VDDIO is below the lockout, so the filter neither loads vbn during start-up nor holds a stale value after a dip.
- zn drives a PMOS (2u/4u) against a 25 nA sink from vbn instead of an inverter, so z rises once zn is about 0.8 V below VDDIO and no crowbar current flows.

The block takes 2.77 uA at typical, 1.95 uA at slow_cold and 3.97 uA at fast_hot, where the multiplier current is 1.45 times typical. The bias testbench now ends with a fall to 1.5 V at 330 mV/us and reports ready_fall_delay_us from the crossing of the slow falling threshold to ready at 1.0 V.

| Bias testbench | tt | slow_cold | fast_hot |
|---|---|---|---|
| ready_fall_delay_us | 0.88 | 0.95 | 0.76 |
| uvlo_rise_v | 2.633 | 2.515 | 2.801 |
| uvlo_hyst_mv | 206 | 167 | 254 |
| timer_us | 106.6 | 157.4 | 72.5 |
| settle_us | 13.5 | 15.7 | 11.3 |
| iddio_bias_ua | 2.77 | 1.95 | 3.97 |

At tt with -40 C and 125 C, slow_cold with 125 C and fast_hot with -40 C, the delay is 0.78 to 0.93 us, the rising threshold 2.516 to 2.823 V and the hysteresis 174 to 252 mV. The timer at fast_hot is still more than three times the reference's worst settling of 23.6 us.
