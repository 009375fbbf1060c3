# psi fell before mckd

In the first cut psi3 fell 12 ps before the mckd fall of its slot at tt (clkdiv4 testbench, schematic). The psi path (master, tap, dcde, two inverters) is two stages shorter than the mckd path (clock drivers, replica latch, buffer, dcde, phase_driver), and opening the masters on mck_b later took another stage off it.

The first inverter after each psi dcde now has a 0.3 um channel, and fck hangs on the same node with an equal dummy on the mB side. The smallest psi margin is 43.7 ps at ff_cold. At ss_hot psi falls 64.8 ps and fck rises 88.6 ps before the next mckd rise, which bounds any further delay.
