# Whole-monitor runs stopped at the comparator's decision

At tt and -40 C the trim bench's slow ramp stopped with "Timestep too small" on the bias block's sense npn (xq1) at exactly the moment the comparator decided, 1.282 ms into the run. The same deck stopped at the same time with itl4=100 and with method=trap, and a little earlier with gmin=1e-10.

The run completed with abstol=1e-10 and vntol=1e-5, which are now in the spice options of every bench, and it gave a falling trip of 1077.5 mV. With reltol at 1e-4 these tolerances are far below the 0.1 mV resolution that a trip needs at the rail, since the tap sits at about 0.6 V and carries 1 uA.
