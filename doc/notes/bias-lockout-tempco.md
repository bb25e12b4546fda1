# Lockout threshold above 2.85 V when hot

## Symptom

With the first sizing of the sense resistor, the rising lockout threshold was 2.714 V at tt, 2.868 V at fast_hot and 2.883 V at tt and 125 C. The hysteresis reached 320 mV at 125 C. Both are outside the ranges of 2.45 to 2.85 V and 100 to 300 mV.

## Cause

The threshold is two Vbe plus the multiplier current times the sense resistor. That current is PTAT and the resistor ratio to Rb cancels the sheet resistance, so the second term is a PTAT voltage. At 1.44 V it outweighed the two Vbe, and the threshold rose by about 1.8 mV/K. The process corners moved it by less than 20 mV, so temperature was the whole spread. The hysteresis is the PTAT term times the fraction of the resistor that the switch shorts, so it grew by the same factor.

## Fix

The sense resistor was set to 2.79 MOhm (rppd, 0.5 um wide, two serpentines of 6 and 48 segments of 100 um). The shorted top part is 0.31 MOhm. The rising threshold now spans 2.53 to 2.80 V and the hysteresis 186 to 251 mV over the seven runs of the bias bench. The threshold still rises with temperature by about 1.5 mV/K. A zero slope needs the PTAT term near 1.2 V, which would put the threshold near 2.45 V at tt. A Vbe multiplier could add the missing 0.2 V without slope, at the cost of another resistor branch. The multiplier branch was halved to 0.25 uA in the same pass to save current, with a 1:4 output mirror.
