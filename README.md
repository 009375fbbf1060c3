# wavealign

wavealign is a hard macro on IHP SG13G2 (sg13_lv devices, 1.2 V) that trims the sampling-clock skew of a four-channel, 1.6 GS/s time-interleaved ADC. A static divide-by-4 makes the four channel phases from the master clock MCK. Each phase passes a 5-bit delay element (DCDE) and a phase driver to its route. A charge-pump detector compares the width of a pulse cut from channel n's switch-gate edge with the one cut from channel 1's, and a SystemVerilog trim engine steps channel n's code by C[k+1] = C[k] − 2P[k] + 1 from mid-code until the decision dithers. Channel 1 is held at code 16 and is the reference.

```
         +---------+ ph1..4  +------+   +--------+  route (testbench): rsil, cmim,
MCK ---->| clkdiv4 |-------->| dcde |-->| phdrv  |--> gate driver, PMOS switch gate
 rstb -->|         |         +------+x4 +--------+x4                      |
         | replica |-- psi1..4, mckd, fck ----+          sense1..4        |
         +---------+                 |        v  v  <--------------------+
                                     |   +-----------------+
  trim_engine (SV, d_cosim) <--fck---+   |  skew_detector  |<-- ibias (bench)
   c2..c4 ---> dcde                      | pulse gates,    |
   sel, rst, int1, intn, stb, pd ------->| select, pump,   |--> p
                                         | Cs a/b, latch   |
                                         +-----------------+
```

The ibias pin takes the detector's bias: 20 µA into the pin, from a source that holds the pin at the level that the bias sets, which is 0.40 to 0.51 V over the corners (0.51 V at ss, 1.08 V and −40 °C; operating point of det_bias on 137b4ec, schematic) and averages 0.40 to 0.54 V over a trim (trim benches in the CI run of abaf8e9). A PMOS mirror on the supply, as in the trim_kit bench, does this with about 0.5 V to spare at 1.08 V. The other pins: MCK (1.6 GHz, 50 %), rstb, the codes c2_0 to c4_4 and the controls sel2 to sel4, rst, int1, intn, stb and pd from the trim engine, fck and p to the trim engine, out1 to out4 to the routes and sense1 to sense4 back from the sampling-switch gates, vdd (1.08 to 1.32 V) and vss.

## Results

Every figure below comes from a simulation of the schematic (no block is drawn yet) or from the RTL testbench. The source column names the run.

