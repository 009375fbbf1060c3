# Mismatch moves the flip point by several ps

Two mismatch samples of the offset bench at tt (seeds 1 and 2, schematic) gave a flip point of -0.38 ps and one beyond -4.9 ps. In the second case Cs_a - Cs_b was +32.8 mV at zero skew and still +2.1 mV at -4.9 ps, so the search stopped with its interval exhausted. The budget for the mismatch sigma is 0.25 ps.

The pulse paths use minimum-length devices throughout (pulse gates, pass gates, steering, cascode drivers and 0.13 um cascodes). The length mismatch of the kit (2 nm, one sigma) alone changes the current of such a device by more than 1 %, and about eight stages with both edges each sit between a sense pin and the pump. The devices on the timing path have not yet been sized for matching. The next step is longer channels and common sizes in the pulse gates, the select and the steering, together with a per-stage breakdown from a larger sample.
