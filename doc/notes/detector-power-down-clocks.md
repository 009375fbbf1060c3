# Power-down left the detector's clocked logic running

With pd high the detector still drew 0.36 mW at ss_cold and ss_hot and 0.58 mW at ff_cold on the hold bench. We split its supply into one source for each instance of the detector (a diagnostic copy, 10 ns of transient with pd high from the start and every clock running) and found the current in two places. At ff_cold the retiming flops drew 168 uA and each of the four pulse gates 50.5 uA, while the bias, pump, capacitors, vcm divider, select, steering and latch together drew a few nA. At tt the total was 327 uA (392 uW).

Cause: pd clears the retiming flops, but fck still toggles their clock inverters and pass gates, and mckd, sense_n and psi_n still toggle every pulse gate, whose output swings once a frame into the select. None of this is a static current, so the operating point showed almost nothing.

A second draw came from the bias and the vcm divider. With nbias off, vcp and vcn drifted to the rails through their diodes in subthreshold, and the 40 pF of decoupling on each made that a tail of current. The bias network alone (settle bench network with pd rising, schematic, tt) still drew 52 uW 20 ns after pd rose, 37 uW after 100 ns and 7 uW after 1 us. The bias now parks vcp at vdd and vcn at vss with two switches as soon as pd rises, and the vcm divider opens at its top as well as its foot, so vcm floats near its level instead of charging its capacitor to vdd. The same network then drew 0.07 uW 20 ns after pd rose. The top switch lowers vcm by about 1 mV (0.6357 to 0.6345 V at tt).

Fix in the logic (not in the committed design, because the retiming and the pulse gates are being redesigned): fck is gated by pd ahead of the flops (an inverter and a NOR2 with pd), and psi_n is gated by pd ahead of each pulse gate (a NAND2 with pdb and an inverter). The hold bench now measures power-down from 22 to 27 ns after pd rises. On commit 2a9c6f5 at tt it gave 399.8 uW without the gating and 5.49 uW with it in a diagnostic copy (schematic).
