# Reference: operating point of the closed loop

## Problem

The DC operating point of ikat_bias, ikat_ea and ikat_bgcore together often failed in ngspice, mostly when cold or at 3.0 V: Newton, both gmin stepping methods and source stepping all gave up. The default transient fallback then ran for only 10 us and returned a state that was not settled (va - vb up to 1 mV, vref 35 mV high), which looked like a valid result.

## Causes and fixes

A nulling resistor between vbg and the Miller capacitor left the node between them connected at DC through one rppd only, and gmin stepping reported it as singular. The zero it moved sat near 5 MHz, fifty times above the unity-gain frequency, so the resistor was removed.

The start-up latch is bistable by design and defeats source stepping. The loop also passes through a region at low current where the feedback of the core changes sign. Nodesets did not make convergence reliable at every corner.

Both testbenches therefore set `optran` so that the fallback runs for 300 us, well past the 24 us worst settling. The reference testbench ramps the supply over 10 us in that fallback, which also sets and clears the start-up latch as in a real power-up. The loop testbench keeps the ramp off, because an AC analysis that follows a ramped fallback returns a null solution in ngspice 45. Every operating point prints va - vb, which must be a few uV at most.

## Open

With the present ikat_bias netlist, the loop testbench still finds no operating point at slow_cold, -40 C (the transient fallback stops with "timestep too small" and NaN on the bias nodes). The same deck gave 83.6 degrees with an earlier revision of the bias netlist. ikat_bias converges alone in the same conditions, so the failure comes from the combination and must be checked again once the bias netlist is stable.
