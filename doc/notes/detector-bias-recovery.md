# The bias needed hundreds of frames to recover from power-down

The settle bench runs the bias with the loads it has in the detector (steering drivers at rest, pump gates, the capacitors in reset and the vcm divider), powers it down and lets pd fall, and compares nbias, pbias, vcp and vcn with a second copy of the same network that stays on from its operating point. With the first power-down, which parked vcp at vdd, vcn at vss, nbias at vss and pbias at vdd, every level was still far from its final value 40 frames after pd fell, where the engine ends its reset hold (schematic, settle bench, commit 9052ff1):

| Corner | Largest error at 40 frames | Level | Frames to stay within 1 mV |
|---|---|---|---|
| tt | 943 mV | vcn | 816 |
| ss_cold | 889 mV | vcn | 618 |
| ss_hot | 915 mV | vcn | 742 |
| ff_cold | 887 mV | vcn | 910 |
| ff_cold_wcs (crossed) | 890 mV | vcn | 912 |

Cause: the recovery is a chain. nbias charges an estimated 6 to 7 pF of mirror gates from the 20 uA bench current, vcp falls from vdd with the constant 50 uA of its sink into about 40 pF, and vcn can rise only once vcp has turned its PMOS on. The last millivolts settle with C/gm of the diode on each level, about 0.2 us for 40 pF and the 0.2 mS of a 50 uA diode.

Fix: the bias now keeps its state through power-down instead of rebuilding it. The 40 pF on vcp and on vcn sit behind switches, which open as soon as pd rises and close about 60 ns after pd falls. Only the small vcp and vcn nodes are parked at the rails, which turns every cascode of the pump off. nbias and pbias are no longer pulled to the rails. The bench current and the vcp branch are opened instead, so both gates float at their level. When pd falls, only the small nodes must recover, within a few ns, and the held charge goes back onto them once they have. The sequence:

| Signal | pd rises | pd falls |
|---|---|---|
| hold (decoupling open) | at once | about 60 ns later |
| park (vcp, vcn at the rails, vcp branch open) | a few ns later | at once |
| bench current into nbias | with park | when vcn is back, and from hold's fall with park alone |

Settle bench, schematic, 1 us of power-down, commit 06be6cf, runs build/s7/CORNER:

| Corner | Largest error at 40 frames | Level | Frames to stay within 1 mV | Bias power, pd high |
|---|---|---|---|---|
| tt | 0.29 mV | vcn | 24.6 | 0.047 uW |
| ss_cold | 0.23 mV | vcn | 31.3 | 0.013 uW |
| ss_hot | 0.41 mV | pbias | 30.8 | 0.031 uW |
| ff_cold | 0.43 mV | vcn | 19.5 | 0.093 uW |

Commit a439b0e, which returns vcp's MIM to vdd, gave the same figures at tt (build/s8/tt), as it must with the bench's fixed supplies. The other corners and the crossed corners were not run on it.

## How long the held charge lasts

The held vcp and vcn drift through the off switches and the MIM. At ss_hot (85 C) a diagnostic copy of the settle bench with 100 us of power-down (build/d2, on commit fb7e264, which differs from 06be6cf only in how the bench current is switched) gave 0.36 uV/us on vcp and 0.51 uV/us on vcn, so they lose 1 mV in about 2 to 3 ms. nbias (−32 uV/us) and pbias (+76 uV/us) drift faster, through the gate leakage of the mirrors, but recover within a few tens of ns. After the 100 us the error at 40 frames was 0.66 mV (pbias), within the row. Power-downs longer than 100 us were not simulated, and the other corners were not run at 85 C. Beyond a few ms the recovery tends toward a cold start.

A cold start is the case the hold does not cover: the first pd fall after the supply comes up, or one after a power-down long enough to lose the charge. With both held capacitors empty and pd high from the start (diagnostic copy, tt, commit 06be6cf, build/d3), the levels took 716 frames to settle, with 402 mV of error at 40 frames. After power-up the engine must therefore hold reset for at least 716 frames at tt. The other corners were not run for a cold start, and the first power-down design needed up to 912 frames.

## Drift through a window

The levels that the hold settles to are not the levels that the windows run at. In the window, the drivers draw the gate charge of the cascodes from vcn and dump it into vcp, which is a load on each level that is absent in the reset frames. On the hold bench (schematic, one decision, 22.5 ns from the first window frame to the strobe) vcp rose by 16.0 mV and vcn fell by 13.2 mV at tt on commit a439b0e (run build/h8/tt), against 13.8 mV and 11.1 mV with the MOS decoupling of commit f8e8aa4 (build/h0/tt). At ss_hot on a439b0e they moved by 13.4 mV and 10.9 mV (build/h8/ss_hot). The 40.8 pF of MIM is somewhat less than the MOS capacitors gave at these levels. The decision held at both corners and at ss_cold (06be6cf, build/h7/ss_cold), and at tt the detector drew 0.784 mW through the window in both runs. With vcp's MIM returned to vss, it drew 0.819 mW, because the supply then no longer got back the charge of the capacitor as vcp rose. Holding the levels within 1 mV through a window needs the cascode gate charge kept off vcp and vcn, or a driven level with its own stability row. Holding the levels within 1 mV through a window needs the cascode gate charge kept off vcp and vcn, or a driven level with its own stability row. That is not done.
