# A dead reference would have read every rail as good

## Symptom

ready combined the VDDIO lockout, the bias detector and the settle timer. A copy whose reference start-up aids were both disabled rested at vbg = 0.2 V at tt and 0 V at slow_cold, with ready high, so vref near zero would have let every rail read good.

## Cause

Nothing in ready looked at the reference.

## Fix

The comparator compares its hysteresis current, which is vref over Rh, with an eighth of its bias diode's current. refok rises once vref passes about 0.2 V and joins good and ready at the output gate and at the hysteresis switch. `make deadref` applies the deliberate test bug in tests/cases/deadref.patch to a copy and powers it up at each corner. por_n stays low where the patched reference rests dead (tt and slow_cold). At fast_hot the patched reference starts by itself, so that corner shows nothing.
