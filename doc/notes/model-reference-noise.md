# Reference noise that loses the amplifier

## Symptom

The model's noise estimate at tt rose from 0.23 to 0.82 mV (3 sigma at the core rail) when only the start of the reference's noise run changed, from `optran 1 1 1 2u 300u 10u` to the same start-up without gmin stepping. The operating point of the two runs was the same: vbg within 1 nV, and 246.2 nA with a gm of 4.417 uS in each device of the amplifier's input pair.

## Cause

In the quieter run ngspice gave the amplifier's input pair no noise at all. Each half of xm1 and xm2 in the extracted ikat_ea added 2e-13 V/√Hz at vref at 100 Hz, thermal and flicker together, against 4.5e-7 V/√Hz in the other run. A biased transistor cannot be silent, so the quieter run is wrong. Whether a run keeps the pair's noise depends on how its operating point was reached, not on the point:

| Corner | optran 1 0 1 | optran 0 0 0 | optran 1 1 1 |
|---|---|---|---|
| tt | kept (167 µV) | kept (167 µV) | lost (28 µV) |
| slow_cold | lost (23 µV) | kept (141 µV) | lost (23 µV) |
| fast_hot | kept (203 µV) | no noise result | kept (203 µV) |

The figures are the vref noise from 1 Hz to 1 GHz. With the schematic ikat_bgcore in place of the extracted one, tt lost the pair's noise under both `optran 1 1 1` and `optran 1 0 0`. The model's earlier estimates, 0.2 mV at tt and slow_cold, were made with the pair silent. The cause inside ngspice 45 and the PSP model compiled through OSDI was not found.

## Fix

The reference noise run now keeps each device's part of the output noise (the summary argument of the noise command) and tries `optran 1 0 1`, `optran 0 0 0` and `optran 1 1 1` in turn. It takes the first run in which the amplifier's devices make at least 1 % of the vref noise power, and fails if none does. In a kept run the amplifier's parts add up to 1.3 to 1.4 times the total, since the two sides of the pair partly cancel at vref. Each attempt and the amplifier's share are printed.

Runs that showed it: the model bench at tt, slow_cold and fast_hot (`signoff sim signoff/ikat.toml model --corner CORNER --samples 0`), and the bench's reference noise deck run alone under each start. With the fix, the estimate is 0.81 mV at tt and 1.02 mV at fast_hot (3 sigma at the core rail), and 2.1 and 2.8 mV at VDDIO. The comparator's own noise runs start from a nodeset and are not checked in this way.
