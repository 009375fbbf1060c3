# Phase latency against its window at the corners

The latency L from mckd rising to sense rising at the pulse gate must stay within 120 to 210 ps at every corner, code and route skew up to 12 ps either way. The dcde testbench gives these figures at route skew 0 (schematic).

| Corner | L at code 0 (ps) | L at code 16 (ps) | L at code 31 (ps) |
|---|---|---|---|
| tt | 134.4 | 149.9 | 164.4 |
| ss_hot | 214.7 | 234.3 | 252.6 |
| ss_cold | 190.4 | 209.3 | 227.1 |
| ff_cold | 83.0 | 96.5 | 108.9 |

The window is missed at ss_hot, ss_cold and ff_cold. What the replica does not cancel is the extra load on the phase_driver, the route wire, the two-inverter gate driver and the sense line. These are transistor delays and an rsil wire, and they scale by about 2.4 between ff_cold and ss_hot, while the window allows 1.75. No sizing inside the dcde, the phase_driver or the route testbench fixes this. It needs the mckd path to carry a copy of the gate driver and a wire like the route, or a pulse gate that tolerates the spread. The problem is still open.
