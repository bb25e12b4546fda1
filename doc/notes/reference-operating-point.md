# Reference: operating point of the closed loop

## Problem

The DC operating point of ikat_bias, ikat_ea and ikat_bgcore together often failed in ngspice, mostly when cold or at 3.0 V: Newton, both gmin stepping methods and source stepping all gave up. The default transient fallback then ran for only 10 us and returned a state that was not settled (va - vb up to 1 mV, vref 35 mV high), which looked like a valid result.

## Causes and fixes

A nulling resistor between vbg and the Miller capacitor left the node between them connected at DC through one rppd only, and gmin stepping reported it as singular. The zero it moved sat near 5 MHz, fifty times above the unity-gain frequency, so the resistor was removed.

The start-up latch is bistable by design and defeats source stepping. The loop also passes through a region at low current where the feedback of the core changes sign. Nodesets did not make convergence reliable at every corner.

Both testbenches therefore set `optran` so that the fallback runs for 300 us, well past the 24 us worst settling. The reference testbench ramps the supply over 10 us in that fallback, which also sets and clears the start-up latch as in a real power-up. The loop testbench keeps the ramp off, because an AC analysis that follows a ramped fallback returns a null solution in ngspice 45. Every operating point prints va - vb, which must be a few uV at most.

## Open

With the bias netlist made steady for fast VDDIO falls and the amplifier's indirect Miller compensation, the loop testbench converges at eight of the nine corner and temperature points. At slow_cold and 125 C, Newton, gmin stepping and source stepping still fail, and the transient fallback stops with "timestep too small" on the bias block's sense npn (xq1). The circuit itself settles there (vbg 1.0492 V after a 10 us ramp or a supply step), and an AC run started from a settled transient outside the testbench gave 85.3 degrees at 0.091 MHz, but that figure is not the testbench's.
