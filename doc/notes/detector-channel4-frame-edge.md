# Channel 4 at the frame edge

In the chopped detector, which is not in the macro yet, channel 2, which the trim and offset testbenches use, pulses in slots 1 and 2, far from the frame edge. Channel 4 does not. Its pulse Q_4 closes at the gate 40 ps before fck, but the steering delays every pulse by about 250 ps at tt and 370 ps at ss_hot, so Q_4's charge still flows into the capacitors for 260 to 380 ps after fck. Its sense line is also still high in slot 1 of the next frame. We ran zero-skew decisions of the offset bench deck with sel4 in place of sel2 (schematic, no mismatch, internal nodes saved, copies of the netlist outside the repository).

## Crossing and strobe
With the crossing and the strobe taken on fck (and the gates then closed on a delayed mckd), the crossing turned to crossed in the middle of frame 2's Q_4 at the pump, which moved Cs_a - Cs_b by +78 mV in place of about -372 mV, and the latch strobed while the last Q_4 of the window was still in the pump.

The crossing and the strobe now wait for fckp, fck through four gates, which scale with the steering's delay. The crossing turns to crossed on chop_r and fckp together, and turns back to straight on chop_r alone, because frame 7 has no Q_n and Q_1 of frame 8 follows closely. In a channel-4 run at tt on the design as it now stands, frame 2's Q_4 then moved Cs_a - Cs_b by -289 mV, as frame 1's did (-290 mV), and the strobe came after the last pulse of the window.

## Select
At the same frame edge the select moves sense4 and psi4 onto the gate that forms Q_n. At tt the pass-gate enables switched 99 to 107 ps after chop_r, psi_a fell about 160 ps after them, and mckd rose in slot 1 before it did (fck at 7902 ps, the enables at 8060 to 8068 ps, mckd at 8174 ps, psi_a at 8226 ps). The gate saw sense4, which is still high in slot 1, with channel 1's stale psi and formed a pulse of about 300 ps, which moved Cs_a - Cs_b by -330 mV. A psi path four times stronger and enables twice as strong moved psi_a by about 10 ps, because psi_am itself falls only as the slow complement of chop reaches the enables. At ss_hot the chop flop took about 216 ps and the select settled 308 ps after fck (one decision with a 140 ps latency), while mckd rises 272 ps after it.

## Where it stands
Channel 4's decisions are wrong at every corner (Cs_a - Cs_b about -450 mV at zero skew at tt). The select must be settled, or psi_a held low, before mckd rises in slot 1, and that is not done. No testbench makes a channel-4 decision yet, and the case is listed in signoff/pending.

The runs of this note were made on branches that were never merged into main (the revised phase path, or the chopped detector, run beside the macro), so a clone of main cannot repeat them.
