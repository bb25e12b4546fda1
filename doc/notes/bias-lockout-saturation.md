# Lockout npn in saturation stalled long transients

The first lockout comparator pulled its output node low through the collectors of two npn13G2 (xq3a, xq3b) and an NMOS cascode. While VDDIO was good the collectors sat at about 30 mV, so both transistors ran in deep saturation with tens of nanoamperes. In the whole-monitor trip bench ngspice then stopped with "Timestep too small" on xq3a several milliseconds into a run in which VDDIO did not move.

The npn current is now mirrored by a PMOS diode above the cascode and compared with an NMOS copy of about half the branch current (xmzs), and an inverter restores the old polarity. The collectors stay near 0.8 V in every state once VDDIO is good. xmzs is 9.5/2 um rather than 10/2 um because it has no cascode and its drain sits near mid-rail, so DIBL adds about 5 % of current. The bias bench gave a rising lockout threshold of 2.51 to 2.76 V and 149 to 233 mV of hysteresis at tt, slow_cold and fast_hot and at tt -40 C and slow_cold 125 C.

The lockout comparator was later changed again for fast VDDIO falls: the sense current is mirrored 1:1 against a cascoded, filtered reference sink (xmzs, 41/2 um), and zn drives a PMOS against a 25 nA sink in place of an inverter (see the note on the lockout under fast falls).
