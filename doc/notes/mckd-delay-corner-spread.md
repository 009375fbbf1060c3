# mckd_delay cannot copy the delay element

The phase latency L(16, 0) must stay within 50 to 90 ps at every corner (Budgets in the architecture document). L is the channel's phase path less the mckd path, and the two differ by the delay element alone. In the dcde_b testbench the channel's path from the phase input to the switch gate at code 16 takes 247 ps at ff_cold, 361 ps at tt, 543 ps at ss_hot and 524 ps at ss_cold (schematic, commit e46bb0f). The path spreads by 2.2 times between ff_cold and ss_hot, and L, the part of it that the mckd path does not copy, spreads by about as much. A delay in the mckd path that follows the delay element over the corners takes the same share of L at every corner and leaves that spread, while the window allows 1.8 times between its ends. The mckd delay must therefore spread over the corners by more than L does.

The first cut copied the delay element's bank driver, rhigh and output stage with four fixed bank units (commit 44269d0, dcde_b testbench). It gave L(16, 0) of 34.6 ps at tt and 22.2 ps at ff_cold, and at ss_hot mckd had no edge at the pulse gates, because the 0.6 um pull-down of the copied output stage could not follow MCK at 1.6 GHz. The delay element only sees one edge a frame, so its weak pull-down is harmless there.

mckd_delay is now two plain inverters, 1.2/2.4 um driving 1.6/3.2 um. Small gates slow down more from ff_cold to the slow corners than the delay element does, which places L inside the window. The dcde_b testbench gives (schematic, commit e46bb0f):

| Corner | L(16, 0), ps | L(31, +9), ps | Step, ps | Range, ps |
|---|---|---|---|---|
| tt | 66.2 | 91.95 | 1.16 to 1.30 | 38.1 |
| ss_hot | 87.0 | 119.4 | 1.32 to 1.36 | 41.5 |
| ss_cold | 84.1 | 113.8 | 1.31 to 1.36 | 41.5 |
| ff_cold | 53.3 | 73.5 | 0.93 to 1.15 | 32.3 |

The margins are small, 3 ps at ss_hot and ff_cold. Any change in the channel's path (phase_driver, route, sense line or the select) moves them, so the dcde_b testbench must be rerun after such a change.

The clkdiv4_b testbench, whose mckd comes from the divider's own replica retimer, gives L(16, 0) of 58.4 ps at tt, 73.2 ps at ss_hot, 69.2 ps at ss_cold and 48.1 ps at ff_cold (schematic, commit 338eb0b). ff_cold misses the window there by 1.9 ps, and ss_hot has 14 ps more room than in the dcde_b testbench. The dcde_b testbench feeds mckd_delay from a source buffer in place of the replica retimer, so the two testbenches disagree by 5 ps at ff_cold and 14 ps at ss_hot. That difference is still open, and until it is understood neither testbench alone can place mckd_delay.
