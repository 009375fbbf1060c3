# The chopped detector and the revised phase path are not in the macro yet

A first cut of the chopped detector was built next to the macro and run on the offset bench, but it misses too much to replace the detector in design/. It had two shared NAND3 and inverter pulse gates behind a transmission-gate select (sense pass gates with 6 um by 0.2 um PMOS), the pump outputs X and Y reaching Cs_a and Cs_b through a break-before-make crossing, chop retimed on fck by its own flop, an 80 uA pump and Cs of about 20 fF (C about 95 fF with the latch input and the drains). The engine and the offset bench drove chop high in window frames 3 to 7, with Q_1 left out in frame 3 and Q_n in frame 7.

What the runs showed (offset bench, schematic, no mismatch unless stated):

| Figure | tt | ff_cold | ss_cold |
|---|---|---|---|
| flip point, ps | +2.76 | +2.07 | no pulse reached the pump |
| gain, mV/ps | 7.6 | 5.4 | |
| comparator kickback, common and differential, mV | -223 and +5.5 | -272 and +6.5 | |

With the kit's mismatch on one group at a time (tt, samples 1 to 4), the select alone and the pulse gates alone each spread the flip with a sigma of about 1.0 ps, and with no MOS mismatch the spread was 0.03 ps.

The causes found so far are these:
- The retiming flop takes about 150 ps from fck, and the channel 1 pass gate and the straight crossing settled about 340 ps after fck. The first Q_1 of frame 8 opens about 360 ps after fck, so it came out 5 ps short and frame 8 moved Cs_a - Cs_b by about 28 mV more than frame 9. This is the systematic +2.8 ps. A control that changes in the gap straight before a Q_1 cannot settle 100 ps ahead of it with a flop of this kind, so the chop edges must move or the frame plan must change.
- X and Y are a large share of C at C = 95 fF, so the crossings leave a fraction alpha of about 0.4 where the plan assumed 0.11 at C = 270 fF. That is why the chop removed far less of the pulse-gate and select mismatch than planned. A gain of 9 mV/ps at C = 270 fF needs about 150 uA.
- At ss_cold psi reached gate a after sense in frame 1, because int1_r arrived late, and the sense pass gate added about 40 ps, so Q_b was 55 ps wide.

A revised phase path was built beside the macro as well (mckd through a phase driver and route_replica with no delay element, and a delay element with a 1.30 to 1.38 ps step at the slow corners), and run in the whole-macro trim with the unchopped detector (trim bench, schematic, `signoff sim`). It cannot go into the macro before the chopped detector:
- At ss_hot the pins carried pulses of 119 to 131 ps (latency 174 to 187 ps against an mckd high time of about 305 ps), but the unchopped detector's pulse gates and steering chain need wider pulses at 1.08 V (note on the slow-corner pulse chain). Cs_a and Cs_b did not move in the first window, and the code went 16, 17, 16 with 13.26 ps left.
- At tt the latency fell to about 60 to 110 ps, so each pulse was about 200 ps wide and each capacitor swung by about 115 mV a pulse. Cs_a - Cs_b at the strobe was -70.3 mV at code 16 and moved only 4.5 mV a code, and the trim ran to code 31 (out_of_range at decision 19, 8.91 ps left, 98 CPU minutes). The pairs of pulses before and after the lone pulses no longer cancel, because the charge of a pulse depends on the level of the capacitor it meets (note on the level dependence of the pulse pairs). Cs, the pump current and the cascode levels must be sized for the widest pulses of the new latency window, which is part of the chopped detector's sizing.

The runs of this note were made on branches that were never merged into main (the revised phase path, or the chopped detector, run beside the macro), so a clone of main cannot repeat them.
