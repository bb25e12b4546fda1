# Whole-monitor runs stalled at events

Whole-monitor transients stopped with "Timestep too small" at the comparator's decisions and while the rails ramped up. ngspice named an npn13G2 of the bias or the bandgap core each time (xq1, xq3a, xq4, xq2_0), or the VDDIO node, but nothing moved in those blocks at that moment. The stall moved to another event, or went away, when the largest step, the cell netlist or the end time of the run changed, and it stayed with itl4=100, method=trap, maxord=2, reltol=1e-3 and klu.

Four brackets that had stalled (tt 27 C, slow_cold, fast_hot -40 C and slow_cold 125 C) completed once three things were true together:

- the sparse solver pivots more strictly (pivrel=0.1 in the spice options),
- VDDIO has 100 nF of board decoupling behind its 1 Ohm, where before the pin carried only the blocks' own few picofarads,
- the tolerances stay at their defaults. abstol=1e-10 with vntol=1e-5, tried first, made the tt bracket stall again.

Each whole-monitor run now starts from an operating point with both rails at zero and ramps them up, rather than from all nodes at zero with the core rail already up.

## Repeats that took most of CI

With the drawn core extracted, about one run in three still stalled, and the repeat that passed most of them, tight current and charge tolerances on Sparse, took up to 28 minutes a run at -40 C. Two thirds of the simulated time of a CI run went into such repeats: one disturb run at slow_cold took 31 minutes.

What the stalls have in common was read from the runs themselves. Each stalled run was rerun alone from its deck and stalled at the same time, so they are deterministic. In every one inspected the stall comes at a regenerative edge, most often the comparator's Schmitt trigger as out2 crosses its threshold, after a step of 100 to 300 ns. Newton fails at that step, and then at every shorter step down to 2.5e-18 s, where every capacitive node is held by its own charge. In ngspice the shorter steps start Newton from the last iterate of the failed one; the kit's MOS devices are compiled models (PSP through OSDI), which evaluate at that iterate and not at the predicted voltages that the built-in devices use after a rejected step, so a wild iterate can keep every shorter step from converging. The npn13G2 named in the message is only the built-in device that reports its convergence test: with the bias block's npn13G2 replaced by a plain Gummel-Poon model, 5 of 7 stalled runs passed and the other two named a bandgap unit instead. This reading of ngspice's step control comes from its source and was not tested by a changed build.

Nine distinct stalled runs (trip, bracket, search and forced runs of the whole monitor at tt, fast_hot and fast_hot -40 C, from the CI run of fe39fc7) were repeated with one change each:

| Change | Passed | Time against a normal run |
|---|---|---|
| largest step 0.5 us in place of 2 us | 8 | 1.5 to 2 times |
| chgtol=1e-16 | 8 | about 2 times |
| Sparse in place of KLU | 5 | 1 to 3.5 times |
| gmin=1e-10 | 6 | 1 time, but a trip moved by 1.2 mV |
| method=trap | 3 | 1 time |
| method=gear with maxord=1 | 3 of the 3 tried | 4 to 5 times |
| itl4=5 | 0 | |

The misses of the first three differ. Two changes to the bench, tried only to find the cause and not kept, passed some too: 20 mOhm in series with VDDIO's 100 nF passed 5 of 7, and the 100 nF left out 3 of 7.

A run that stalls is now repeated with, in turn, a 0.5 us largest step, Sparse, chgtol=1e-16, and combinations of them, then trtol=3 and method=trap, each about the cost of one run (ikat/monitor.py, ATTEMPTS). Every attempt keeps gmin=1e-11 and 1e12 Ohm from every node, because gmin=1e-10 adds enough junction leakage at the 300 kOhm tap to move the trip by 1.2 mV. The attempt used is printed as each bench's figure attempt; the eighth stall fails the run.

These attempts alone were not enough: the trim search of the 30-sample trim run, which crosses the trip three times in one run, stalled on all eight attempts in three of its first five samples. The regenerative edge itself was then taken out of the circuit: the comparator's Schmitt trigger is now a plain inverter (note "The Schmitt trigger after the second stage stalled the simulator"). With that change, single runs at one corner, each on its first attempt, took 170 s for the disturb bench at slow_cold (31 minutes in the CI run of fe39fc7), 166 s for the test-mode bench at slow_cold (21 minutes) and 152 s for the trim bench at fast_hot -40 C (15 minutes). The attempts stay, for any stall that is left. In the CI run of 551713e every one of the 61 command-bench runs took its figures on the first attempt, and .ci/run finished in 1,112 s.
