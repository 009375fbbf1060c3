# With typical transistors at 1.08 V and 85 C no pulse reached the pump

The project rows residual_typical_low_hot and convergence_typical_low_hot run the trim bench with typical transistors and passives at 1.08 V and 85 C, a crossing that the specification's supply and temperature ranges allow and the locked corners leave out. On 000caa0 (`signoff sim`, schematic) channel 2 went from code 16 to 31 one code a decision and stopped there out of range after 19 decisions, with +6.53 ps left and no dither. The bench printed a phase latency of 207 to 213 ps from mckd rising to the sense lines.

Cause: the mckd path of the divider carried a delay element at code 16 and a phase_driver, but no copy of the route, so the route's wire, gate driver and sense line stayed in the latency. Q_n = mckd · sense_n · psi_n closes on mckd's fall, about 300 ps after its rise, so at this crossing the pulses at the gate inputs were about 90 ps wide, left the select as runts of 0.54 to 0.82 V and never switched the steering. It is the fault that ss_hot and ss_cold showed first (note on the slow corners' missing pulses), reaching the typical process at the low supply and high temperature.

Fix (commit of this note, schematic): the mckd path now runs through dcde_replica, the delay element's bank driver and output stage with eight bank units held off in place of the bank, then a phase_driver and route_replica, so the latency is the bank's delay at the channel's code less that of the fixed load. The clkdiv4 bench gives L(16, 0) of 41.3 ps at tt, 59.9 ps at 1.08 V and 85 C, 35.6 ps at 1.32 V and -40 C, 100.5 ps at ss_hot, 99.0 ps at ss_cold and 32.5 ps at ff_cold. The output stage's pull-down is narrowed to 0.7 um so that mckd stays high for 314 to 321 ps at every one of them (270 ps at ss_hot before). mckd now falls later than before, so each psi chain gained two stages, and fck four stages tapering into a 5 um buffer. The select's enable NANDs have a 4 um pull-down, so that channel 1's enable is on before its first pulse of a window at the slow corners. With these the trim bench gives code 23 and -2.21 ps, first dither at decision 9, at 1.08 V and 85 C; the figures at the locked corners are in the README.

Steps tried on the way, with the clkdiv4 bench and one decision of the macro (52 ns, channel 2 at -8 ps), all schematic and not committed:

- mckd_delay, the two plain inverters of the revised path, in place of the delay element: L(16, 0) of 70 ps at tt but 135 ps at ss_hot. mckd rose and fell over about 120 ps there under its four pulse gates and the pulses stayed runts (0.47 and 0.65 V at the gates).
- A two-inverter buffer after the route replica to sharpen mckd: it added about 120 ps at tt, so the latency fell below zero.
- A narrower pull-down in the mckd buffer (0.4 and 0.8 um for 1.2 um): it lengthened mckd's high time, but at 0.4 um mckd lost its shape at ss_hot, and at 0.8 um the replica latch's lighter load moved mckd's rise as well.
- dcde_replica with a 0.4 um output pull-down, or a weaker bank pull-up: the bank and the output did not settle in mckd's low half at the slow corners and the next rise came 50 to 60 ps early.
- fck straight from the psi4 chain's first stage rose 4 ps after the closing mckd fall of slot 4 at tt; with a long middle stage it came 63 ps before the next mckd rise at ss_hot.
- At the slow corners channel 1's sense edge now comes 250 to 280 ps after fck, and with fck 199 ps after the slot-4 mckd fall its retimed enable rose under the first pulse of a window and of its second half: Cs_a - Cs_b stepped by -70 mV against -20 mV in the frames after it at ss_hot, a fifth of a pulse lost. Wider clock inverters in the retiming flops slowed fck itself, a wider slave NOR loaded its own input, and delay elements of the mckd kind in the psi and fck chains cut the margin at 1.32 V and -40 C to 21 ps. The 4 um NAND pull-down cut the loss to less than half (step -43 against -23 mV), and the trims with it still stopped at +1.31 ps (ss_hot) and +3.91 ps (ss_cold). The sharper, earlier fck of the final chain removed the loss (first and second steps -24.1 and -23.9 mV at ss_hot).

What is left: the latency misses the 50 to 90 ps window of the plan at ss_hot and ss_cold (above) and at ff_cold and 1.32 V and -40 C (below), because the first cut's delay element spreads by about three times over the corners; the revised delay element is built for that window. The trims' figures are in the README and signoff/pending.
