# Reference: zero-TC point of the npn13G2 core

## Problem

The architecture puts vbg at 1.09 V, the zero-TC point expected from EA = 1.056 eV and XIS = 2.3 of the npn13G2 VBIC card. With R2/R1 near 8.2 the core drifted by about +0.16 mV/K, and the flattest vbg over -40 to 125 C came out near 1.04 V instead.

## Cause

The card also sets TNF = 0.00015, a temperature coefficient of the emission coefficient NF. It raises the slope of the 8:1 delta VBE by about 5.6 % over a pure PTAT term (74.1 mV at 125 C against 72.6 mV), so less R2/R1 is needed to cancel the VBE slope. The zero-TC ratio drops to about 7.5 and the zero-TC vbg to about 1.043 V.

## Fix

R2/R1 is set to 7.53 by a temperature sweep with an ideal amplifier, and the vref tap is moved from 0.550 to 0.5754, so vref stays at 0.600 V. vref is the only output that leaves the core, so no other block sees the change. The amplifier inputs sit at 0.48 to 0.73 V over temperature, inside the range the amplifier was designed for.

| Run (reference testbench, typical) | vbg (V) | vref (V) |
|---|---|---|
| tt, -40 C | 1.0416 | 0.59915 |
| tt, 27 C | 1.0429 | 0.59985 |
| tt, 125 C | 1.0417 | 0.59918 |

The vref spread over -40 to 125 C at typical is 0.70 mV, set by curvature. Note that vbg is outside the 1.07 to 1.11 V window of the architecture at every corner (1.037 to 1.049 V), by design.
