# Driven FORCE read low at the comparator

## Symptom

With FORCE driven from 100 Ohm through the threshold, VCORE at its start value and code 16, the comparator flipped with FORCE 5.8 mV below the tap voltage at the normal-mode falling trip at tt (0.5936 V against 0.5993 V). The error was 3.5 mV at slow_cold and 22 mV at fast_hot, and it moved with VCORE and temperature, so no trim could remove it.

## Cause

FORCE joined the live tap, about 300 kOhm, through one 0.3/2 um switch of 25 to 40 kOhm. The tester's driver then pulled the tap through that switch, and the comparator read the divider between the switch and the tap's own source rather than FORCE itself.

## Fix

Force and sense are now apart. In test mode the mux output leaves vsense and is joined to FORCE through one switch, which carries the tester's current into the tap. FORCE reaches vsense through a second switch that carries no current. In normal mode a third switch joins the mux output to vsense. Undriven, FORCE and vsense sit at the tap, so a VCORE sweep still reads the whole trip with the divider. Driven, vsense is FORCE exactly. The testmode testbench loads FORCE as a tester's pin in high impedance (50 pF, 1 nA into the pin at code 16 and out of it at code 20) and measures the driven case as `testmode.force_delta_mv`, held to ±0.5 mV by the row force_sense.
