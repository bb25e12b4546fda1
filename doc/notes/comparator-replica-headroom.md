# Comparator replica amplifier clipped below vref

## Symptom

The hysteresis current is vref over Rh, set by a small amplifier that drives an NMOS follower onto the top of Rh. In the first cut the top of Rh settled at 0.551 V at tt and 0.530 V at fast_hot instead of 0.600 V, so the hysteresis current was 8 to 12 % low and moved with the corner.

## Cause

The follower (w=20u l=1u) sits with its source at 0.6 V and its body at vss, so its gate needs about 1.23 V at tt. The amplifier's PMOS inputs had their wells on their own source, which then sat only about 0.65 V above vref, at 1.25 V. The output device had no drain headroom and the loop gain collapsed.

## Fix

The amplifier's input wells now go to vddio, which raises their common source to 1.83 V at tt and 1.79 V at fast_hot. The top of Rh now settles at 0.599 V at tt, slow_cold and fast_hot. A 20 nA current step into the top of Rh settles with 2 to 3 % overshoot at all three corners, with 100 fF of cmim on the amplifier output as the dominant pole.
