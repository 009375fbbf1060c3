# Holding the bias decoupling through power-down

Three problems came up while we made the decoupling of vcp and vcn keep its charge through power-down. All figures are from the schematic.

The 40 pF MOS capacitors could not hold a level. Switched off vcp and vcn with pd high, the one on vcn lost 8 mV in a us at tt (settle bench, build/s2/tt). An operating point of the parts alone showed why: the lv NMOS capacitor draws 0.40 uA through its gate at 0.94 V (0.60 uA at 85 C) and the PMOS one 0.10 uA, while the off switches leak a few pA. The held part is now cap_cmim (17 plates of 40 by 40 um on each level), which leaks nothing in the model. It takes about 27,000 um² for each level in place of 4,000 um².

Tied back 15 ns after pd fell, the decoupling took up an error of nbias. When the levels are parked, the mirror drains fall and their gates take charge from nbias, which drops by about 50 mV and comes back when the drains rise. The bench current then ran into nbias alone for the 5 ns that vcn needs to rise, and nbias overshot its level by about 20 mV, with vcp following. The decoupling took 1.6 mV of this and needed 100 frames to lose it (2.0 mV at 40 frames, tt, build/s3/tt). We now close the decoupling switches about 60 ns after pd falls, and the bench current waits for vcn while the decoupling is held. tt then gave 0.29 mV at 40 frames and ss_hot 0.41 mV (it had been 1.09 mV at ss_hot with the late switches alone).

The first version of the vcn gate for the bench current switched it on vcn alone. That closes a loop (vcn switches the current that sets nbias, which sets vcp and then vcn), and a start with empty decoupling stayed in its state of no current for 2000 frames (diagnostic copy, tt, build/d3). The gate now acts only while the decoupling is held. In steady state the current follows park alone, so the bias has no loop.

With the parking delayed by the same 60 ns as the decoupling, the hold bench measured the pump still running 22 ns after pd rose (592 uW at tt, build/h4/tt). The delay element is now asymmetric. It follows pd's rise within a few ns and its fall 60 ns late.
