# Whole-monitor runs stalled at events

Whole-monitor transients stopped with "Timestep too small" at the comparator's decisions and while the rails ramped up. ngspice named an npn13G2 of the bias or the bandgap core each time (xq1, xq3a, xq4, xq2_0), or the VDDIO node, but nothing moved in those blocks at that moment. The stall moved to another event, or went away, when the largest step, the cell netlist or the end time of the run changed, and it stayed with itl4=100, method=trap, maxord=2, reltol=1e-3 and klu.

Four brackets that had stalled (tt 27 C, slow_cold, fast_hot -40 C and slow_cold 125 C) completed once three things were true together:

- the sparse solver pivots more strictly (pivrel=0.1 in the spice options),
- VDDIO has 100 nF of board decoupling behind its 1 Ohm, where before the pin carried only the blocks' own few picofarads,
- the tolerances stay at their defaults. abstol=1e-10 with vntol=1e-5, tried first, made the tt bracket stall again.

Each whole-monitor run now starts from an operating point with both rails at zero and ramps them up, rather than from all nodes at zero with the core rail already up. A run that still stalls is repeated by the Python benches up to three times, each time with the power-up ramps a few microseconds longer and with, in turn, method=trap, gmin=1e-11 and a largest step of 0.4 us. A trim run at fast_hot -40 C that stalled at the same decision with the defaults, with a 1 us step and with reltol=5e-5 passed with each of these three. Each repeat is printed in the bench's log, and a fourth stall fails the run. The decks that signoff runs directly have no such repeat.
