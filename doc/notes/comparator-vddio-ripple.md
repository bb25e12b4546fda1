# Ripple on VDDIO reset a good rail

## Symptom

With VCORE held 12 mV above its falling trip and ±150 mV at 1 MHz on VDDIO (through 1 Ohm with 100 nF at the pin), por_n fell within 1 us at tt, slow_cold and fast_hot. At tt vsense swung 56 mV peak to peak around 0.606 V, and vref 9.5 mV.

## Cause

The ripple did not come from the divider's switch gates. It reached both comparator inputs through the input pair: the pair's wells sat on VDDIO, so their gate-to-bulk capacitance and the moving tail coupled about 100 fF from VDDIO into vsense. The tap's source impedance is about 330 kOhm, while vref has 5 pF behind 255 kOhm, so vsense moved five times more than vref and the difference crossed the threshold. Tying the wells to the tail cut vsense to 18 mV, but it gives up the body effect that keeps the tail above the load's drains at ff and 125 C.

## Fix

Scratch runs at tt compared four changes, by peak-to-peak vsense and vref at 1 MHz:

| Change | vsense | vref |
|---|---|---|
| none | 56 mV | 9.5 mV |
| 1 pF MIM on vsense | 23 mV | 6.5 mV |
| 4 pF MIM on vsense | 7.4 mV | 5.4 mV |
| wells on a filtered VDDIO (306 kOhm, 1.9 pF) | 20.5 mV | 4.1 mV |
| filtered wells and 1 pF on vsense | 8.3 mV | 3.5 mV |

The 4 pF filter alone raised the reset delay at slow_cold to 2.79 us, over the 2 us limit. The comparator now has its input pair and replica amplifier in wells fed from VDDIO through 10 rppd units (306 kOhm) with 1.9 pF, so the wells still sit at VDDIO for DC, and the divider has 1 pF on vsense. The disturb testbench holds the rail 12 mV above the falling trip under 150 mV of ripple at 100 kHz, 1 MHz and 10 MHz (row vddio_ripple) and prints vsense and vref peak to peak at 1 MHz.
