# Divider error under device mismatch

The clkdiv4 testbench runs without mismatch and gives a divider error of 0.01 ps at tt. Six runs with the kit's tt mismatch models (seeds 1 to 6, schematic, outside signoff) gave 14.5, 6.7, 5.1, 3.3, 10.7 and 7.2 ps. The slave pass gates, keepers, output inverters and phase buffers are small, and the pass-gate node rises over about 100 ps, so a few mV of threshold offset in each stage moves the edge by more than a ps.

Scaling the slave pass gates to 0.8 and 1 um, their output inverters to 1 and 2 um and the phase buffers to 2 and 4 um only brought the same seeds to 2.8 to 10.7 ps, for 0.12 mW more. Clocked-inverter latches gave 1.5 to 7.3 ps. Neither is in the design.

The trim takes out a static divider error, but the 3 ps that the dcde range keeps for it does not cover these figures. This is still open.