| Row or figure | Limit | Result | Corner | Source (run) |
|---|---|---|---|---|
| function_typical: residual skew of channel 2 after trim | at most 3 ps | 1.37 ps (signed −1.37; 1.27 ps at the switch threshold) | tt | schematic, trim bench, the `signoff run` of `.ci/run` on a clean clone of abaf8e9 (reltol 3e-4, 5 ps step, rshunt 1 Tohm; MCK from a 30 ps pulse through 100 ohm, bench current from an ideal 20 µA source) |
| code of channel 2 after trim, from 16 against the −8 ps route | — | 23 (untrimmed skew −8.03 ps), first dither at decision 9 | tt | schematic, trim bench, the `signoff run` of `.ci/run` on a clean clone of abaf8e9 (reltol 3e-4, 5 ps step, rshunt 1 Tohm; MCK from a 30 ps pulse through 100 ohm, bench current from an ideal 20 µA source) |
| convergence: decision of the first dither | at most 24 | decision 9 (tt), 12 (ss_hot), 11 (ss_cold), 6 (ff_cold) | all four | schematic, trim bench, the `signoff run` of `.ci/run` on a clean clone of abaf8e9 (reltol 3e-4, 5 ps step, rshunt 1 Tohm; MCK from a 30 ps pulse through 100 ohm, bench current from an ideal 20 µA source) |
| power with trim running | at most 3 mW | 2.69 mW | tt | schematic, trim bench, the `signoff run` of `.ci/run` on a clean clone of abaf8e9 (reltol 3e-4, 5 ps step, rshunt 1 Tohm; MCK from a 30 ps pulse through 100 ohm, bench current from an ideal 20 µA source) |
| residual_skew at every corner | at most 3 ps | 1.37 ps (tt, code 23), 1.12 ps (ss_hot, code 26 from −13.31 ps), 0.79 ps (ss_cold, code 25 from −11.36 ps), 1.47 ps (ff_cold, code 20 from −4.85 ps), each signed negative; the ideal source holds the ibias pin at 0.40 to 0.54 V over the trim; the trim at ss_cold with a source on the supply is the residual_kit_sources row | all four | schematic, trim bench, the `signoff run` of `.ci/run` on a clean clone of abaf8e9 (reltol 3e-4, 5 ps step, rshunt 1 Tohm; MCK from a 30 ps pulse through 100 ohm, bench current from an ideal 20 µA source) |
| residual_channels_34 (project row): channels 3 and 4 trimmed one after the other, routes of −5 and +4 ps | at most 3 ps | 2.16 ps (channel 3, code 19, signed −2.16, first dither at decision 5) and 0.88 ps (channel 4, code 11, signed −0.88, decision 7) | tt | schematic, trim_34 bench, the `signoff run` of `.ci/run` on a clean clone of abaf8e9 (MCK from a 30 ps pulse through 100 ohm, bench current from an ideal 20 µA source) |
| residual_typical_low_hot and convergence_typical_low_hot (project rows): channel 2 with typical transistors at 1.08 V and 85 °C | at most 3 ps, at most 24 decisions | 2.21 ps (code 23 from −9.97 ps, signed −2.21), first dither at decision 9; phase latency 79 to 81 ps | tt at 1.08 V, 85 °C | schematic, trim bench, the `signoff run` of `.ci/run` on a clean clone of abaf8e9 (reltol 3e-4, 5 ps step, rshunt 1 Tohm; MCK from a 30 ps pulse through 100 ohm, bench current from an ideal 20 µA source) |
| residual_kit_sources (project row): channel 2 with the bench current from a PMOS mirror on the supply, MCK through sg13g2_inv_2 and sg13g2_inv_4, the engine's outputs through sg13g2_buf_2 | at most 3 ps | 0.84 ps (code 25 from −11.38 ps, signed −0.84), first dither at decision 11; 19.7 µA into the ibias pin at 0.54 V | ss_cold | schematic, trim_kit bench, `signoff sim` on 137b4ec and the `signoff run` of `.ci/run` on a clean clone of abaf8e9, with the same figures (reltol 3e-4, 5 ps step, rshunt 1 Tohm) |
| dcde_step: largest step over 32 codes | at most 1.5 ps | 1.216 (ss_hot), 1.176 (ss_cold) | slow | schematic, dcde bench, the `signoff run` of `.ci/run` on a clean clone of abaf8e9 |
| dcde_sign: smallest step | at least 0 | 1.194 (ss_hot), 1.153 (ss_cold) | slow | schematic, dcde bench, the `signoff run` of `.ci/run` on a clean clone of abaf8e9 |
| dcde_range: code 0 to 31 | at least 20 ps | 25.9 ps | ff_cold | schematic, dcde bench, the `signoff run` of `.ci/run` on a clean clone of abaf8e9 |
| detector offset without mismatch (flip of the nominal detector) | — | −0.43 (tt), −0.35 (ss_cold), −0.38 (ss_hot), −0.36 (ff_cold) ps, gains of 7.1, 14.7, 13.9 and 5.5 mV/ps; comparator threshold 0.25 ± 0.25 mV at each | all four | schematic, offset bench with no mismatch, `signoff sim ... offset --samples 0` at each corner on 3b58cc8 |
| detector_offset over 16 mismatch samples | mean ± 3σ within ±1.2 ps | not met: mean ± 3σ of the flips −17.27 to +14.66 ps (tt), −15.00 to +11.00 (ss_cold, 15 samples: sample 3 left p unsettled at 0.395 V in its third decision and gave no figure), −16.10 to +13.37 (ss_hot), −16.17 to +14.61 ps (ff_cold); single flips from −9.31 to +10.17 ps | all four | schematic, offset bench in the `signoff run` of `.ci/run` on a clean clone of abaf8e9 |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0, 0 | — | RTL, Icarus bench in the `signoff run` of `.ci/run` on a clean clone of f0d08ff |
| p_hold (project row): p through the next reset frame | at least 0.9 V | 1.1998 V (tt), 1.0798 V (ss_cold, ss_hot), 1.3198 V (ff_cold) | all four | schematic, hold bench, the `signoff run` of `.ci/run` on a clean clone of abaf8e9 |
| p_cleared (project row): p 1 ns after pd rises | at most 0.1 V | 103 nV (tt), 30 nV (ss_cold), 143 nV (ss_hot), 71 nV (ff_cold) | all four | schematic, hold bench, the `signoff run` of `.ci/run` on a clean clone of abaf8e9 |
| bias_settle (project row): nbias, pbias, vcp and vcn from their final levels 40 frames after pd falls | at most 1 mV | 0.30 (tt), 0.23 (ss_cold), 0.22 (ss_hot), 0.44 mV (ff_cold); 19.5 to 31.3 frames to settle | all four | schematic, settle bench, the `signoff run` of `.ci/run` on a clean clone of abaf8e9 |
| pd_power (project row): detector supply with pd high | at most 10 µW | not met: 400.7 (tt), 314.8 (ss_cold), 318.5 (ss_hot), 500.1 µW (ff_cold); the bias draws under 0.1 µW, the rest is the retiming flops and pulse gates still clocked | all four | schematic, hold bench, the `signoff run` of `.ci/run` on a clean clone of abaf8e9 |
| detector power with trim running | budget 0.7 mW | 0.786 mW | tt | schematic, hold bench, the `signoff run` of `.ci/run` on a clean clone of abaf8e9 |
| divide-by-4 phase error, no mismatch; phase latency L(16, 0) from mckd to channel 1's sense line; psi and fck against mckd | — | phase error at most 0.03 ps; L(16, 0) 41.3 (tt), 99.0 (ss_cold), 100.5 (ss_hot), 32.5 ps (ff_cold), and 59.9 and 35.6 ps with typical transistors at 1.08 V, 85 °C and at 1.32 V, −40 °C; mckd high 314 to 321 ps; the psi falls 47 to 207 ps after the mckd fall of their slot and 102 ps or more before the next mckd rise; fck 28 to 167 ps after the slot-4 mckd fall | all four and the two crossings | schematic, clkdiv4 bench, `signoff sim` at each corner on 3b58cc8 |
| sndr, model_code, model_residual | see the specification | not built yet (timed model) | — | — |
| flow_setup, flow_hold, flow_routing | see the specification | not built yet (OpenROAD flow) | — | — |

