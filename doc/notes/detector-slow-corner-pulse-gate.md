# The shared pulse gates and the slow-corner pulse

At ss_hot the sense line can rise up to 176 ps after mckd (dcde testbench, code 31 and a +9 ps route), and the select's pass gate adds about 45 ps, so sense_a may reach the NAND3 only about 90 ps before mckd falls. We ran zero-skew decisions of the offset bench deck at ss_hot with internal nodes saved (schematic, copies of the netlist outside the repository). With a 160 ps sense latency q_a swung fully but rose only as mckd fell. With 176 and 190 ps nothing reached the pump in any frame, and at 190 ps qb fell only to 0.61 V.

## Attempts that were not kept
A path of three stages from sense to the cascode gates (the NAND3, then an inverter and a pass gate for the two polarities, then the cascode drivers) made it worse. The NAND3 output then carried both copies and their keeper, q_a peaked at 0.13 V at 160 ps, and a 20 um stack with lighter copies still peaked at 0.41 V.

Closing the gates on a copy of mckd two gates late passed the pulse at 190 ps, with the cascode gate low for 270 ps. It cost too much elsewhere. The copy also rose late, so at low codes, where the sense latency is 30 to 60 ps, the pulse would have opened on mckd and not on sense. psi, which the divider drops about 110 ps after mckd at tt, then fell before the late closing edge (psi_margin of -5 to +2 ps at tt), and fck came only 7 to 14 ps after Q_4 closed (clkdiv4 testbench, schematic). A gate with mckd and its late copy in parallel in the stack and in series above it kept the early opening. In the clkdiv4 testbench (schematic) the late copy then fell 125 ps after mckd at tt, 82 ps at ff_cold and about 155 ps at the slow corners, while fck rose only 89 ps (tt) and 63 ps (ff_cold) after mckd's closing fall in slot 4, so fck_margin went to -34 and -18 ps. Two more long inverters in the divider's psi path put psi's fall 238 ps after mckd at tt but 440 ps at ss_hot, past the next mckd rise (psi_clear -127 ps). With the delay the pulses at the pump also grew to about 320 ps at tt, and Cs_a and Cs_b came within 5 mV of the 0.35 V headroom limit.

The closing delay, psi's fall, fck and the select's settling share the 312 ps of mckd's low half, and at ss_hot the chop flop and the select alone took 308 ps of it in one decision with a 140 ps latency (note on channel 4 at the frame edge). The timing of the frame edge must be planned again as a whole: a later closing edge needs a later psi and fck, and a later fck needs a select that settles within about 200 ps at ss_hot.

## Where it stands
The gates close on mckd itself, as in the second chopped cut (on the chopped detector's branch, which was never merged into main). At ss_hot with a 160 ps sense latency the offset bench's zero-skew decision moved Cs_a - Cs_b by -116 mV, because the pulses arrive cut, and at ss_cold with 170 ps and at ss_hot with 176 ps no pulse reached the pump (offset bench and decks of it, schematic, no mismatch). The hold testbench, with 150 ps of latency behind its own drivers, saw no pulse at either slow corner.

These runs were made on a branch of the chopped detector that was never merged into main, and the decks with saved nodes were copies outside the repository, so a clone of main cannot repeat them.
