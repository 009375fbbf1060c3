# The trim at tt ended 2.3 ps late under a loose solver tolerance

The first whole-macro trim at tt that ran to the end (reltol 1e-3 over the configuration's 1e-4, a 20 ps print step, the engine before mission mode) stopped at code 27 with +2.31 ps left, while the offset bench put the nominal detector's flip at -0.72 ps. The gap of about 3 ps had no cause in the circuit.

Cause: the solver setting. With reltol 1e-3 and a 20 ps step the pump charge of each pulse is integrated over steps as long as its edges; a single decision of the detector alone moved by about 0.25 ps a decision between 20 ps and 5 ps steps, and the trim sums many such windows. The offset bench had already shown the step's effect on one decision.

Fix: the trim bench keeps reltol 1e-4 (which it needs anyway to run to the end) and a 5 ps step. The same trim then ended at code 25 with +0.49 ps left (dither at decision 11), and at ff_cold at code 22 with +0.23 ps (CI run of the schematic, before rshunt was added).
