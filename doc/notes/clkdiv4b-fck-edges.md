# fck and fckq had slow edges at the slow corners

fck clocks the detector's retiming flops and the engine, and fckq the other retiming flops. Each line carries up to eight flop clock inputs, the engine input and 20 fF of wire. The engine's outputs change about 150 ps after fck crosses half supply at the engine, so a slow fck edge lets the flops on fck rising race those outputs. A clock of this kind should have an edge of 30 to 60 ps.

The first cut ended each chain in three small inverters and a 1.5/3 um buffer. In the clkdiv4_b testbench fck rose in 284 ps and fell in 258 ps at ss_hot (schematic, commit 338eb0b). A two-stage buffer of 1/2 and 4/8 um behind the same small stages still gave a 145 ps rise at ss_hot (commit b01f07b). The buffer followed the slow edge of the small stage ahead of it, so a larger last stage alone did not help.

The chain now keeps one 0.3/0.6 um delay stage and then a three-stage buffer of 1/2, 3/6 and 10/20 um. The clkdiv4_b testbench gives (schematic, commit 4bef772):

| Corner | fck rise, ps | fck fall, ps | fckq rise, ps | fckq fall, ps | Least fck or fckq margin over 40 ps, ps | Divider rail, mW |
|---|---|---|---|---|---|---|
| tt | 62.8 | 49.0 | 50.6 | 40.3 | 57.0 | 1.8 |
| ss_hot | 96.8 | 72.6 | 77.2 | 59.6 | 87.3 | 1.3 |
| ss_cold | 91.8 | 65.3 | 70.5 | 53.5 | 64.5 | 1.4 |
| ff_cold | 43.1 | 34.8 | 34.8 | 28.3 | 21.3 | 2.2 |

The margins are those of fck and fckq against the closing mckd fall and the next mckd rise, and every one of them is still met. The fck rise is still 97 ps at ss_hot, against 60 ps. In the rise at ss_hot the last stage follows the fall of the stage ahead of it, which takes about 100 ps there, so the rise is set by the taper and not by the last stage. A shorter edge at ss_hot needs a gentler taper with one more pair of stages, and that is still open.
