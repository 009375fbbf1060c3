# The bias needs hundreds of frames to recover from power-down

The settle bench runs the bias with the loads it has in the detector (steering drivers at rest, pump gates, the capacitors in reset and the vcm divider), lets pd fall, and compares nbias, pbias, vcp and vcn with a second copy of the same network that stays on from its operating point. 40 frames after pd falls, where the engine ends its reset hold, every level was still far from its final value, and the last level to stay within 1 mV did so only after hundreds of frames (schematic, settle bench, commit 9052ff1):

| Corner | Largest error at 40 frames | Level | Frames to stay within 1 mV |
|---|---|---|---|
| tt | 943 mV | vcn | 816 |
| ss_cold | 889 mV | vcn | 618 |
| ss_hot | 915 mV | vcn | 742 |
| ff_cold | 887 mV | vcn | 910 |
| ff_cold_wcs (crossed) | 890 mV | vcn | 912 |

Cause: the recovery is a chain. nbias charges an estimated 6 to 7 pF of mirror gates from the 20 uA bench current, vcp falls from vdd with the constant 50 uA of its sink into about 40 pF, and vcn can rise only once vcp has turned its PMOS on. The last millivolts settle with C/gm of the diode on each level, about 0.2 us for 40 pF and the 0.2 mS of a 50 uA diode, so ss_cold is not the slowest corner. A trial that parked vcp at vss and vcn at vdd in power-down (diagnostic copy) brought the error at 40 frames down to 109 mV at ss_cold but still needed 403 frames for 1 mV.

A longer hold alone does not settle the levels for the trim. In the window, the drivers draw the gate charge of the cascodes from vcn and dump it into vcp, which is a load (estimated at about 15 uA) on each level that is absent in the reset frames. The tt trim started from the operating point with pd low, at the final levels of the settle bench (0.285 V and 0.946 V), and the windows then moved vcp from 0.286 to 0.376 V and vcn from 0.946 to 0.845 V over 300 ns, so the levels that the hold settles to are not the levels that the windows run at.

Until the levels are fixed, the engine must hold reset for at least 913 frames after pd falls to cover every corner run so far (619 at ss_cold alone). Fix: not made. The committed bias parks vcp and vcn at the rails in power-down (for the power-down current) and keeps its 40 pF of decoupling, so the bias_settle row fails at every corner. Holding the levels within 1 mV needs the cascode gate charge kept off vcp and vcn, or a driven level with its own stability row.
