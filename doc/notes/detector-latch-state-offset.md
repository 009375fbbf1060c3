# The comparator leaned toward the state of p

In a tt offset search the comparator returned p = 0 with Cs_a - Cs_b = +2.0 mV and p = 1 only from about +3 mV up. Its outputs drove the two NAND gates of the SR latch directly. Before a strobe the latch holds the last decision, so one NAND had its other input high and loaded its comparator output with its full input capacitance, while the other NAND was held off and loaded its output less. The loaded side lost the race.

Each comparator output now drives one inverter, and the SR latch sits behind the two inverters. In the next tt search p followed the sign of Cs_a - Cs_b at -0.19 mV and at +0.28 mV.
