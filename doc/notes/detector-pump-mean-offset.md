# Mean offset of the detector misses its budget

The offset bench without mismatch puts the flip point at -0.72 ps at tt, against a budget of 0.1 ps for the mean (schematic, seed 1, five decisions). At zero skew the window ends with Cs_a - Cs_b = +4.5 mV, and the slope over the five decisions is 6.3 mV/ps.

A run that sent one pulse down each path from the same capacitor voltage gave both paths the same charge within 0.02 mV, so the two paths are now matched and the residual comes from the window as a whole. The charge of one pulse depends on the voltage of the capacitor it starts from, by 3 to 4 % over 100 mV, while the static output resistance of the pump gives less than 0.5 %. The chopped order cancels a dependence that is linear and the same for both paths. On the earlier design with 8 um cascodes, the four frames with channel 1 first gave -7.4 to -5.8 mV each, the three frames with channel n first gave +7.8 to +9.1 mV each, and the two frames with a single pulse differed by 7.7 mV, so what is left is the part of the dependence that is not linear or differs between the two capacitors.

The most likely mechanism is the overlap capacitance of the 0.13 um cascodes, whose gates swing by about 0.85 V while the drain sits at a different voltage at turn-on and at turn-off. This has not been confirmed. The options still open are a smaller gate swing, longer cascodes, and a smaller step per pulse. No dump buffer was added, because the dump node is not the cause: the same residual appears with ideal cascode levels.
