# Crossed corners

The locked corners pair slow transistors with worst-case passives and fast transistors with best-case ones, and the slow supply with the slow process. The supply, temperature and passive ranges of the specification also allow the crossings below, which CI does not run. Before the corners count as closed, the shortest bench of each block runs once at each of them with `make crossed`, which calls `signoff sim` on its own configuration (benches/crossed.toml) with the same benches and cells as the sign-off configuration and no rows. The run has no mismatch.

| Crossing | Process | Supply | Temperature | Passives (res, cap, hbt) |
|---|---|---|---|---|
| ff_hot_low | ff | 1.08 V | 85 C | bcs |
| ss_hot_bcs | ss | 1.08 V | 85 C | bcs |
| ff_cold_wcs | ff | 1.32 V | -40 C | wcs |

ff_hot_low keeps the passives of the locked fast corner and moves only supply and temperature. ss_hot_bcs and ff_cold_wcs keep the supply and temperature of ss_hot and ff_cold and swap the passives.

## Results

All figures are from the schematic, from one run of `make crossed` on effd4b5 (run folder build/crossed, 29 minutes on two cores), and the runs have no mismatch. The divider and the delay element are the ones of the first cut, the detector is the unchopped first cut with the bias of this revision, and the offset bench sets the sense 150 ps after mckd at every corner. A figure is marked in bold where it misses a row of the specification, a project row or a budget of the architecture at that crossing.

### clkdiv4

| Figure | ff_hot_low | ss_hot_bcs | ff_cold_wcs | Bound |
|---|---|---|---|---|
| divider_error_ps | 0.011 | 0.141 | 0.005 | |
| psi_margin_ps | 86.2 | 197.5 | 41.3 | at least 40 |
| psi_clear_ps | 196.6 | 75.2 | 246.6 | at least 40 |
| fck_margin_ps | 124.1 | 239.7 | 64.2 | at least 40 |
| replica_error_ps | 0.95 | **-31.8** | 1.10 | mckd tracks channel 1 |
| power_mw | 0.63 | 0.58 | 0.98 | |

At ss_hot_bcs mckd runs 31.8 ps ahead of channel 1, the same fault that the locked slow corners show (latency_window in `signoff/pending`). psi_margin at ff_cold_wcs is 1.3 ps above its bound.

### dcde

| Figure | ff_hot_low | ss_hot_bcs | ff_cold_wcs | Bound |
|---|---|---|---|---|
| max_step_ps | 1.022 | 1.205 | 0.928 | at most 1.5 (dcde_step) |
| min_step_ps | 0.992 | 1.187 | 0.855 | at least 0 (dcde_sign) |
| range_ps | 31.14 | 37.02 | 27.61 | at least 20 (dcde_range) |
| range_up_ps | 15.00 | 17.93 | 13.19 | |
| latency_code0_ps | 129.8 | 178.1 | 102.7 | 30 to 200 |
| latency_code31_ps | 161.1 | **215.5** | 130.4 | 30 to 200 |

The latency at code 31 misses its 200 ps bound at ss_hot_bcs. The step at ss_hot_bcs is also under the 1.3 ps that the revised budget asks of the slow corners, as it is at the locked slow corners.

### Detector hold bench

| Figure | ff_hot_low | ss_hot_bcs | ff_cold_wcs | Bound |
|---|---|---|---|---|
| p_held (V) | 1.0798 | 1.0798 | 1.3198 | at least 0.9 (p_hold) |
| p_after_pd (V) | 4.9e-6 | 1.4e-7 | 7.1e-8 | at most 0.1 (p_cleared) |
| pd_power_uw | **335.7** | **311.1** | **502.5** | at most 10 (pd_power) |
| detector_power_mw | 0.660 | 0.596 | 0.972 | |
| vcp_window_mv, vcn_window_mv | 16.3, -13.2 | 15.8, -12.9 | 14.3, -12.8 | |

pd_power fails at every crossing, as at the locked corners, because the retiming flops and the pulse gates keep switching with pd high.

### Detector settle bench

| Figure | ff_hot_low | ss_hot_bcs | ff_cold_wcs | Bound |
|---|---|---|---|---|
| bias_error_mv at 40 frames | 0.247 | 0.385 | 0.390 | at most 1 (bias_settle) |
| settle_frames | 23.8 | 27.4 | 28.8 | at most 40 |
| vcm_error_mv at 40 frames | 1.08 | 1.11 | 0.55 | |

The held decoupling of this revision settles within the engine's hold at every crossing, where the run on 9052ff1 needed 741 to 912 frames.

### Detector offset bench, no mismatch

| Figure | ff_hot_low | ss_hot_bcs | ff_cold_wcs | Bound |
|---|---|---|---|---|
| flip_skew_ps | **-1.684** | +0.074 | **-0.172** | mean at most 0.1 (budget); within 1.2 with 3 sigma (detector_offset) |
| gain_mv_per_ps | **6.02** | 14.91 | **4.26** | 16 I/C at least 9 (budget) |
| cs_excursion_mv | 131.3 | 113.9 | 109.5 | |
| cs_lowest_v | 0.441 | 0.447 | 0.608 | at least 0.35 |
| cs_highest_v | 0.688 | 0.671 | 0.811 | at most VDD - 0.35 |
| decisions | 3 | 3 | 2 | |

ff_hot_low gives the largest nominal offset of any corner (-1.68 ps, against -0.63 ps at tt and -0.49 ps at ff_cold on the same bench without mismatch), which alone misses the detector_offset row before any mismatch. The gain misses its budget at ff_hot_low and ff_cold_wcs, as it does at tt and ff_cold. With the sense 145 ps after mckd, which the revised phase path gives at ss_hot_bcs, the same detector gave -4.55 ps at ff_hot_low (80 ps latency) and +0.13 ps at ss_hot_bcs (offset bench on a merge of the phase path, outside the macro).

## Failures

| Bench | Crossing | Figure | Value | Bound |
|---|---|---|---|---|
| clkdiv4 | ss_hot_bcs | replica_error_ps | -31.8 ps | mckd tracks channel 1 |
| dcde | ss_hot_bcs | latency_code31_ps | 215.5 ps | at most 200 ps |
| hold | all three | pd_power_uw | 311 to 502 uW | at most 10 uW |
| offset | ff_hot_low, ff_cold_wcs | flip_skew_ps | -1.684, -0.172 ps | mean at most 0.1 ps |
| offset | ff_hot_low | flip_skew_ps | -1.684 ps | within 1.2 ps before mismatch |
| offset | ff_hot_low, ff_cold_wcs | gain_mv_per_ps | 6.02, 4.26 | at least 9 |

Nothing failed that does not fail at a locked corner as well, except the nominal offset at ff_hot_low, which is larger there than anywhere else.

The divider, the delay element and the detector are being reworked (the revised phase path and the chopped detector, both outside the macro yet), so the run must be repeated on the new blocks before the corners count as closed.
