# The trim at tt ended 2.3 ps late

The first whole-macro trim at tt that ran to the end stopped at code 27 with +2.31 ps left, while the offset bench put the nominal detector's flip at -0.72 ps. That run used reltol 1e-3 over the configuration's 1e-4 with a 20 ps print step, and the engine of that time, which held pd high from reset and waited 40 frames after pd fell before the first window.

Two things changed before the next run to the end, and both can move the result. With reltol 1e-3 and a 20 ps step the pump charge of each pulse is integrated over steps as long as its edges; for one decision of the detector alone that moved the result by about 0.25 ps against a 5 ps step (offset bench, single decisions at tt). And with pd high from reset the detector's bias had to recover from power-down during the first decisions, which its 40 pF cascode-level decoupling stretches to an estimated 0.4 to 0.8 us, far beyond the 40-frame hold.

Fix: the trim bench keeps reltol 1e-4 (which it needs anyway to run to the end) and a 5 ps step, and the engine keeps pd low outside mission mode. The trim then ended at code 25 with +0.49 ps left (dither at decision 11), and at ff_cold at code 22 with +0.23 ps (CI run of the schematic, before rshunt was added). Which of the two changes removed the late end was not separated; the slow recovery from pd stays listed under detector_budgets, and the production run from pd high is not built yet.
