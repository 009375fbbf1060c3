# At ss_cold the ibias pin needed more than the supply

The project row residual_kit_sources trims channel 2 at ss_cold with the bench current from a PMOS mirror on the supply (two 4/1 um devices, reference leg fed by 20 uA to ground), MCK from a 40 ps pulse through sg13g2_inv_2 and sg13g2_inv_4, and the engine's outputs through sg13g2_buf_2 (trim_kit bench). On 1de59ca (`signoff sim signoff/wavealign.toml trim_kit --corner ss_cold`, schematic) channel 2 ended at code 29 with +3.82 ps against 3 ps, first dither at decision 15. The bench current into the pin averaged 13.6 uA over the trim, with the pin at 0.96 V. Every other trim bench feeds the pin from an ideal 20 uA source, which follows the pin to any level, and none read the pin, so none showed it.

Cause: det_bias passes the bench current to its diode through an NMOS switch, 4 um by 0.13 um, with its gate at vdd and its source at nbias. At ss, 1.08 V and -40 C nbias is 0.50 V, so the switch has about 0.58 V of gate drive against a threshold raised by its source level, and it saturates below 20 uA. An ideal source then lifts the pin to 1.81 V (operating point), 0.73 V above the supply, and a source on the supply runs out of headroom: the mirror's output device leaves saturation and its current follows the pin. With less pump current the detector's decision near balance moved by about +4 ps.

Fix (schematic): the switch is 32 um by 0.13 um in four fingers, in det_bias and in chop_bias of the chopped detector. It stays in triode at 20 uA, and the pin sits 15 mV above nbias at ss_cold (operating point, 0.51 V); at tt, ss_hot and ff_cold, and with typical transistors at 1.08 V and -40 C, 1.08 V and 85 C or 1.32 V and -40 C, it lies at 0.40 to 0.47 V, within 5 mV of nbias. On the fix's commit the same trim_kit run gives code 25 and -0.84 ps, first dither at decision 11, with 19.7 uA at an average pin level of 0.54 V. At ss_cold the hold bench gives p_hold 1.0798 V, p_cleared 30 nV and pd_power 314.8 uW as before, and the settle bench gives bias_settle 0.23 mV in 31 frames (`signoff sim` of each at ss_cold). In the hold bench at ss_cold nbias falls from 0.498 V to 0.467 V while pd is high, and the settle bench shows it back within 0.23 mV 40 frames after pd falls.

Widths tried, by the operating point of det_bias at ss_cold with an ideal 20 uA source and with the mirror above (pin level, mirror current): 4 um 1.81 V and 15.2 uA; 8 um 0.76 V and 19.4 uA; 16 um in four fingers 0.63 V and 19.6 uA, still saturated; 24 um in six fingers 0.54 V; 32 um in eight fingers 0.52 V; 32 um in four fingers 0.51 V and 19.8 uA. The narrower fingers of the same width gave the switch a higher threshold, so the four-finger device was kept. chop_bias, at 0.48 V of nbias, needed the pin at 1.42 V with 4 um and at 0.49 V with the 32 um switch.
