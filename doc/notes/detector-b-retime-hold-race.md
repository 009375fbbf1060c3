# Per-gate detector: the fck-rising retime flops took the engine's levels a frame early

At ss_hot the hold bench for channel 2 stopped at a1's break in frame 2, because gate a's idle pull-down never engaged, and gate a's channel 2 enable showed no rise after frame 3's edge. We reran the bench's deck (hold_b2, ss_hot, commit c9f7fa1, schematic, timing from the phase edge table) with the retime clocks and flops saved. The engine moves its levels 150 ps after fck rises, and they reached the flops' d pins 153 ps after fck's 50 % point. The clock pair of the fck-rising flops (fr_i) rose only 277 ps after fck, because fck itself has a 284 ps edge at ss_hot and the pair's NOR and inverter drive seven flops. So every fck-rising flop took the level that the engine had just set. an_r rose 460 ps into frame 2 instead of frame 3, while a1 was still on, so gate a never went idle and its channel 2 enable was already high when frame 3 began. bn_r rose in frame 0 instead of frame 1 for the same reason.

The flops on fck falling, fckq rising and fckq falling are safe, because those edges come 590 ps or more after the levels move.

We now take each level that an fck-rising flop needs (an, bn, cross, stb and the three channel selects) on fck falling first, into a flop of its own with its own clock pair, and the fck-rising flop takes that copy. The copy changes about 1.4 ns after fck rises, so the rising edge has more than a nanosecond of hold and setup margin at every corner, and the control table's edges stay where they were. The benches start the new flops at the levels of the strobe frame before (stb and the selected channel high).

| Commit | Timing at the pins | a1 off in frame 2, idle_a | an on in frame 3, channel 2 enable | Pulses |
|---|---|---|---|---|
| c9f7fa1 | table | never rises | already high | lost |
| 557416f | table | rises 424 ps after fck falls | rises 467 ps after fck rises | lost |

Both rows are hold_b2 at ss_hot (schematic). The pulses that are still lost at 557416f come from the input timing, which placed the table's edges at the pins and not at the pulse gate (see the note on pin timing).
