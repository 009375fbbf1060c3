# Per-gate detector: the sink lost its pulses at ss_hot

With three stages from the select to the cascode gates, the first layout of the chain put the sink's cascode drivers behind a pass gate held on, which copied the pulse gate's output for the complement. At ss_hot that path was too slow. In the offset bench's first decision (offset_b2, ss_hot, commit 8bab00f, schematic) the sink moved a capacitor by 1 to 2 mV a pulse while the source moved it by 41 mV. Rerun with the pump's gates saved, the same deck showed the sink cascode's gate reaching only 0.54 V of vcn's 0.91 V during a 150 ps pulse. Its pmos pull-up works from vcn with about 0.3 V of overdrive. Widening the sink drivers and the second stage (commit 8807cf5) loaded the pulse gate's output so much that no pulse reached the pump at ss_hot (a lone pulse in frame 3 moved Cs_a − Cs_b by 5.8 mV instead of about 80 mV).

We removed the pass gate. The sink cascode drivers and the source dump now take the pulse gate's own output (qb), and the source cascode drivers and the sink dump take its inverter (qt). Each side's dump is therefore one stage away from its steered cascode, so the sink's dump turns off a stage late and on a stage late. Every pulse meets the same overlap, so it cancels in the chop to first order, but the sink now carries less charge than the source.

| Commit | ss_hot, sink cascode gate during a pulse | Flip, channel 2, ss_hot | Flip, channel 2, tt |
|---|---|---|---|
| 8bab00f | 0.54 V peak | +2.78 ps (sink nearly off) | +1.15 ps |
| a5da33d | 0.93 to 0.98 V for 170 ps | +2.75 ps | +1.31 ps |

The flips are offset_b2 without mismatch (schematic, timing from the default latency table). At a5da33d the source moves a capacitor by 46 mV a pulse at ss_hot and the sink by 32 mV, and at tt by 92 and 77 mV, so the common mode rises by about 100 mV over a window at both corners. That imbalance, and the level term it exposes, is what remains of the offset. A dump whose gate follows the same stage as its steered cascode, or one held at a fixed level just below vcn, would remove it. Neither was tried.
