# Power-down left the detector's clocked logic running

With pd high the detector still drew 0.36 mW at ss_cold and ss_hot and 0.58 mW at ff_cold on the hold bench. We split its supply into one source for each instance of the detector (a diagnostic copy, 10 ns of transient with pd high from the start and every clock running) and found the current in two places. At ff_cold the retiming flops drew 168 uA and each of the four pulse gates 50.5 uA, while the bias, pump, capacitors, vcm divider, select, steering and latch together drew a few nA. At tt the total was 327 uA (392 uW).

Cause: pd clears the retiming flops, but fck still toggles their clock inverters and pass gates, and mckd, sense_n and psi_n still toggle every pulse gate, whose output swings once a frame into the select. None of this is a static current, so the operating point showed almost nothing.

A second draw came from the bias and the vcm divider. With nbias off, vcp and vcn drifted to the rails through their diodes in subthreshold, and the 40 pF of decoupling on each made that a tail of current. The bias network alone (settle bench network with pd rising, schematic, tt) still drew 52 uW 20 ns after pd rose, 37 uW after 100 ns and 7 uW after 1 us. The bias now parks vcp at vdd and vcn at vss with two switches as soon as pd rises, and the vcm divider opens at its top as well as its foot, so vcm floats near its level instead of charging its capacitor to vdd. The same network then drew 0.07 uW 20 ns after pd rose. The top switch lowers vcm by about 1 mV (0.6357 to 0.6345 V at tt). The bias has since been changed to hold its decoupling and its mirror gates through power-down (see the note on holding the bias decoupling), and its network then drew 0.047 uW with pd high at tt.

Fix in the logic, not made in the committed design because the retiming and the pulse gates are being redesigned. We tried it in diagnostic copies (hold bench, schematic, on commit 2a9c6f5, which gave 399.8 uW at tt without it). fck is gated by pd ahead of the flops, with an inverter and a NOR2 with pd feeding the clock of every flop. The pulse gates were stopped in two ways:

| Pulse gates stopped by | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| psi through a NAND2 with pdb and an inverter | 5.49 uW | 4.24 uW | 4.32 uW, decision lost | not run |
| a 12 um footer NMOS (gate pdb) under psi, and a 1 um PMOS from qb to vdd | 5.69 uW | 4.40 uW, decision lost | 4.52 uW | 6.80 uW |

Both meet the 10 uW of the pd_power row, but each lost the bench's decision (p stayed low) at one slow corner: the gated psi arrives later, and the footer slows the NAND3's falling edge. The pulse gates therefore need a power-down that adds nothing to the psi, sense or mckd path. In the chopped detector the select can do it, by holding the shared gates' psi inputs low while its enables are cleared by pd.
