# Test mode read the falling trip 0.7 to 0.9 mV high

## Symptom

With the single FORCE switch, the falling trip read on cmp_raw in test mode, FORCE undriven, was 0.70 to 0.88 mV above the normal-mode trip on por_n at every corner.

## Cause

Not found. The former circuit was replaced by force and sense apart before the cause was traced, and no run of it was kept.

## Result after the change

The testmode testbench now prints, for each run, vsense and vsense - vref at the moment of the flip. At tt the comparator flips at 34 uV above vref in normal mode and at 28 uV in test mode, so the test-mode path adds no offset of its own. Test mode reads the trip 0.09 mV below normal mode with 1 nA into FORCE and 50 pF on it, and a FORCE driven from 100 Ohm sets the flip 0.05 mV from the tap's voltage at the normal-mode trip.
