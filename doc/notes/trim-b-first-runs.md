# The revised macro's first trims at tt stop 4 to 5 ps past balance

The whole revised macro (wavealign_b with clkdiv4_b, dcde_b, skew_detector_b and trim_engine_b) was trimmed at tt with the trim_b bench, channel 2 from code 16 against the −8 ps route (schematic, `signoff sim ... trim_b --corner tt`). Both runs converged with a real dither, but each stopped well past balance.

| Commit | Code | First dither | Residual, ps | Power, mW | Latency in the macro, ps | CPU, min |
|---|---|---|---|---|---|---|
| 69bc5be | 26 | decision 12 | +4.19 | 2.97 | 42.4 to 46.6 | 49.5 |
| e965d9e | 27 | decision 13 | +5.44 | 3.06 | 42.3 to 47.8 | about 65 |

On its own offset bench the same detector flips at +0.6 to +1.3 ps at tt, so the bench explains only part of the residual. Three differences between the bench and the macro are known and not yet measured in the trim. The macro's latency is 42 to 48 ps, below the 58 to 66 ps of the phase benches. The new code lands 150 ps into frame 1, shortly before channel 2's first Q_n, not a frame before the window. And e965d9e still has the race between the fck-rising retiming flops and the engine's levels, which 557416f removed. The cause is open, and the trim must be run again on the head of main, with the frames' steps of Cs_a − Cs_b printed for the first and the last decision.
