# Divider power above its share

The divider and its replicas draw 0.763 mW at tt against a share of 0.6 mW (clkdiv4 testbench, schematic, one frame). A run with one supply per group gives, in uW:

| Group | Power |
|---|---|
| phase_driver copy on mckd, with the four pulse-gate inputs and wire | 201 |
| dcde on mckd | 112 |
| clock gate and drivers | 91 |
| two master and two slave latches | 60 |
| mckd replica latch | 58 |
| psi inverters and their loads | 56 |
| two psi dcde | 49 |
| fck buffer and its load | 45 |
| phase buffers | 35 |
| mckd buffer | 35 |
| taps | 20 |

The two cells in the mckd path run at 1.6 GHz and take 0.31 mW on their own, so the rest would have to fit in 0.29 mW with the detector and phase loads included. The fck buffer already shares the mA replica dcde with psi2 to save one dcde. With the pulse gate now drawn in the detector (4 um NMOS and 2 um PMOS on each input) the divider draws 0.865 mW at tt. This is still open.
