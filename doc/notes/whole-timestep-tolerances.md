# Whole-monitor runs stalled at events

Whole-monitor transients stopped with "Timestep too small" at the comparator's decisions and, at slow_cold, during the VDDIO ramp. ngspice named an npn13G2 of the bias or the bandgap core each time (xq1, xq3a, xq4, xq2_0), but nothing moved in those blocks at that moment. The stall moved to another event, or went away, when the largest step, the cell netlist or the end time of the run changed, and it stayed with itl4=100, method=trap, maxord=2 and reltol=1e-3.

Three changes were made. VDDIO in every bench now has 100 nF of board decoupling behind its 1 Ohm, because the pin had only the blocks' own few picofarads and the stalls often named that node. The spice options take abstol=1e-10 and vntol=1e-5, which are far below the 0.1 mV that a trip needs at the rail. The Python benches repeat a run that stalls with a largest step of 0.7 and then 0.45 times the first, and print each repeat in their log, and a third stall fails the run. The decks that signoff runs directly have no such repeat.

The repeats were not enough: in the first whole run of signoff, seven of the ten whole-bench points stalled three times. A stalled bracket at tt passed with pivrel=0.1, and so did the stalled brackets at slow_cold 27 C and fast_hot -40 C, while klu stalled later. Since a stricter pivot choice of the sparse solver cures them, the stalls point to an ill-conditioned matrix at events rather than to the step sequence. pivrel=0.1 is now in the spice options of every bench.
