# Whole-macro operating point failed at ss_cold

The trim bench at ss_cold stopped before its first time point: dynamic gmin stepping, true gmin stepping and source stepping all failed, the transient operating point ended in 'timestep too small' and every node read NaN. tt, ss_hot and ff_cold started normally, and so did ss at 27 C.

Each block alone found its operating point at ss_cold (clkdiv4 with mck and rstb low, skew_detector with its inputs low, one dcde with its phase driver and route). Two pairs did not: clkdiv4 with the four channels and routes, and clkdiv4 with the detector. With 1 Tohm from every node to ground (rshunt) both pairs and the whole macro solved at once, and the nodes that the shunt had to define were the hold node behind each open sampling switch (0.29 V where the switch was off), Cs_a and Cs_b with their reset gates open (0.23 V), and the middle nodes of stacked off transistors in the retiming flops and pulse gates.

Cause: at -40 C on the slow corner these nodes see only the leakage of off transistors, far below the solver's gmin, so the Newton steps that remove gmin do not close.

Fix: the trim bench sets rshunt=1e12. On Cs it drifts about 0.2 uV over a nine-frame window, against about 6 mV a ps of skew, and it is far below the on resistance of any switch. The operating point at ss_cold then converges in gmin stepping.
