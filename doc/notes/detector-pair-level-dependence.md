# With the revised phase path the unchopped detector ran to code 31 at tt

The revised phase path, which stays outside the macro until the chopped detector is ready, was merged into this detector and trimmed at tt (trim bench, schematic, `signoff sim`). Channel 2 went up one code each decision from 16 to 31 and froze with out_of_range at decision 19, with 8.91 ps left and 98 CPU minutes spent. Cs_a - Cs_b at the strobe was -70.3 mV at code 16 and rose by about 4.5 mV a code (-66.2 at 17, -20.4 at 27), so the detector saw about 16 codes of skew where the route gave -8.1 ps, about 8 codes.

## What a window looks like

We took Cs_a - Cs_b at every mckd rise of the first window and summed each frame (tt, first decision of that trim run, and one decision of the offset bench at zero skew with the sense latency set to 110 ps, no mismatch).

| Frames | Trim bench, mV a frame | Offset bench, mV a frame |
|---|---|---|
| 1 to 4, Q_1 then Q_n | -26, -23, -21, -19 | -10.5 each |
| 5, Q_n alone | -258 | -224 |
| 6 to 8, Q_1 then Q_n | +5, +5, +4 | +11 each |
| 9, Q_1 alone | +264 | +235 |
| whole window | -70 | +5 |

A pair of pulses does not cancel even at zero skew. Its net charge depends on where the capacitors sit, and the frame order (Q_1 left out in frame 5, Q_n in frame 9) puts four pairs on one side of the lone pulses and three on the other, so that the level terms cancel. On the offset bench they do, to 5 mV. In the trim the pairs before frame 5 lose two to three times as much as the pairs after it win, and the window ends 75 mV low. The charge of the pump also reaches 16 to 20 mV into the slot after its pulse in the trim, against 1 to 3 mV on the bench, and we have not found why yet.

## Cause found so far

The charge of one pulse depends on the level of the capacitor it meets. On the offset bench the source gave 109.5 mV into Cs_a at 0.63 V and 115.4 mV at 0.51 V, and the sink took 112.5 mV from 0.75 V and 108.8 mV from 0.62 V, about 5 % over 120 mV. At tt the pump's source node sits near 0.95 V and its sink node near 0.27 V, so at 0.75 V the source cascode has 0.2 V across it and leaves saturation as the pulses widen. The first revised path widened each pulse to about 210 ps at tt, each capacitor then swings by about 115 mV a pulse, and the level term grows with it.

A second cause is likely. One pulse leaves the pump's shared nodes disturbed for the next slot: on the offset bench at tt the source node rose from 0.94 to 0.99 V as a pulse ended and was still 20 mV high 100 ps later, and vcp and vcn moved by 20 to 30 mV with it. The second cut of the chopped detector, kept outside the macro, showed the same kind of step (about -21 mV a straight frame and +14.5 mV a crossed one at tt), and the step fell to -9 mV when channel 3, two slots after channel 1, was selected in place of channel 2. So the pulse that comes one slot after another meets a pump that has not recovered.

Fix: not made in the unchopped detector. The chopped detector, which swaps the roles of the two capacitors halfway through the window, must also keep both cascodes saturated over the whole excursion of its widest pulses (the levels of vcp and vcn against the excursion budget) and let its shared nodes recover within a slot, and its benches should print the charge of a pulse at both ends of the excursion. The per-slot sums above are the check to repeat in its first trim at tt.

The runs of this note were made on branches that were never merged into main (the revised phase path, or the chopped detector, run beside the macro), so a clone of main cannot repeat them.
