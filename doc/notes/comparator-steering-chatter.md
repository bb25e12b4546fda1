# Comparator oscillation at the falling decision

## Symptom

An earlier cut switched the hysteresis current at the drain of the replica follower: into out1 through an NMOS switch while the rail was bad, and into vddio through a second switch while it was good. At fast_hot with the temperature moved to -40 C (bias 1.0 uA) the testbench never finished. The transient reached the falling decision of the slow ramp and then advanced in steps of a few picoseconds. A short run across that decision showed the comparator flipping between good and bad every 0.8 us while inp stayed 0.1 to 0.3 mV below inn.

## Cause

While the rail was good the follower drain sat near 2.6 V. When the bad decision closed the switch to out1, the charge on that node was dumped into out1 and pushed it back up by about 0.1 V, past the second-stage threshold, so the decision reverted before the hysteresis current could take hold. The same switching let the follower fall out of saturation while out1 was low: the top of Rh dropped to 0.11 V, and on recovery it overshot to 0.67 V.

## Fix

The follower now drains into a PMOS diode, so the replica loop is never interrupted. A PMOS copy and an NMOS mirror make a sink copy of the current, and a single switch connects that sink to out1 while the rail is bad. While the rail is good the sink drain rests at vss, so the charge moved when the switch closes pulls out1 down, the way the decision went. This costs one more copy of the current (0.35 uA) from vddio. The supply current at tt is 3.32 uA with the rail good.
