# The pump's shared nodes kept part of each pulse for a slot

The chopped detector's second cut left about +6 ps of offset without mismatch at tt. Straight pairs moved Cs_a − Cs_b by about −21 mV and crossed pairs by about +14.5 mV, and the single pulses of frames 3 and 7 did not cancel either. We ran one zero-skew decision of the offset bench deck at tt with the pump's internal nodes saved (schematic, no mismatch, a copy of the netlist outside the repository) and found the cause in the source and sink nodes ps and ns.

At the end of every pulse the output cascode turned off a few ps before the dump cascode turned on, so the 160 uA of the source charged ps for that moment. ps rose by about 27 mV and ns fell by about 45 mV, and both recovered with a time constant of about 300 ps. The 256 by 2 um source and the 126 by 4 um sink put well over 100 fF on each node, and the recovery runs through the dump cascode's transconductance. The second pulse of a frame, one slot later, met ps still 10 mV high, and about 1.5 fC of extra charge on a pulse of about 32 fC is several percent. The chop does not remove it, because Q_n follows Q_1 by one slot in both states while Q_1 follows Q_n by three. Channel 3, with two slots each way, showed a third of the error, which fits.

| Change (one zero-skew decision, tt) | Sum of the frames' steps of Cs_a − Cs_b, mV |
|---|---|
| second cut as it was | −30.7 |
| steering pull-ups weakened for make-before-break only | −10.7 |
| source 64 by 0.5 um and sink 31.6 by 1 um, mirrors scaled | −5.1 |
| both | −4.3 |

The smaller source and sink took ps's memory from 10 mV to 1.5 mV a slot. They stay saturated with the same drain voltage (about 150 uA at 0.2 V against 155 uA for the long device), and their mismatch moves only the common mode, which the chop leaves alone. We kept the steering as it was, because the weaker pull-ups cost about 15 % of the charge of a pulse and gained little once the nodes were small.

## Fix
Source 64 by 0.5 um in 16 fingers and sink 31.6 by 1 um in 8, with the reference, its pmos copy and the vcp branch at the same lengths and ratios. This was on the second chopped cut, on a branch that was never merged into main. There the offset bench without mismatch put the flip at +0.77 ps at tt (gain 5.79 mV/ps) and +0.40 ps at ff_cold (6.26 mV/ps), where the second cut gave +6.06 and +3.87 ps (schematic). The gains are still short of 9 mV/ps, because the crossings carry a share of about 0.24 of the held difference. At the slow corners the pulses are cut or lost before the pump (note on the slow-corner pulse gate), so no flip was found there.

These runs were made on a branch of the chopped detector that was never merged into main, and the decks were copies outside the repository, so a clone of main cannot repeat them.
