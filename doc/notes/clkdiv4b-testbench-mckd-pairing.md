# The mckd pulse of a slot lags its MCK edge by more than a slot

The mckd path (clock buffers, replica retimer, mckd_delay, phase_driver, route_replica and the held-on pass gate) takes about 570 ps at tt and about 880 ps at ss_hot from the MCK rise at the testbench's pin. The first clkdiv4_b testbench took the first mckd rise after the MCK edge of slot 1 as slot 1's pulse. At ss_hot that was the pulse of the slot before, and it printed latencies of about 680 ps (schematic, commit e46bb0f). The testbench now finds the pulse of slot n as the first mckd rise after 300 ps before channel n's sense edge, and psi, fck and fckq from that pulse. In the edge table for the detector's testbenches, times are still counted from the MCK rise that launches ph1.

mckd at the pulse gates also does not reach the rails at the slow corners, where it swings from about 0.2 to 0.9 V at 1.08 V (commit 874895b). Its 10 to 90 % times are taken on the swing it reaches, and the table gives the two levels.
