# Per-gate detector: a pulse swung Cs too far for the source cascode

The first cut of skew_detector_b kept the chopped detector's 10.6 µm Cs_a and Cs_b and 4 by 8 µm crossing pass gates. One pulse then moved a capacitor by about 174 mV at tt, and the top of the excursion reached 0.87 V. The source's node ps sits near 1.01 V with vcp at 0.28 V, so at that level the 6 µm source cascode left saturation and the source pulse carried 5.2 % less charge at the top of the excursion than at its bottom. The chop cancels a level term only to first order, and here it left a flip of +5.33 ps for channel 2 (offset_b2, tt, commit 9542709, schematic, no mismatch, timing from the default latency table).

We made Cs_a and Cs_b 14 µm square (about 290 fF) and the crossing pass gates 6 by 12 µm, so that they drop less of the cascode's headroom. A pulse now moves a capacitor by about 92 mV at tt.

| Commit | Source charge, top against bottom | Cs excursion | Flip, channel 2 | Gain |
|---|---|---|---|---|
| 9542709 | −5.2 % | 269 mV | +5.33 ps | 5.37 mV/ps |
| 8bab00f | −2.9 % | 116 mV | +1.15 ps | 4.35 mV/ps |

Both rows are offset_b2 at tt without mismatch (schematic). The flip is still far outside its 0.15 ps budget, and the level term still exceeds the 1 % of the pump budget. The frames' steps show why. Straight frames move Cs_a − Cs_b by about −4 mV and crossed frames by about +3 mV, so the pulse-order chop leaves about 1 mV a frame. The common mode rises by 25 to 100 mV over the window, because the source's pulses carry more charge than the sink's, and the straight frames sit at both ends of that drift while the crossed ones sit in its middle. A level term that is not linear then survives the chop.
