# ikat_ctrl in d_cosim left its outputs unknown with CLK stopped

## Symptom

After test-mode entry was qualified on two CLK edges, the whole-monitor run with CLK stopped (`signoff sim signoff/ikat.toml whole_logic --corner tt --samples 0 -j 1`, on top of commit 668d1a4) reported rst_n high for 11.9 us, and the brown-out 50 mV under the trip did not pull por_n or cmp_raw low. From the moment cmp_raw first rose during the VDDIO ramp, the dac bridges put out 0.6 V, their level for an unknown bit, on rst_n, force_en and cmp_out. The sg13g2_inv_1-sized buffers turned 0.6 V into about 30 mV while VCORE was 1.2 V, and into VCORE once the brown-out brought VCORE under 1.2 V. force_en therefore went high during the brown-out, the tap joined FORCE at 0.65 V, and the comparator never saw the low rail.

## Cause

ikat_ctrl clears its test-mode flops on a falling edge of TEST_MODE (`negedge test_mode`). In silicon an asynchronous clear acts for as long as TEST_MODE is low, but Icarus acts only on the edge. The d_cosim wrapper starts every input at a known 0, and ngspice hands d_cosim no event for the levels at time zero, so TEST_MODE held low from the start never produced that edge. The flops stayed unknown until the first CLK edge, and with CLK stopped so did testing, rst_n, force_en and cmp_out. A small deck with ideal sources showed the same unknown outputs when TEST_MODE was held low or started high, and clean outputs when TEST_MODE made a 0.1 us pulse after time zero.

## Fix

The testbench pulses TEST_MODE for 0.1 us at 0.1 us, before VDDIO is up. Without CLK the pulse cannot enter test mode, and its falling edge clears the flops as the level does in silicon. Both whole-monitor runs now also fail when any of ikat_ctrl's bridge outputs sits at 0.6 V after the pulse. A copy of the wrapper whose held inputs start unknown rather than 0 gave clean outputs in the small deck with TEST_MODE held low throughout, since the first input event then takes TEST_MODE from unknown to 0. That change to the wrapper would make the pulse unnecessary.
