# Crossed corners

The locked corners pair slow transistors with worst-case passives and fast transistors with best-case ones, and the slow supply with the slow process. The supply, temperature and passive ranges of the specification also allow the crossings below, which CI does not run. Before the corners count as closed, the shortest bench of each block runs once at each of them with `make crossed`, which calls `signoff sim` on its own configuration (benches/crossed.toml) with the same benches and cells as the sign-off configuration and no rows. The run has no mismatch.

| Crossing | Process | Supply | Temperature | Passives (res, cap, hbt) |
|---|---|---|---|---|
| ff_hot_low | ff | 1.08 V | 85 C | bcs |
| ss_hot_bcs | ss | 1.08 V | 85 C | bcs |
| ff_cold_wcs | ff | 1.32 V | -40 C | wcs |

ff_hot_low keeps the passives of the locked fast corner and moves only supply and temperature. ss_hot_bcs and ff_cold_wcs keep the supply and temperature of ss_hot and ff_cold and swap the passives.

## Results

All figures are from the schematic, from one run of `make crossed` on commit 9052ff1 (run folder build/crossed), which took 29 minutes on two cores. The design then was the first-cut divider, delay element and detector, with the detector bias parked in power-down. A figure is marked failed where it misses a row of the specification, a project row or a budget of the architecture.

### clkdiv4

| Figure | ff_hot_low | ss_hot_bcs | ff_cold_wcs | Bound |
|---|---|---|---|---|
| divider_error_ps | 0.011 | 0.141 | 0.005 | |
| psi_margin_ps | 86.2 | 197.5 | 41.3 | at least 40 |
| psi_clear_ps | 196.6 | 75.2 | 246.6 | at least 40 |
| fck_margin_ps | 124.1 | 239.7 | 64.2 | at least 40 |
| fck_clear_ps | 210.0 | 92.6 | 255.6 | |
| replica_error_ps | 0.95 | **-31.8** | 1.10 | |
| power_mw | 0.63 | 0.58 | 0.98 | |

At ss_hot_bcs mckd runs 31.8 ps ahead of channel 1, the same fault that the locked slow corners show (the latency_window item). psi_margin at ff_cold_wcs is 1.3 ps above its bound.

### dcde

| Figure | ff_hot_low | ss_hot_bcs | ff_cold_wcs | Bound |
|---|---|---|---|---|
| max_step_ps | 1.022 | 1.205 | 0.928 | at most 1.5 (dcde_step) |
| min_step_ps | 0.992 | 1.187 | 0.855 | at least 0 (dcde_sign) |
| range_ps | 31.14 | 37.02 | 27.61 | at least 20 (dcde_range) |
| range_up_ps | 15.00 | 17.93 | 13.19 | |
| latency_code0_ps | 129.8 | 178.1 | 102.7 | 30 to 200 |
| latency_code31_ps | 161.1 | **215.5** | 130.4 | 30 to 200 |

The latency at code 31 misses its 200 ps bound at ss_hot_bcs.

### Detector hold bench

| Figure | ff_hot_low | ss_hot_bcs | ff_cold_wcs | Bound |
|---|---|---|---|---|
| p_held (V) | 1.0798 | 1.0798 | 1.3198 | at least 0.9 (p_hold) |
| p_after_pd (V) | 4.9e-6 | 1.5e-7 | 7.0e-8 | at most 0.1 (p_cleared) |
| pd_power_uw | **339.1** | **312.9** | **509.3** | at most 10 (pd_power) |
| detector_power_mw | 0.661 | 0.596 | 0.972 | |
| ibias_pd_ua | 0.009 | 0.0002 | 0.00005 | |

pd_power fails at every crossing, as at the locked corners, because the retiming flops and pulse gates keep switching with pd high (see the note on power-down).

### Detector settle bench

| Figure | ff_hot_low | ss_hot_bcs | ff_cold_wcs | Bound |
|---|---|---|---|---|
| bias_error_mv at 40 frames | **872.5** | **914.3** | **890.0** | at most 1 (bias_settle) |
| settle_frames | 755 | 741 | 912 | at most 40 |
| vcm_error_mv at 40 frames | 31.7 | 26.6 | 40.2 | |

bias_settle fails at every crossing, as at the locked corners, and ff_cold_wcs is the slowest corner seen so far.

### Detector offset bench, no mismatch

| Figure | ff_hot_low | ss_hot_bcs | ff_cold_wcs | Bound |
|---|---|---|---|---|
| flip_skew_ps | **-1.825** | **-0.171** | **-0.342** | mean at most 0.1 (budget); within 1.2 with 3 sigma (detector_offset) |
| gain_mv_per_ps | 6.19 | 14.33 | 4.25 | 16 I/C at least 9 (budget) |
| cs_excursion_mv | 135.7 | 124.5 | 104.9 | |
| cs_lowest_v | 0.437 | 0.438 | 0.602 | at least 0.35 |
| cs_highest_v | 0.686 | 0.665 | 0.807 | at most VDD - 0.35 |
| decisions | 3 | 2 | 2 | |

ff_hot_low gives the largest nominal offset of any corner so far (-1.82 ps, against -0.63 ps at tt and -0.65 ps at ff_cold), which alone misses the detector_offset row before any mismatch. The gain misses its budget at ff_hot_low and ff_cold_wcs, as it does at tt and ff_cold.

## Failures

| Bench | Crossing | Figure | Value | Bound |
|---|---|---|---|---|
| clkdiv4 | ss_hot_bcs | replica_error_ps | -31.8 ps | mckd tracks channel 1 |
| dcde | ss_hot_bcs | latency_code31_ps | 215.5 ps | at most 200 ps |
| hold | all three | pd_power_uw | 313 to 509 uW | at most 10 uW |
| settle | all three | bias_error_mv | 872 to 914 mV | at most 1 mV |
| offset | all three | flip_skew_ps | -1.825, -0.171, -0.342 ps | mean at most 0.1 ps |
| offset | ff_hot_low | flip_skew_ps | -1.825 ps | at most 1.2 ps before mismatch |
| offset | ff_hot_low, ff_cold_wcs | gain_mv_per_ps | 6.19, 4.25 | at least 9 |

The divider, the delay element and the detector's select and pump are being reworked, so the run must be repeated on the new blocks before the corners count as closed.
