# At ss_hot and ss_cold the detector sees no pulse and the trim stops at once

The trim bench at ss_hot (schematic; first CI run, stopped before its end, before rshunt was added; the final CI run with rshunt gave the same code and residual) ended after two decisions: channel 2 went 16, 17, 16, the engine took that as a dither, and the residual stayed at -13.28 ps (route skew -13.26 ps, from the -8 ps route at tt). Cs_a and Cs_b did not move in the first window (0.000 mV apart at the strobe) and moved 0.128 mV apart in the second, against about 80 mV that 13 ps should give. The first decision came from the latch's own offset and pointed the right way, the second pointed the wrong way.

Cause: the bench printed a phase latency (mckd rise to the sense line) of 276 to 290 ps at ss_hot, against 157 to 159 ps at tt and the plan's window of 120 to 210 ps. Q_n closes on mckd's fall 312.5 ps after its rise, so a pulse that opens 280 ps late is about 30 ps wide, shorter than its own edges, and the pump steers almost no charge. The route's rsil and cmim at their worst-case corners, the phase driver and gate driver at 1.08 V and 85 C all add up, and the mckd replica, which runs 34 to 37 ps early at the slow corners, takes that much more off the pulse.

At ss_cold the same happened: latency 250 to 261 ps, code 16, 11.31 ps left, dither at decision 2 (final CI run, schematic).

Fix: not made yet; it belongs to the corner work on the phase latency (the replica's delay element rate, the phase driver and the sense line), which is listed in signoff/pending. The convergence figure of this run, a dither at decision 2, meets its row only because the engine's dither rule sees 16, 17, 16; the residual of 13.28 ps is what shows the failure.