Rows that are not met, and every part of the specification that is not built yet, are listed in `signoff/pending`, which `make test` prints.

## Revised macro beside the current one

The revised phase path and the chopped detector with per-gate selects are in `design/` as cells of their own, with their benches, while the macro above still runs the first cut. No row reads their benches yet, so `signoff run` does not run them. `signoff sim signoff/wavealign.toml BENCH --corner CORNER` runs each one. The macro moves to them once the whole trim meets its rows at every corner, and the old cells are then removed.

| Cell or file | What it is | Bench |
|---|---|---|
| `clkdiv4_b` | the divider with static retimers and clocked keepers, mckd through mckd_delay, a phase_driver and route_replica, and one replica chain each for psi, fck and fckq | `clkdiv4_b`, `divider_match_b` |
| `mckd_delay` | two plain inverters that place the phase latency L(16, 0) | `dcde_b`, `clkdiv4_b` |
| `route_replica` | a copy of the route, gate driver and sense line in the mckd path, used by today's `clkdiv4` as well | `clkdiv4_b`, `clkdiv4` |
| `dcde_b` | the delay element resized for matching | `dcde_b` |
| `skew_detector_b` | the chopped detector: per-gate selects a1, an, b1 and bn onto two shared pulse gates, a three-stage chain to the cascodes, the output crossing and one retiming flop for each control edge; parts in `design/detector_b/` | `offset_b2`, `offset_b3`, `offset_b4`, `hold_b2`, `hold_b3`, `hold_b4` |
| `trim_engine_b` | the engine's levels for the chopped detector on the shared `trim_sequencer` | `logic_b` |
| `wavealign_b` | the top on these cells | `trim_b` |

The detector benches take the edges of sense, psi, mckd, fck and fckq at each corner from `benches/phase_edges.csv`, which `scripts/phase_edges.py` writes from a run of the `clkdiv4_b` bench.

First figures, every one from the schematic:

