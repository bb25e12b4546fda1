# Block runs of the trip model that cost more than the whole monitor

## Symptom

Once each mismatch sample was drawn at -40, 27 and 125 C, the model's block runs took 236 s of CPU at tt, against about 100 s for its one whole-monitor run. The comparator's samples, thirty in one deck with the hysteresis current turned off, fell back to a transient operating point at the start of every sweep and were stopped after six minutes in the first temperature.

## Cause

Three effects of ngspice added up:

- Every sample of a deck sits in one matrix, so Newton takes as many iterations as the hardest sample needs. One comparator with its hysteresis current off took 8 iterations a sweep point, five in one deck 40. Thirty extracted bandgap cores took 45 s at three temperatures, one core 0.5 s.
- Each analysis after the first in a control section repeats the device setup. For 32 dividers this cost 7 s an operating point, ten times the operating point itself.
- The closed-loop gain probe doubled the reference transient and tripled its time.

## Fix

| Run | Change |
|---|---|
| Reference transients | No gain probe. The amplifier's gain to vref is -tap / slope from the core with vbg held, -5.502 against -5.513 from the probe at tt. Holds of 60 and 30 us after the ramp and each step move vref by under 7 µV from 110 and 45 us. |
| Divider ratios | Read at the 32 taps of one instance of each divider, whose sense node is checked against its tap at code 21. |
| Divider mismatch | One operating point at the corner, since the rhigh mismatch does not drift, and 20 samples. |
| Comparator mismatch | A deck and a seed for each of 20 samples, every node shunted by 1e12 Ohm, 0.1 mV steps over ±4 mV. |
| Bandgap mismatch | A deck and a seed for each of 60 samples. |
| Amplifier mismatch | Unchanged, 30 in one deck, which was as fast as decks of one, five or ten. |
| Comparator thresholds | A deck for each channel's instance, 0.1 mV steps. |

The final runs (`signoff sim signoff/ikat.toml model --corner CORNER --samples 0 -j 1`) took the CPU times below. Other benches shared the machine, so the times vary between runs: an earlier tt run took 163 s for its block runs.

| Corner | Block runs and yield (s) | Whole-monitor run (s) | Bench (s) |
|---|---|---|---|
| tt | 144 | 118 | 266 |
| fast_hot | 145 | 109 | 258 |
| slow_cold | 194 | 101 | 298 |

The block runs still cost more than the whole-monitor run. Most of their time goes to the samples drawn at three temperatures (about 26 s of comparators, 33 to 46 s of bandgap cores and 14 to 17 s of amplifiers) and to the reference's noise run, 23 s at tt and 69 s at slow_cold, where it needs its second start (note "Reference noise that loses the amplifier").
