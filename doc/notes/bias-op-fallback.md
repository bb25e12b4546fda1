# Bias bench reads no current at 125 C

## Symptom

The first bias bench printed its output currents from an `op`. At tt and 125 C it gave ib_ea of -0.09 nA and a negative supply current, while the transient of the same run settled to 1.30 uA.

## Cause

The operating point did not converge at 125 C. ngspice then falls back to a transient operating point, which evaluates the VDDIO PWL source at time zero, so the whole block was solved at 0 V and the figures were printed without an error.

## Fix

The bench has no `op`. It takes ib_ea_ua, ib_cmp_ua, ib_lvl_ua and iddio_bias_ua from the transient at 390 us, after the 10 us ramp and the settle timer and before the triangle starts. The output-resistance figures come from a second copy of the block whose forced drain voltage is ramped from 1.5 to 2.8 V over 270 us in the same transient. If you add a DC analysis to this bench, check its supply voltage in the log before you trust it.
