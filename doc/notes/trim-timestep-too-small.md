# Whole-macro trim stopped with 'timestep too small'

The trim bench at tt first ran with reltol 1e-3 over the configuration's 1e-4, to save time, and a 5 ps print step. It stopped at 327.37 ns, in decision 11 of channel 2, with 'timestep too small ... trouble with node vdd#branch', just after p had latched high; the engine had reached code 26. The same setting with a 20 ps print step had run to the end once, so the failure depends on where the solver's steps happen to fall, not on one broken device.

Cause: the looser tolerance lets gear's step control take steps that the kit's MOS models then cannot close, a known trap of the kit in ngspice. The runs with reltol 1e-4 made so far (30 ns check runs, the hold bench) have not stopped; the whole run at 1e-4 is the CI's trim bench.

Fix: the bench no longer overrides the configuration's method=gear reltol=1e-4. Over the first 30 ns at tt, run directly in ngspice, 1e-4 took 459 s with a 5 ps print step and 467 s with 20 ps, against 230 s for 1e-3 with 20 ps, so a whole run costs about twice the CPU time (about 15 s a simulated ns). The bench's time-out rose from 150 to 240 minutes to hold it.
