# Trim pins ran away after their last change

## Symptom

The trim search at tt and 27 C, with both channels' codes stepped in one powered run, found code 15 tripping at 1073.3 mV and then no trip at all for codes 16 and 17 down to 1070.8 mV. The rerun with the pins saved showed TRIM4 at 352 V a few hundred microseconds after the change to code 16, and at several kilovolts by the end of the run.

## Cause

Pins that change during a run are behavioural sources, VDDIO's source times a piecewise-linear bit (`v=v(vddio_src)*pwl(time, ...)`), so that a set pin follows a VDDIO step as a static pin tied to VDDIO does. ngspice's `pwl()` function in a B source continues its last segment past the last point rather than holding the last value. A bit's last point was the end of its 1 us edge, so the bit kept rising at 1 per microsecond.

## Fix

Each bit's list was made to end on a flat segment one second long after its last edge, and the trim search at tt and 27 C was run again. Later the pins became plain PWL voltage sources between 0 and the corner's VDDIO, which hold their last value, because a test-mode run with behavioural pins took 549 s against 25 s with fixed ones (the test-mode testbench, tt). The trim testbench now holds each run's codes fixed, so its pins are tied through 1 kOhm to VDDIO's source or to ground.
