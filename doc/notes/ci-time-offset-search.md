# CI ran past its time limit

The whole of `.ci/run` took 2 h 10 min on 8 cores (926 CPU minutes) on a clean clone, and the project's CI stopped it at its limit of two hours, while `signoff run` was still in the spec group. The offset search took about 580 of those CPU minutes: 64 mismatch samples of five whole decisions, each 30.5 ns of the detector at 2 to 2.5 CPU minutes. Many samples also ended with no flip, because the first estimate used one design gain of 7.5 mV/ps, while the runs without mismatch give 4.5 mV/ps at ff_cold and 14 to 17 mV/ps at the slow corners, and mismatch moves a sample's gain by a further 10 to 45 %. The trim at tt took 81 CPU minutes.

Where the time goes, from ngspice's `rusage` on one decision at tt: 7284 time points and 24043 Newton iterations in 125 s, of which 1.7 s solved the matrix. Almost all the rest is the evaluation of the kit's PSP models, 5 ms an iteration for 425 MOS. The 5 ps print step sets the number of points (a coarser step moves the pump charge, see the note on the print step). KLU, trapezoidal integration, reltol 1e-2, tighter vntol and abstol, and no operating-point iteration each changed the time by under 15 % (single decisions at tt, run directly in ngspice).

Fix, in the offset bench:
- A decision starts in the reset frame, whose state the operating point already holds, and the bench sources drive the detector through resistors (30 ps edges, 100 ohm for the phases, 1 kohm for the controls, as the engine's cells drive them in the trim bench) in place of pairs of kit inverters. A decision is 28 ns of 353 MOS in place of 30.5 ns of 425, 70 to 90 s at tt.
- The flip is where Cs_a - Cs_b at the strobe meets the comparator's threshold. One whole decision at zero skew gives Cs_a - Cs_b and the common level of Cs_a and Cs_b. Short runs of the same netlist and sample (3 ns, 8 to 12 s each) set Cs_a and Cs_b by initial conditions about that level, strobe the comparator once and bisect its threshold to 0.5 mV: first six over +-16 mV, now seven over +-32 mV, because one sample of the first CI run lay beyond 16 mV. Whole decisions then follow the secant of Cs_a - Cs_b toward that threshold until the last step is under 0.2 ps; the design gain of each corner places the second decision. Every run checks that vcm and the bias levels of its operating point match the first decision's within 0.1 mV, so that all runs hold the same mismatch sample, and every decision's p must follow its Cs_a - Cs_b against the threshold.

Checked against whole-decision searches on the same samples (schematic, runs outside sign-off): tt seed 2 gave -11.55 ps against a flip between -11.59 and -11.29 ps; ss_cold seed 1 6.92 ps against 6.88 to 7.18 ps; ff_cold seed 1 12.56 ps against 12.44 to 12.59 ps; tt seed 1 11.45 ps, where the old search had p = 1 down to 11.98 ps and stopped. A sample now takes two to four decisions and the strobes, 250 to 450 CPU seconds.

With six strobes, `.ci/run` on a clean clone (commit f0d08ff, empty HOME) took 1 h 07 min on 8 cores and 483 CPU minutes, and ended in SIGNOFF OPEN; the spec group took 3948 s, its longest run the trim at tt. 63 of the 64 offset samples gave a flip, with two to four decisions each. They show why the offset row is so far off: the comparator's thresholds spread over -14.75 to +14.25 mV (and one beyond 16 mV at ss_hot), against about 1 mV for its design, and the flips over -11.8 to +12.6 ps. Both stay in the detector's rows of signoff/pending.

With seven strobes over +-32 mV, `.ci/run` on a clean clone of 20cac37 with an empty HOME took 49 min on 8 cores and 367 CPU minutes and ended in SIGNOFF OPEN. All 64 samples gave a flip; the ss_hot sample whose threshold lay beyond 16 mV flipped at -4.91 ps with a threshold of -16.75 mV.
