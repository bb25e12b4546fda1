# Timestep too small at the falling lockout

## Symptom

The bias bench stopped with "Timestep too small" while the triangle passed the falling lockout threshold. It named the top sense transistor xq1, and once the bias detector xq4. Which runs failed changed with every small edit to the netlist or to the maximum step, at fast_hot, slow_cold, and tt at -40 and 125 C.

## Cause

The lockout comparator node z moves slowly until the hysteresis switch regenerates. While z passes the threshold of its inverter, the inverter's crowbar current is drawn from VDDIO through the 10 Ohm feed, which lowers the sensed current and pushes z further. The event is sharp and couples the logic edges into the sense branch. In the two stalled runs that were inspected (slow_cold and fast_hot), the waveforms up to the stop were clean, so the stall came from the step control and was not an oscillation of the circuit.

## Fix

The circuit and the bench were both changed.

- The inverter on z is 0.5/4 um, so its crowbar current stays small.
- A 0.6 pF cmim decouples VDDIO inside the block.
- Every internal high-impedance net has an estimated wire load (2 to 15 fF).
- The bench limits the step to 0.5 us and sets trtol=1.

All seven runs in the bench now finish. They also finish with a maximum step of 0.25 us and of 1 us. A current-switched hysteresis was also tried in place of the resistor switch. It gave 310 to 367 mV of hysteresis and more stalls, so it was dropped.

The 0.5/4 um inverter on zn was later replaced by a PMOS against a 25 nA sink, which trips with half the swing and draws no crowbar current (see the note on the lockout under fast falls).
