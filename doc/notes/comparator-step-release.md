# A VDDIO step released reset inside the hysteresis band

## Symptom

After a trip, with the rail 6 mV below its rising trip, a VDDIO step from 3.0 to 3.6 V in 1 us released por_n at tt, and it stayed released.

## Cause

The step lifted the pair's tail by 150 mV through body effect while the wells followed VDDIO. The pair's common-mode current rose faster than the long (l=20u) NMOS mirror could follow, so out1 rose and good went high for a moment. good opened the hysteresis switch within 0.5 us, and without the hysteresis current the comparator saw vsense 11 mV above vref, so it stayed good.

## Fix

The hysteresis switch gate and the release of ok_hv now slew down on 44 nA, an eighth of the hysteresis copy, into 150 fF each. Assertion stays immediate through the PMOS side of both gates. A glitch of good shorter than about 6 us leaves the hysteresis in place and does not reach por_n, so the decision falls back when the transient is over. The release of por_n is 6 to 8 us later than good, which moves the rising trip measured at 10 V/s by under 0.1 mV. The fast ramp of the trip bracket now reads cmp_raw, which is not delayed. The disturb testbench steps VDDIO between 3.0 and 3.6 V in 1 us with the rail 20 mV above the falling trip and, after a trip, 10 mV below the rising trip (rows vddio_step_good and vddio_step_reset).

Two follow-on failures came with the slow switch gate and were fixed in turn:

- okb's 150 fF first returned to vss. It held okb low while VDDIO ramped through the first volt, so ok_hv followed VDDIO and por_n rose for 0.44 us in the VDDIO sequencing testbench. The capacitor now returns to VDDIO, so okb rises with a VDDIO ramp.
- With the switch opening slowly, the Schmitt trigger's kick on out2, through its input gates, reached out1 and turned a slow rising crossing back. The comparator testbench counted 8 edges where 4 are right. out2 now carries 40 fF, which adds about 0.15 us of delay (0.42 us at tt in the comparator testbench), and the NAND that drives the switch gate uses small devices, whose channel charge no longer lifts swgate.

