# Test mode read the falling trip 0.7 to 0.9 mV high

## Symptom

With the single FORCE switch, the falling trip read on cmp_raw in test mode, FORCE undriven, was 0.70 to 0.88 mV above the normal-mode trip on por_n at every corner.

## Cause

Not found. The former circuit was replaced by force and sense apart before the cause was traced, and no run of it was kept.

## Result after the change

The testmode testbench now prints, for each run, vsense and vsense - vref at the moment of the flip. At tt the comparator flips at 34 uV above vref in normal mode and at 28 uV in test mode, so the test-mode path adds no offset of its own. Test mode reads the trip 0.09 mV below normal mode with 1 nA into FORCE and 50 pF on it, and a FORCE driven from 100 Ohm sets the flip 0.05 mV from the tap's voltage at the normal-mode trip.

## The tester's pin and the measuring ramp

With the drawn core extracted, the test-mode reading at slow_cold came out 1.03 mV below normal mode, against the project row's 1 mV. Runs at slow_cold with VCORE held at 1.090 V after power-up, FORCE undriven as a tester's pin (50 pF), gave the tap 605.96 mV with 1 nA into FORCE and 605.52 mV with none: the tester's current raises the tap by 0.45 mV through the tap's 450 kOhm at -40 C, which reads the falling trip 0.79 mV low. That share belongs to the tester's pin, and is what the row allows for.

The other 0.24 mV came from the bench. In test mode vsense reads FORCE, and the pin's 50 pF on the tap's 450 kOhm lags the tap by about 23 us, 0.13 mV at vsense under the 10 V/s measuring ramp. The test-mode runs now measure under 2.5 V/s (testmode bench, PIN_MEASURING), and the same corner reads 0.81 mV below normal mode.

One further finding bears on the former 0.7 to 0.9 mV. The same test-mode deck gave a trip of 1082.33 mV with 1e12 Ohm from every node to ground, 1083.28 mV with 1e11 Ohm, and 1083.27 mV with no such shunt under tight tolerances on Sparse, while the normal-mode trip moved by 0.1 mV between the first and the last. The test-mode figure therefore depends on the simulator's shunt by up to about 1 mV, of the size of the former offset; which node carries it was not found. Every attempt of the whole-monitor benches now keeps the same shunt and gmin, so that the figure does not move with the attempt.
