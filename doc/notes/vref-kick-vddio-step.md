# A VDDIO step tripped the core comparator at fast_hot

## Symptom

In the CI run of commit 4b3d70e, vddio_step_good and vddio_ripple failed at fast_hot: por_n went low for 59.7 us during the VDDIO steps and 63.7 us during the ripple, with the core rail 20 mV and 12 mV above its falling trip. Both had passed at fast_hot before the second channel. A rerun of that disturb deck with more nodes saved showed the core comparator's good output falling as VDDIO stepped up from 3.0 to 3.6 V in 1 us. vref moved up by 7.7 mV and then 6 mV down within 4 us, while the margin at the comparator's input was 11 mV. Once decided, the comparator switched in its hysteresis, so por_n stayed low until the rail next rose past the rising trip. ready, refok and the VDDIO channel stayed high.

## Cause

Each comparator's input pair and replica amplifier sit in wells fed from VDDIO through 306 kOhm and 1.9 pF (note "Ripple on VDDIO reset a good rail"). Their gate-to-well capacitance couples the wells' step into the inputs, and vref is an input of both comparators, so the second channel doubled the charge that a VDDIO edge puts on vref, behind the 5 pF of the drawn core's vref filter.

## Fix

ikat_top has 10 pF of cmim on vref beside the core's own 5 pF, which cuts the kick to about a third. The drawn core is unchanged. The loop testbench, which closes the bandgap loop without ikat_top, does not see the capacitor, and it needs not: vref is a tap of a separate string off vbg, outside the loop.

The larger filter slows vref's start-up: the startup testbench's settling at slow_cold rose from 28.2 us to 45.3 us, against its 50 us limit.
