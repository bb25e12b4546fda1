# Block runs of the trip model that gave false figures

## Symptom

The first comparator mismatch sweep put seven of sixteen samples at exactly the same falling threshold. The first reference runs of the model returned vbg near zero or failed, from a plain operating point, DC sweeps of temperature or supply, nodesets, and `optran 0 0 0` alike.

## Cause

With ready high, the comparator's hysteresis current switches with its decision, so the DC transfer is two-valued inside the hysteresis window. Whenever ngspice solved a point there again, samples fell into the bad state at the same input, whatever their offset. The closed reference is bistable by design (its start-up latch), and an operating point without the start-up transient finds the dead state as readily as the live one. KLU also stopped with "doAnalyses: out of memory" on `.nodeset` and `.ic` in these decks.

## Fix

The comparator's mismatch samples are swept with ready low, which holds the hysteresis current on and makes the transfer single-valued, and the spread is read on the rising threshold. A 16-sample transient of the falling threshold gave 1.10 mV against 1.04 mV for the same samples swept, so the model's comparator term reads a little high. The nominal reference comes from transients from a supply ramp, the amplifier offset from amplifiers closed through rppd dividers, and the bandgap's mismatch from cores with vbg held at its nominal value, each an operating point with one solution. The only closed-loop operating point left, in the noise run, starts with the reference bench's `optran` and is checked alive (vbg above 0.9 V) before its noise is used.

benches/reference.sp takes its printed operating-point figures from Newton's first solution in the same way. It finds the live state at tt, but no row reads those figures; its settling figures come from its transient.

The comparator samples have since moved to the falling threshold, with htap held 20 mV above vref so that no hysteresis current flows (note "Trimmed trip error of the model against the transistor run").
