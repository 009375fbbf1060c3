# The offset bench moved with its print step

One decision at zero skew at tt gave Cs_a - Cs_b = +0.33 mV with a 10 ps print step, -6.90 mV with 5 ps, -8.05 mV with 2.5 ps and -8.19 mV with 1.25 ps. A gain of about 11 mV/ps makes the 10 ps result wrong by 0.8 ps. The charge of each pulse is integrated over edges of about 25 ps, and ngspice caps its step at the print step, so the coarse step misplaces the edges.

The offset bench first ran with a 2.5 ps print step, which lay 0.14 mV (about 0.01 ps) from the 1.25 ps result. On the final detector the same decision gave +4.56 mV with 1.25 ps and reltol 1e-4, +4.55 mV with 2.5 ps, +4.58 mV with 5 ps, +4.53 mV with 5 ps and reltol 1e-3, +7.23 mV with 20 ps and +8.88 mV with 10 ps and reltol 1e-3 (single decisions at tt, run directly in ngspice). The bench now uses 5 ps with reltol 1e-3, which took 99 s against 149 s for 2.5 ps with 1e-4. The whole-macro trim bench uses the same 5 ps step for the same reason.
