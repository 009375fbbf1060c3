# Whole-macro trim stopped with 'timestep too small'

The trim bench at tt first ran with reltol 1e-3 over the configuration's 1e-4, to save time, and a 5 ps print step. It stopped at 327.37 ns, in decision 11 of channel 2, with 'timestep too small ... trouble with node vdd#branch', just after p had latched high; the engine had reached code 26. The same setting with a 20 ps print step had run to the end once, so the failure depends on where the solver's steps happen to fall, not on one broken device.

Cause: the looser tolerance lets gear's step control take steps that the kit's MOS models then cannot close, a known trap of the kit in ngspice. The runs with reltol 1e-4 made so far (30 ns check runs, the hold bench) have not stopped; the whole run at 1e-4 is the CI's trim bench.

Fix: the bench no longer overrides the configuration's method=gear reltol=1e-4. Over the first 30 ns at tt, run directly in ngspice, 1e-4 took 459 s with a 5 ps print step and 467 s with 20 ps, against 230 s for 1e-3 with 20 ps, so a whole run costs about twice the CPU time (about 15 s a simulated ns). The bench's time-out rose from 150 to 240 minutes to hold it.

Later, when CI ran past its two hours, the whole trim at tt was run again at looser tolerances, each directly under `signoff sim` with one ngspice thread. With reltol 1e-3, gear and 1 Tohm rshunt, ngspice reached done but left 191 repeated time points around 240 ns and reported 'XSPICE time is behind vtime' at 297 ns, and the bench refused its data (the time column did not rise). With reltol 1e-3 and trap it stopped at 294.9 ns with 'timestep too small' on vdd#branch. With reltol 3e-4 and gear it ran clean, with code 25, dither at decision 11, a residual of 0.49 ps (0.57 ps at the switch threshold) and 2.25 mW, as with 1e-4, in 49 CPU minutes against 81. The trim bench now sets reltol 3e-4 and fails on a log that reports a step too small, an aborted run, a co-simulation out of step, or a transient that gave up other than at its stop condition (ngspice prints 'Too many iterations without convergence' after 'condition met: stop' as well).
