# Channel 4 decided far off at tt

The macro's benches used to trim and decide channel 2 only. The trim_34 bench trims channels 3 and 4 one after the other at tt, against routes of -5 and +4 ps, which balance near codes 21 and 12 with the detector idle. On 53666b6 channel 3 trimmed to code 21 with -0.26 ps left, but channel 4 stepped down at every decision to code 2 and froze at code 3 on a dither at decision 15, with -8.51 ps left (schematic, `signoff sim signoff/wavealign.toml trim_34 --corner tt`, with the bench of 8b5cba3).

## What a decision looks like

The decide benches run one decision of one channel at zero route skew from code 16 in the whole macro. They print Cs_a - Cs_b at the strobe and the step of each window frame, taken between fck rises (schematic, `signoff sim signoff/wavealign.toml decide_2 decide_3 decide_4 --corner tt`). On the circuit of 53666b6:

| Channel | At the strobe, mV | Frame 1 | Frames 2 to 4 | Frame 5 | Frames 6 to 8 | Frame 9 |
|---|---|---|---|---|---|---|
| 2 | +1.77 | -7.1 | -6.6 to -5.6 | -172.2 | +7.4 to +6.0 | +179.3 |
| 3 | +0.20 | -7.3 | -6.7 to -5.7 | -172.8 | +7.0 to +6.0 | +179.4 |
| 4 | +19.15 | +171.2 | -4.0 to -3.4 | -177.4 | +9.8 to +8.2 | +9.6 |

Q_4 closes at the select about 50 ps after the fck rise, so its charge counts in the next frame and channel 4's single pulses show in frames 1 and 5. The select still passes the right pulses, eight of each kind. Channel 4 alone leaves about 19 mV at zero skew, about 3 ps at the bench's gain.

## Causes

psi fell early for channel 4. The divider had one replica chain a master, and psi1 and psi4 came off it through one more inverter than psi2 and psi3. The four psi falls lay 72 to 110 ps after the mckd fall of their slot at tt (clkdiv4 bench), and psi4 came first. Copies of the decide decks with the divider's and the select's nodes saved, outside the repository, showed the rest. In the macro psi4 fell about 104 ps after mckd and psi1 about 123 ps, while the pulses were still closing (125 to 150 ps after mckd at the select), so psi4's pmos helped to close Q_4. Q_4 came out 1.5 ps narrower than Q_1 at the select, worth about 10 mV.

The pump kept part of each pulse for a slot. The 80 by 2 um source and the 38 by 4 um sink put large junctions on the shared nodes ps and ns, which recover through the dump cascode, and a slot after a pulse ps still sat about 5 mV high. Channel 2's Q_n follows Q_1 by one slot, and channel 4's Q_1 follows Q_n by one slot, so the two channels take this with opposite signs. The note on the pump's shared-node memory found the same in the chopped detector.

## Fix

Every psi now has its own chain (tap, delay element at code 0, slow inverter, three driver stages) from the master output that rises where that psi falls, with equal loads on every chain and fck buffered off the psi4 chain. In the clkdiv4 bench the four psi falls agree within 0.1 ps and lie 111 ps after the mckd fall at tt, 75 ps at ff_cold, 228 ps at ss_cold and 274 ps at ss_hot, which leaves 56 ps before the next mckd rise there. The divider draws 0.70 mA in place of 0.64 mA at tt.

The pump's source is now 20 by 0.5 um and its sink 9.5 by 1 um, and every mirror device has the length of the device it sets.

Cs_a - Cs_b at the strobe in mV, decide benches, schematic (`signoff sim` at tt and at ff_cold):

| Channel | tt, 53666b6 | tt, 8b5cba3 | ff_cold, 8b5cba3 |
|---|---|---|---|
| 2 | +1.77 | +3.00 | +5.11 |
| 3 | +0.20 | +2.75 | +3.53 |
| 4 | +19.15 | +3.26 | +1.88 |

Trims on 8b5cba3 (schematic, `signoff sim`):

| Bench, corner | Channel, code | Residual | First dither |
|---|---|---|---|
| trim_34, tt | 3: code 20; 4: code 12 | -1.21 ps; +0.12 ps | decision 6 for each |
| trim, tt | 2: code 24 | -0.44 ps | decision 10 |
| trim, ff_cold | 2: code 21 | -0.68 ps | decision 7 |

At ff_cold the trim had overshot to code 28 and +5.15 ps (note on the ff_cold overshoot), so the pump's memory was most of that fault as well. The hold and settle benches still meet p_hold, p_cleared and bias_settle at all four corners.

At ss_hot and ss_cold the trim still sees no pulse and stops at code 16 (note on the slow corners). At tt, 1.08 V and 85 C the decide_2 bench sees no pulse at the pump before and after this fix, with Cs_a - Cs_b within 0.01 uV of zero. Both are the latency fault, which this fix does not touch.
