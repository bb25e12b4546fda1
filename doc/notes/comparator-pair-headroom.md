# Comparator input pair out of saturation at fast_hot

## Symptom

In the first cut of ikat_comparator the input pair's wells were tied to the tail node. At fast_hot (ff, 3.6 V, 125 C, bias 1.45 uA) the comparator never read the rail as good, so no threshold or delay could be measured. The operating point with inp 20 mV above inn showed the pair without drain headroom:

| Node | tt | fast_hot |
|---|---|---|
| tail | 1.193 V | 1.077 V |
| diode (load gate) | 1.063 V | 1.063 V |
| pair source to drain | 0.13 V | 0.014 V |

## Cause

With source and well tied together the weak-inversion PMOS needs only about 0.48 V from gate to source at 125 C on ff, so the tail sits just 0.48 V above vref. The NMOS load is long (w=2u l=20u) so that out1 stays well above the top of Rh, and its gate-source voltage of about 1.06 V hardly moves with the corner. The pair's drains therefore rose to the tail and the pair went into the linear region.

## Fix

The wells of the pair now go to vddio. Body effect raises the source-gate voltage by about 0.6 V, and the tail sits at 1.72 V at fast_hot and 1.78 V at tt, which leaves the tail source 1.2 V at slow_cold (3.0 V). The reverse well bias also lowers the slope factor, so gm/Id rose and the hysteresis grew by about 12 %. Rh was lengthened to bring it back.