| Figure | Budget | Result | Run |
|---|---|---|---|
| L(16, 0), mckd rise to sense at the pulse gate | 50 to 90 ps | 66.2 (tt), 87.0 (ss_hot), 84.1 (ss_cold), 53.3 ps (ff_cold); 58.4, 73.2, 69.2 and 48.1 ps in the `clkdiv4_b` bench, which misses at ff_cold | `dcde_b` on e46bb0f, `clkdiv4_b` on 338eb0b |
| L(31, +9) at ss_hot | at most 130 ps | 119.4 ps | `dcde_b` on e46bb0f |
| delay element step at ss_hot and ss_cold | 1.3 to 1.42 ps, monotonic | 1.32 to 1.36, 1.31 to 1.355 ps | `dcde_b` on e46bb0f |
| delay element range at ff_cold | at least 24 ps | 32.3 ps | `dcde_b` on e46bb0f |
| step ratio ss_hot / ff_cold | 1.38 to 1.8 | about 1.28, not met | `dcde_b` on e46bb0f |
| psi, fck and fckq margins | each at least 40 ps | met at every corner, least 6.9 ps above its 40 ps (fckq at ff_cold) | `clkdiv4_b` on 338eb0b |
| divider rail power, tt | 1.1 mW share | 1.6 mW, not met | `clkdiv4_b` on 338eb0b |
| static channel mismatch, 3 sigma of 16 samples at tt | at most 3 ps | 11.4 ps, not met | `divider_match_b` on 7877b29 |
| flip without mismatch, channels 2, 3, 4 | within ±0.15 ps | +1.31, +1.71, +1.88 ps (tt), +2.75, +2.72, +2.86 ps (ss_hot), with the earlier fixed latencies; +0.48, +0.64, +0.84 ps (ff_cold) with the phase path's edges applied at the pins, and +0.80 ps (tt, channel 2) with the pins placed so that the pulse gate sees them (c63bea6) | `offset_b2` to `offset_b4` on a5da33d, 9152049 and c63bea6 |
| gain | comparator sigma over gain at most 0.14 ps | 3.4 to 7.0 mV/ps | as above |
| pd_power, p_hold at ff_cold | 10 µW, 0.9 V | 2.37 µW, 1.3198 V for channel 2 (least control margins 606.8 ps before a pulse and 696.1 ps after its charge) | `hold_b2` on 557416f |
| pd_power, p_hold at ss_hot | 10 µW, 0.9 V | not met: 14.5 µW, and p settles about 0.6 ns after the bench's window opens (−0.053 V) for channels 2 and 3; channel 4 stops with 'timestep too small' | `hold_b2` to `hold_b4` on f39423e |
| fck and fckq edges, 10 to 90 % | a sharp clock to the retiming flops | fck rise 62.8 (tt), 96.8 (ss_hot), 91.8 (ss_cold), 43.1 ps (ff_cold); the fck-rising flops take the engine's levels from copies on fck falling, which removed a race at ss_hot | `clkdiv4_b` on 4bef772; note on the retiming hold race |
| engine sequence for channels 2, 3 and 4 | 0 failures, 0 unknown outputs | 0 and 0 over 210 decisions | `logic_b` on 6d4d1fa (RTL) |
| whole macro trim at tt, channel 2 from −8 ps | residual at most 3 ps | not met: code 26, +4.19 ps, first dither at decision 12, 2.97 mW (69bc5be); code 27, +5.44 ps, decision 13, 3.06 mW (e965d9e); latency 42 to 48 ps (note on the revised macro's first trims) | `trim_b` on 69bc5be and e965d9e |

## Sign-off

The project needs the `signoff` command, which judges every row of the specification from the project's own benches. It is installed on the build machine and is not part of this repository. Only a run whose last line is SIGNOFF PASS is signed off. Today the run ends in SIGNOFF OPEN, because the rows listed in `signoff/pending` are still open.

The corners and rows are a copy of the locked limits in `signoff/wavealign.limits.toml`, which `signoff/wavealign.toml` includes and must not be edited.

## Use

| Target | What it does |
|---|---|
| `make typical` | runs the whole macro at tt in ngspice with the engine in d_cosim, trims channel 2 from mid-code against a −8 ps route and prints its code and residual skew |
| `make test` | builds the engine, runs the unit tests, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |
| `make logic` | the engine's self-checking Icarus testbench alone |
| `make rtl` | compiles the engine in Icarus and synthesises it in Yosys with no latch allowed |
| `make trim-pd` | trims channel 2 at ss_cold after 300 ns in power-down, outside CI, and records the figures, the commit and the CPU time in `runs/` (failures too) |
| `make crossed` | runs the shortest bench of each block once at the crossings that the ranges allow (ff at 1.08 V and 85 °C, ss with bcs passives, ff with wcs passives), outside CI; the last results are in `doc/crossed-corners.md` |

`.ci/run` calls `make test`. The tools it needs are on the build machine: `signoff`, ngspice 45 with d_cosim and Icarus support (`ivlng`), Icarus Verilog 13, Yosys with `read_slang`, Python 3 (standard library only) and the IHP SG13G2 kit under `PDK_ROOT`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `design/` | one block a file as a hand-written SPICE subcircuit, with the detector's parts in `design/detector/` and the chopped detector's in `design/detector_b/` |
| `rtl/` | `trim_engine.sv` (the shared `trim_sequencer` and the engine of today's macro) and `trim_engine_b.sv` |
| `benches/` | ngspice decks, the command benches and their measurement code, the engine testbench and its d_cosim wrapper, and `route.sp` (the routes to the sampling switches, part of the testbench) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurement code, planted faults in `tests/faults/` |
| `doc/` | `design_review.rst` and one note for each design failure in `doc/notes/` |

## Simulation time

CPU time of one run on one core, with one ngspice thread, from the runs named in the results table. The whole of `.ci/run` on a clean clone of abaf8e9 with an empty HOME took 64 min on 8 cores and 369 CPU minutes (user time) and ended in SIGNOFF OPEN, within the 120 minutes of CI on 8 cores but past the aim of 240 CPU minutes, so 2 cores would need about three hours (cpu_budget in `signoff/pending`). The runs of 8b5cba3 and 3b58cc8 below ran with up to eight simulations on the 8 cores, so their wall time stands for their CPU time.

| Bench | Simulated per run | CPU per run | Runs in `signoff run` |
|---|---|---|---|
| clkdiv4 | 9.2 ns | 44 s | none (no row reads it); `signoff sim signoff/wavealign.toml clkdiv4` runs it |
| dcde | 84 ns (33.5 frames) | about 50 s | 4 corners, and once more in a planted fault |
| hold | 60.4 ns (one decision, then pd) | about 520 s (tt) | 4 corners |
| settle | 4 µs of the bias network alone (1 µs in power-down, then 3 µs after pd falls) | 15 to 17 s | 4 corners |
| offset | 2 to 4 decisions of 28 ns and seven strobes of 3 ns a sample | 70 to 95 s a decision and 8 to 12 s a strobe, 250 to 450 s a sample (single samples outside sign-off, and the CI run, with up to 8 runs sharing the 8 cores) | 16 mismatch samples at 4 corners; `signoff sim ... offset --samples 0` gives the run without mismatch |
| trim | to the finish flag after 6 (ff_cold) to 12 (ss_hot) decisions of 27.5 ns and the frames to finish | 20.6 min at tt, 21.4 min at ss_hot, 19.9 min at ss_cold, 21.6 min at ff_cold, 16.4 min at tt with 1.08 V and 85 °C (3b58cc8, six runs on the 8 cores) | 4 corners, and tt at 1.08 V and 85 °C |
| trim_kit | to the finish flag after 11 decisions at ss_cold | 27.1 min at ss_cold on 137b4ec, with four other simulations on the 8 cores | ss_cold |
| trim_34 | channel 3 and channel 4, 5 and 7 decisions, and the frames to finish | 26.2 min at tt on 3b58cc8 | tt |
| decide_2, decide_3, decide_4 | 52 ns (one decision) | 4 min at tt | none (no row reads them); `signoff sim signoff/wavealign.toml decide_4 --corner tt` runs one |
| logic | RTL, Icarus | a few seconds | once, and once more in a planted fault |
| trim_b (revised macro) | 462 ns at tt (a hold of 40 frames after reset, 12 decisions and the frames to finish) | 49.5 min at tt on 69bc5be, with three other simulations on the machine | none (no row reads it yet) |
