# The trim at ff_cold overshoots by 5 ps

In the CI run of 3e6365d (trim bench, schematic, ff_cold) channel 2 went up one code a decision from 16 to 29, came back to 28 and froze on that dither at decision 14, with +5.15 ps left (4.64 ps untrimmed). The CI run of f0d08ff had stopped at code 22 with 0.24 ps left and a dither at decision 8. The tt trim moved as well, from code 25 and 0.49 ps (f0d08ff) to code 26 and 1.44 ps (2a8f88f and 3e6365d). The designs of 2a8f88f and 3e6365d are the same.

Cs_a - Cs_b at the strobe of each decision (same run):

| Code | 16 | 18 | 20 | 22 | 24 | 25 | 26 | 27 | 28 | 29 |
|---|---|---|---|---|---|---|---|---|---|---|
| mV | -31.9 | -22.1 | -16.1 | -8.0 | -4.1 | -1.4 | -1.3 | -2.6 | -2.7 | +0.3 |

Up to code 24 the difference rises by about 3.5 mV a code, about 4.3 mV a ps with the 0.82 ps step of this corner. From code 25 to 28 it stays within -1.3 to -2.7 mV while the skew moves by 2.5 ps, so near balance the detector has almost no gain there and its decision follows whatever else moves Cs_a and Cs_b by a few mV.

The window at code 26 (decision 11 of the same run), summed over each frame from Cs_a - Cs_b at every mckd rise, shows where the decision comes from:

| Frames | mV a frame |
|---|---|
| 1 to 4, Q_1 then Q_n | -11.0, -10.7, -10.2, -9.9 |
| 5, Q_n alone | -227.1 |
| 6 to 8, Q_1 then Q_n | +9.3, +8.5, +8.0 |
| 9, Q_1 alone | +243.0 |
| whole window | -1.3 |

One pair carries only about 0.54 mV a ps of skew (4.3 mV a ps over eight pairs), so the -10 mV and +9 mV that each pair carries at this skew, and the 16 mV between the two lone pulses, are each worth tens of ps. The window's result is a small difference of large terms, which cancel only as far as the pump's dependence on the capacitor level is linear.

The offset bench does not show it. At ff_cold without mismatch (sense 150 ps after mckd, schematic, `signoff sim` on 939bb43) the flip is -0.49 ps with a gain of 4.57 mV/ps over the last 0.5 ps, so the flat response near balance comes with the macro's own phases and controls, as the pulse-pair error of the revised phase path did at tt.

Fix: the equal psi chains and the short pump source and sink of 8b5cba3 (note on channel 4's offset at tt) ended the overshoot. The trim at ff_cold then stopped at code 21 with -0.68 ps left and a dither at decision 7 (trim bench, schematic, `signoff sim`), so the pump's memory and the early psi falls were most of this fault. No run has split the two.
