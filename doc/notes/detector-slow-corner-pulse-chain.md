# The unchopped detector loses the slow-corner pulses in its gate and steering chain

With the revised phase path, which is kept outside the macro until the chopped detector is ready, the sense lines rise 174 to 187 ps after mckd at ss_hot, so the pulse at the pulse-gate pins is about 130 ps wide. The trim at ss_hot still left Cs_a and Cs_b unmoved in every window (code 16, 13.26 ps left), and at ss_cold the code walked down to 13 with 15.4 ps left (trim bench, schematic, `signoff sim` at each corner on a merge of the phase path into this detector).

We ran one offset decision at ss_hot with the sense latency set to 175 ps (offset bench deck, schematic, no mismatch, internal nodes saved) and timed each stage of channel 1's path:

| Node | What happened |
|---|---|
| sense1, mckd | pulse of 137 ps at the gate pins |
| q1 (pulse gate output) | rises about 80 ps after sense1, falls about 140 ps after mckd, peaks at 0.99 V |
| q1s (after the select) | peaks at 0.92 V, edges of about 100 ps |
| q1t, q1c (steering copies) | peak at 0.55 V and dip to 0.47 V, so no cascode gate switches |

The pulse gate closes late because a single 3 um PMOS on mckd must lift qb, the stack node above sense and the 15 um output inverter. Every later stage is loaded about four to one and switches in 60 to 100 ps at 1.08 V and 85 C, so a 130 ps pulse is gone after three stages.

Fix: not made in the unchopped detector, which the chopped one replaces. The chopped detector's shared pulse gates need a stronger pull-up on the closing input, and its path from the select to the cascode gates needs fewer and lighter stages, checked with 110 to 135 ps pulses at ss_hot and ss_cold.

The runs of this note were made on branches that were never merged into main (the revised phase path, or the chopped detector, run beside the macro), so a clone of main cannot repeat them.
