# Power-down left the detector's clocked logic running

With pd high the detector still drew 0.36 mW at ss_cold and ss_hot and 0.58 mW at ff_cold on the hold bench. We split its supply into one source for each instance of the detector (a diagnostic copy, 10 ns of transient with pd high from the start and every clock running) and found the current in two places. At ff_cold the retiming flops drew 168 uA and each of the four pulse gates 50.5 uA, while the bias, pump, capacitors, vcm divider, select, steering and latch together drew a few nA. At tt the total was 327 uA (392 uW).

Cause: pd clears the retiming flops, but fck still toggles their clock inverters and pass gates, and mckd, sense_n and psi_n still toggle every pulse gate, whose output swings once a frame into the select. None of this is a static current, so the operating point showed almost nothing.

A second, smaller draw came from the bias itself. With nbias off, vcp and vcn drifted to the rails through their diodes in subthreshold, and the 40 pF of decoupling on each made that a tail of tens of uA that lasts microseconds. The bias now parks vcp at vdd and vcn at vss with two switches as soon as pd rises.

Fix in the logic (not in the committed design, because the retiming and the pulse gates are being redesigned): fck is gated by pd ahead of the flops (an inverter and a NOR2 with pd), and psi_n is gated by pd ahead of each pulse gate (a NAND2 with pdb and an inverter). A diagnostic copy with both gates and the parked bias drew 68.7 uW at tt and 58.1 uW at ss_cold when measured 5 ns after pd rose, where the parking transient was still running. The hold bench now measures 22 ns after pd rises.
