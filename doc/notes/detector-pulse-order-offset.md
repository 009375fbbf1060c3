# The chop leaves a pulse-order offset of about 5 ps

With the controls settled before Q_1 (a commit on the chopped detector's branch that was never merged into main, offset bench at tt, no mismatch, schematic), the flip point is at +5.23 ps and the gain 5.22 mV/ps, so the frame 8 timing was not the only systematic error. We ran the zero-skew decision again with Cs_a and Cs_b saved (run build/exp/f_tt) and read Cs_a - Cs_b just before each fck edge:

| Frames | State | Pulses | Step of Cs_a - Cs_b, mV |
|---|---|---|---|
| 1, 2, 8, 9 | straight | Q_1 then Q_n | -19.4, -17.1, -28.4, -19.9 |
| 3 | crossed | Q_n alone | -237.7 |
| 4, 5, 6 | crossed | Q_1 then Q_n | +12.8, +11.3, +9.9 |
| 7 | crossed | Q_1 alone | +261.5 |

Each pulse moves each capacitor by about 118 mV. The chop was meant to cancel what depends on the order of the two pulses by running half the pairs with Q_n first (Q_n of frames 3 to 6 with Q_1 of frames 4 to 7), but the halves do not match: a straight pair gives about -21 mV and a crossed pair about +14.5 mV, and Q_n alone in frame 3 moves Cs_a - Cs_b by 24 mV less than Q_1 alone in frame 7. Any difference between gate a with x and gate b with y cancels between the straight and the crossed frames, so what is left depends on when a pulse runs. The common level also drifts by -49 mV through the window.

We first took this for the cascodes' headroom, because a capacitor reaches 0.74 V or 0.44 V before the second pulse of a pair and x or y sits another 100 mV out across the crossing's pass gate. The same decision with the bench current at 15 uA (a 120 uA pump, steps of 91 mV, run build/exp/i15) left -25.6 mV, with straight pairs at about -13 mV and crossed ones at about +4 mV, so the headroom is not the main cause. Within a frame Q_1 always runs one slot or more before Q_n in both states, so a disturbance that the first pulse leaves on the shared source and sink nodes or on vcp and vcn, and that a pulse one slot later still meets, is not removed by the chop. That is the next suspect, and channel 3 supports it: the same decision with sel3 in place of sel2, so that Q_n runs two slots after Q_1 (run build/exp/s3), left -9.2 mV in place of -27.1 mV, with straight pairs at -13 to -16 mV (-28 mV in frame 8) and crossed ones at +13 to +16 mV. The single-pulse frames 3 and 7 are a second suspect, because they run from different capacitor levels and differ by about 20 mV for both channels. Frame 8 is the largest straight step for both channels (-28 mV), and part of that is the crossing carrying a share alpha of the difference held at the end of frame 7 to the other side.

The cause was the first suspect, the disturbance that each pulse left on the pump's shared source and sink nodes (note on the pump's shared-node memory).

On that commit the hold bench also missed p_hold at tt, but for another reason: its sense pins carry 160 ps pulses (150 ps latency), and these did not reach the pump. With the stronger pulse gate of the next commit the flip on the offset bench moved to +6.06 ps with a gain of 4.65 mV/ps (schematic), so the offset is unchanged in kind.

These runs were made on a branch of the chopped detector that was never merged into main, so a clone of main cannot repeat them.
