# DCDE bank units behind a series NMOS switch

The first bank put each MOS capacitor behind an NMOS switch on the bank side, gated by the code bit. In an exploratory tt run on the schematic (dcde driving a phase_driver) the delay per unit fell with the weight of the bit, from 1.95 ps for bit 0 to 0.92 ps for bit 4, and the step from code 15 to code 16 was -9.5 ps.

The measured edge is the falling edge of the bank. An NMOS switch with its gate at vdd barely conducts while the bank is above vdd - vt, so a large unit delivered most of its charge after the bank had already crossed the output inverter's threshold.

We now keep the capacitor's gate on the bank and switch its channel instead, which gives the same delay per unit for every bit. In the dcde testbench at ss_hot every step lies between 1.20 and 1.22 ps.
