# Trimmed trip error of the model against the transistor run

The model trims each of its 1,000 samples at 27 C and 3.3 V and holds the code at -40 and 125 C over 3.0 to 3.6 V, the points of the transistor run in the report "Trimmed trip with mismatch". Each sample draws its comparator, amplifier, divider and bandgap errors jointly at -40, 27 and 125 C, from the covariance of block samples that each ran at all three temperatures under one seed. A term that drifts therefore keeps its drift after the trim, where it used to be trimmed out with the rest of its offset. The bandgap samples carry the core's rppd mismatch as well as its npn13G2 mismatch. Each sample also adds a noise draw, from the .noise estimate at the corner, to its trim reading and to every held trip.

## What the model gives

Each sample's figure is its worst error over the held points, as the transistor run reports it. The band is where 90 % of 30-sample runs drawn from the model's own 1,000 samples put their 3 sigma.

| Corner | Model mean (mV) | Model 3 sigma (mV) | Band of 30-sample runs (mV) | Transistors: mean, 3 sigma (mV) |
|---|---|---|---|---|
| tt | -2.52 | 12.09 | 9.66 to 14.23 | not run |
| slow_cold | -1.81 | 13.09 | 10.52 to 15.23 | -1.48, 13.50 |
| fast_hot | -2.81 | 13.38 | 10.94 to 15.58 | -3.28, 9.00 |

The spread comes from the drift of each term between 27 C and the held temperature and from the trim step. At the core rail the one-sigma drift is 2.93 mV for the bandgap, 0.56 mV for the amplifier and 0.10 to 0.13 mV for the comparator, and the divider's ratio error does not drift. A half step of quantisation adds 1.9 mV, and noise 0.23 to 0.34 mV. Without noise the 3 sigma is 11.52, 12.52 and 12.58 mV. Drawing the comparator's and amplifier's offsets at each temperature therefore changes little: the spread is the bandgap's PTAT mismatch and the trim step, as before. The model's worst sample lies at -13.9, -12.6 and -14.6 mV (tt, slow_cold, fast_hot), so model_trim_stretch stays missed.

## Why the two differ

At slow_cold the model and the transistors agree within the band. At fast_hot the transistor run's 9.0 mV lies under the band, so sampling alone does not explain it. Three things bear on it:

- The model gives nearly the same spread at every corner, because its bandgap term does not change with the corner (2.93 mV of drift at all three). The transistor run's 30 samples use signoff's fixed seeds at both corners, yet read 9.0 mV at fast_hot and 13.5 mV at slow_cold. The model carries no term that would make fast_hot quieter. It leaves out the bias block's mismatch, which moves the amplifier's and comparators' currents, and the mismatch of the comparators' hysteresis copy and of the level shifters, none of which its block runs measure.
- The model's inputs are block samples too. Four sets of 30 extracted cores at tt gave a vref sigma of 3.70, 5.16, 5.39 and 6.13 mV at 27 C, and the 60 samples that the bench now runs give 4.70 mV. With the first set of 30 the bench gave 10.6, 11.5 and 11.9 mV of 3 sigma at tt, slow_cold and fast_hot, so the model's figure moves by about a tenth with its own draw.
- The transistor run was made before the second channel, the folded rppd resistors and the 40 um divider units. The model runs on the current netlists.

The model is consistent with the transistors at slow_cold and reads half as high again at fast_hot. Before the model's fast_hot spread is used against a limit, the transistor trim run should be repeated at fast_hot on the current netlists, with more than 30 samples.

## VDDIO's channel

The same samples serve VDDIO's channel. Its divider (ikat_iodiv) and its comparator instance (htap open) have their own block runs, and its trip is solved at the vref and threshold that VDDIO itself sets. Its code is searched at 27 C over 0 to 31, and the error is held over -40 to 125 C. Its supply is its own rail, so there is no separate supply sweep.

| Corner | Code | Model minus transistors at code 16 (mV) | 3 sigma held (mV) | Worst of 1,000 (mV) | Within ±55 mV |
|---|---|---|---|---|---|
| tt | 16 | -0.24 | 27.4 | -33.2 | 100 % |
| slow_cold | 15 | -0.39 | 29.7 | -26.0 | 100 % |
| fast_hot | 17 | -0.12 | 28.0 | -32.3 | 100 % |

Every figure above comes from `signoff sim signoff/ikat.toml model --corner CORNER --samples 0 -j 1` on the model bench as it stands, except the four sets of 30 cores, which ran the bench's own core decks at tt with seeds 103 and 105 (thirty cores in one deck) and 10300 and 20300 onward (a deck for each core).
