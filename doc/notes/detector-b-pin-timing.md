# Per-gate detector: the benches counted the input pass gate twice

The phase edge table gives mckd's and sense's edges where the phase path's testbench meets the pulse gates, after the held-on pass gate (chop_mckd_pass for mckd, the select's pass gate for sense). The detector's offset and hold benches applied those edges at the detector's pins, so the pulse gate saw them a second pass gate later and slower. At ss_hot that pushed the pulse gate's inputs late and slow enough that no pulse reached the pump, which hid every other result at that corner.

The table keeps its meaning (edges at the pulse gate), and the benches now work back to the pins. Before the decisions, each bench runs frames 0 and 1 three times and measures mckd and channel 1's sense at the pins and at gate a's inputs. After each run the pin edges are moved earlier by the gate's error against the table, and each pin's 10 to 90 % time is scaled by the table's time over the gate's, never below the bench's 24 ps. Slews are measured from 20 to 80 % and scaled by 4/3, because mckd at the slow corners does not settle within its half period. The pins keep the table's mckd levels, so the gate's mckd swing is a little narrower than the table's.

| Corner | Commit | Pin to gate, mckd rise / fall | Pin to gate, sense rise / fall | Gate 10 to 90 %, mckd rise, against the table |
|---|---|---|---|---|
| tt | c63bea6 | 49.1 / 58.8 ps | 46.0 / 40.5 ps | |
| ss_hot | f39423e | 75.9 / 65.4 ps | 88.4 / 66.1 ps | 204.6 ps against 171.0 ps |

The tt row is offset_b2's second pass and the ss_hot row hold_b2's third (schematic). At ss_hot the third pass still left mckd's rise 34 ps slower than the table with its pin at 66 ps, and the other three edges within 11 ps. The bench applies the correction from that pass without running it again.

With the pins placed this way, the pulses reach the pump at ss_hot (hold_b2, ss_hot, f39423e). Each capacitor steps by 9 to 28 mV in a frame without the channel's pulse, and Cs_a − Cs_b moves by about 126 mV in frame 3 and 139 mV in frame 7.
