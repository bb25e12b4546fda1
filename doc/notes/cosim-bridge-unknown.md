# ikat_ctrl in d_cosim released reset after half its stretch

## Symptom

The first whole-monitor run with ikat_ctrl in d_cosim released rst_n 32 CLK periods after CLK started, where the stretch is 66 edges (2 synchronising and 64 counted). In a small deck with ideal sources the same image released after 46 analog edges instead of 66, and a divide-by-two register in its place toggled on some edges and not on others. The same RTL in Icarus alone released on the 66th edge.

## Cause

The adc_bridge reports an unknown level while its input lies between in_low and in_high. Each CLK edge therefore reached Icarus as 0, then X, then 1, and Verilog counts both 0 to X and X to 1 as rising edges, so the registers were clocked twice for some edges. Whether a timepoint fell inside the threshold band decided which edges doubled, which is why the count changed with the largest step and the edge rate.

## Fix

The d_cosim wrapper (benches/ikat_ctrl_cosim.sv) holds each input at its last known level while the bridge reports X or Z, as a CMOS input would. With that, the small deck counted 66 edges under every largest step tried (1 ns to 2 us) and edge rate (0.5 and 1 ns), and the whole-monitor runs at tt, slow_cold and fast_hot released after 66 edges both at power-up and after a brown-out.

The first deck also asked for a 1 ns print step (`.tran 1n`), which ngspice uses to restart after each breakpoint. The run with CLK stopped took 170 s against 25 s with `.tran 1u`, at the same largest step, so the deck now uses 1 us. CLK runs only in two bursts of 90 periods about each release, timed from a first run with CLK stopped, since every period costs some 40 time steps of the whole monitor.
