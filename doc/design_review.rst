Design review
=============

Findings R1 to R10 were found in the architecture before design work, by reading and by
arithmetic, with no circuit simulation. A second reading of the architecture and the
specification added S1 and S2, again with no simulation. F1 to F13 came from the first
cut's own runs and from a reading of the revised architecture. G1 to G13 came from the
runs of the chopped cut and from one more reading of the revised timing plan. H1 came
from the first trims of channels 3 and 4 in the macro, H2 from a trim with typical
transistors at 1.08 V and 85 C, and H3 from a trim at ss_cold with the bench current
from a mirror on the supply. Each finding
below was worked into the plan. The last column names the test or run that covers it, says
where it is not met yet, or says plainly that its part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The detector strobes one frame after the engine asks, so an engine that samples p
       on its own strobe edge always uses the previous decision. At -8 ps the code goes
       16, 15, 16 and freezes with 8 ps left.
     - critical
     - The engine reads p at the end of the next decision's reset frame, and a channel's
       first read follows its own strobe. The d_cosim outputs carry 150 ps.
     - logic_bench (detector model with the one-frame latency and a stale p when pd falls),
       function_typical
   * - R2
     - With Q_1 always first, drain parasitics and output conductance give a pump offset of
       2 to 3 ps in every sample, and floating drains push the common mode by 165 mV.
     - critical
     - Cascoded source and sink steered at the cascode gates, a dump node at Vcm, and the
       pulse order chopped (Q_1 skipped in frame 5, Q_n in frame 9).
     - offset bench without mismatch at every corner (mean printed); detector_offset
   * - R3
     - A sigma of 0.335 ps leaves no room for the scatter of a 16-sample 3-sigma figure.
     - major
     - Offset sigma budget of 0.25 ps (latch 0.14, pulse gates and select 0.18, steering
       0.09).
     - detector_offset at all four corners, pending until the detector is drawn
   * - R4
     - Routes with different RC slopes give different skews at 50 % and at the switch
       threshold, so a trim at 50 % leaves up to 1.1 ps more at the real sampling instant.
     - major
     - Every route ends in the channel's own gate driver, and skew is taken at the sharp
       switch-gate edge.
     - trim bench prints the residual at 50 % and at the switch threshold and their gap
   * - R5
     - The phase latency moves about 2x from ss_hot to ff_cold, which leaves a 63 ps pulse.
     - major
     - mckd, psi and fck pass a replica of the phase path, so only the route, gate driver
       and sense line set the latency.
     - latency printed by the trim bench at every corner and by the dcde bench at codes
       0 and 31. Not met yet: the trim bench prints 250 to 290 ps at ss_cold and ss_hot,
       where the pulses vanish and the trim fails (listed in signoff/pending).
   * - R6
     - An rppd-dominated bank node scales by only 1.15 between ss_hot and ff_cold and
       misses the 16 ps needed above mid-code at ss_hot.
     - major
     - Step 1.07 to 1.3 ps at the slow corners and a ss_hot / ff_cold ratio of 1.38 to 1.65.
     - dcde bench (range up from code 16 at every corner), convergence and residual_skew at
       ss_hot
   * - R7
     - With the crossing beyond code 31, two saturated decisions look like a dither and the
       channel freezes without out_of_range.
     - major
     - A dither needs C[k+1] = C[k-1] != C[k]. Four saturated decisions on a rail freeze
       with out_of_range, which takes priority.
     - logic_bench cases beyond each rail and at 0.5 and 30.5
   * - R8
     - The mirror's gate node takes about 27 frames to recover from power-down, and the
       first window opened after two.
     - major
     - The engine holds the detector in reset for 40 frames after pd falls.
     - logic_bench (mission case: the first window comes at least 40 frames after pd
       falls). The trim bench starts with pd low from reset, so no transistor run crosses
       a fall of pd yet; the production run from pd high at ss_cold is not built yet.
   * - R9
     - make trim did not define CORNER=ss, two skews, or a skew beyond the route's range.
     - major
     - CORNER is a corner or a process alias, SKEW is exactly three values within 16 ps,
       and anything else stops with the valid choices.
     - not built yet (make trim)
   * - R10
     - The offset search and the trim runs did not fit the CPU budget of CI.
     - major
     - The trim run ends three frames after done. The offset search first took five
       decisions a sample; at 2 to 2.5 CPU minutes a decision, CI ran past its two hours.
       It now takes one decision at zero skew, seven 3 ns strobes that bisect the
       comparator's threshold in the same sample, and decisions along the secant to that
       threshold, two to four in all.
     - the CPU table in the README, and the CI time of each landing
   * - S1
     - The retimed rst rises on the fck edge on which the engine reads p. A routed engine,
       clocked later by its tree, would read p after rst had cleared it, read 0 every time
       and run the code up to 31.
     - critical
     - The SR latch is cleared by pd alone, so p holds until the next strobe. The flow
       must constrain p by the detector's earliest and latest arrival after fck.
     - hold bench (p held through the next decision's reset frame and cleared by pd); the
       flow constraint is not built yet
   * - S2
     - The skew is signed, and the rows bound only a maximum, so a trim that stops at
       -8 ps would meet the residual row.
     - major
     - The trim bench prints residual_ps as a magnitude and the signed figure beside it.
       The model's code and residual errors are magnitudes too.
     - test_trim_figures (an untrimmed -8 ps channel gives 8 ps); the model is not built yet
   * - F1
     - The mckd replica passed a delay element at code 16 and a phase driver but no route,
       gate driver or sense line, so the latency from mckd to sense_n kept the route: 276 to
       290 ps at ss_hot and 250 to 261 ps at ss_cold against a 312 ps mckd high time. The
       pulses shrank to about 30 ps, and the trim froze at code 16 with 13.3 and 11.3 ps
       left.
     - critical
     - mckd passes the replica latch, a phase buffer, a phase driver and route_replica (a
       copy of the zero-skew route, gate driver and sense line) and no delay element, so the
       latency is the channel's own delay element plus its route skew. psi and fck are
       retimed to the new mckd.
     - not in the macro yet: the revised path, built beside it, meets the latency window
       in the dcde bench at every corner, but with the unchopped detector the trim saw no
       pulse at ss_hot and ran to code 31 at tt (notes on the slow-corner pulse chain and
       on the level dependence of the pulse pairs); latency_window and residual_skew stay
       open
   * - F2
     - With mismatch on the pump cascodes alone, Cs_a - Cs_b at zero skew moved by -27 to
       +39 mV, because the shared source and sink drains jump by the cascodes' threshold
       difference each time the current is steered, and that charge is lost to the dump.
     - critical
     - The chop: the select and an output crossing swap the two pump paths between Cs_a and
       Cs_b, so every device behind the select serves each capacitor for half the window.
     - not in the macro yet: a first chopped cut beside it left a mean flip of +2.76 ps
       at tt (same note); detector_offset
   * - F3
     - Per-channel pulse gates moved Cs_a - Cs_b by -17 to +24 mV under mismatch. Four
       edges in each of two gates carry about 0.65 ps against a share of 0.18 ps.
     - critical
     - Two shared NAND3 and inverter gates behind the chop, one per pump input. The only
       per-channel device on a timing edge is the select's pass gate on sense.
     - not in the macro yet (see F2); detector_offset
   * - F4
     - The kit draws length mismatch with a sigma of 2 nm whatever the area, so a PMOS at
       0.13 um carries about 2.2 % of drive current however wide it is.
     - major
     - Timing devices before the chop are NMOS or PMOS of at least 0.2 um, and the
       divider's timing devices follow the same rule.
     - the first chopped cut's sense pass gates use 6 um by 0.2 um PMOS; the divider is
       not resized yet (divider_mismatch in signoff/pending)
   * - F5
     - With every device mismatched the comparator's threshold spread over -16.75 to
       +14.25 mV, against -0.75 to +2.25 mV with the comparator alone.
     - major
     - Find the group by make offset-groups and mend it at its cause.
     - open; make offset-groups comes with the chopped detector
   * - F6
     - The divider's phase error under mismatch reached 3.3 to 14.5 ps in six tt seeds,
       while the range above code 16 leaves 4.9 ps at ss_hot after the route.
     - major
     - Static channel mismatch 3 sigma at most 3 ps at tt, with a project row on 16
       fixed-seed samples.
     - not met: a 16-sample bench beside the macro gave mean +- 3 sigma of -14.3 to
       +25.7 ps at tt (divider_mismatch in signoff/pending)
   * - F7
     - With pd high the detector still drew 0.36 to 0.58 mW, and its 40 pF cascode
       decoupling needs an estimated 0.4 to 0.8 us to recover, against a 100 ns hold.
     - major
     - pd cuts every static current of the detector (under 10 uW), and the bias settles
       within the engine's hold, or the hold is lengthened.
     - bias_settle (settle bench), met at all four corners with the decoupling held
       through power-down; pd_power (hold bench), not met, because the retiming flops
       and pulse gates keep switching. The cold start after power-up (about 716 frames
       at tt) is open, and make trim-pd is built and not run to its end yet.
   * - F8
     - CI took 49 to 52 minutes while the slow corners ended after two decisions. Real trims
       there and the extracted detector would pass the two-hour stop.
     - major
     - The longest run at most 60 CPU minutes and the whole CI run at most 90 minutes on 8
       cores. The levers are simulated time and the count of MOS instances, not solver
       options.
     - the CPU table of the README and the CI time of each landing
   * - F9
     - With one crossing, X and Y carry a fraction (C_X + C_Y)/C of the difference held so
       far to the other capacitor, so about 11 % of the first half's pump error survives.
     - critical
     - Two crossings, straight in frames 1, 2, 8 and 9 and crossed in frames 3 to 7, with
       Q_1 left out in frame 3 and Q_n in frame 7. The crossing is break-before-make.
     - not in the macro yet (see F2); detector_offset
   * - F10
     - A 30 ps latency gives a 282 ps pulse, which at 9 mV/ps moves a capacitor by 159 mV,
       beyond the 110 mV first allowed at ss_cold.
     - major
     - The excursion is budgeted at each corner with that corner's widest pulse and supply.
     - the offset bench prints the step and excursion of Cs_a and Cs_b and their lowest
       and highest levels at each corner; Cs, the pump current and the cascode levels are
       sized with the chopped detector, which is not in the macro yet (detector_budgets,
       chop)
   * - F11
     - 15 steps of 1.07 ps give 16.05 ps above code 16 at ss_hot, against 19.4 ps for the
       route, the static mismatch and the offset.
     - major
     - A step of 1.3 to 1.42 ps at the slow corners, and make trim takes skews within 9 ps
       at tt.
     - not in the macro yet: the delay element of the revised phase path gives 1.30 to
       1.38 ps at the slow corners in its dcde bench and lands with it; the macro's delay
       element gives 1.16 to 1.22 ps there (dcde bench)
   * - F12
     - The production trim of three channels from pd high takes about 25 decisions, some
       120 CPU minutes, beyond CI.
     - major
     - Production is a make target outside CI with its result recorded in runs/.
     - make trim-pd (channel 2 at ss_cold from pd high, recorded in runs/) is built; make
       trim for three channels is not built yet (production)
   * - F13
     - A channel frozen on a rail with out_of_range counted as converged, because the trim
       bench printed the decisions until the freeze.
     - major
     - The trim bench prints out_of_range and the decision of the first real dither in the
       code sequence. A channel without one gives no convergence figure.
     - test_trim_figures (a sequence that ends on the rail, and one that never moves, give
       no convergence figure); convergence at every corner
   * - G1
     - With every control retimed on fck rising, gate A's select moved from channel 1 to
       channel 4 at the frame edge while sense_4 was still high in slot 1 beside channel
       1's psi. The gate formed a 300 ps pulse and Cs_a - Cs_b moved by -330 mV at zero
       skew (tt). Q_4's charge was still flowing when the crossing turned and the latch
       strobed, so channel 4's decisions were wrong at every corner.
     - critical
     - Each gate has its own selects for channel 1 and channel n, which break and make on
       edges at least a slot apart. The detector retimes each control with its own flop on
       one of four edges in the low halves of a frame (fck and fckq, rising and falling).
     - logic_b (the engine's level of every control in every frame, and the pulses each gate
       takes, for channels 2, 3 and 4, RTL); the hold_b benches print each control's
       margin to the nearest pulse (met at ff_cold for channels 2 and 4, failing at
       ss_hot); offset_b4 decides like channels 2 and 3. The macro does not run this
       detector yet (chop in signoff/pending)
   * - G2
     - With no delay in the mckd path, L(31, +9) reached 176 ps at ss_hot, and the select
       added 45 ps, so the pulse at the NAND3 was about 90 ps wide. No pulse reached the
       pump for latencies of 170 ps and more at the slow corners.
     - critical
     - mckd passes mckd_delay, sized for L(16, 0) of 50 to 90 ps at every corner, and a
       pass gate held on that copies the select's. The pulse chain has at most three
       stages.
     - the dcde_b bench prints L at codes 0, 16 and 31 with route skews of -9, 0 and +9 ps
       (L(16, 0) 53.3 to 87.0 ps, L(31, +9) 119.4 ps at ss_hot); not met in the
       clkdiv4_b bench at ff_cold (48.1 ps), and mckd swings only 0.23 to 0.87 V at
       ss_hot (latency_window, phase_budgets)
   * - G3
     - A 200 ps pulse moves a capacitor by about 118 mV while 1 ps of skew moves the pair
       by about 0.6 mV. The charge of a pulse changed by 5 % over 120 mV of capacitor
       level, and the pump's shared nodes kept 10 mV of a pulse for a slot, which put the
       chopped cut's flip at +5 to +6 ps at tt and flattened the ff_cold response near
       balance.
     - major
     - A budget on pump memory and level, counted in ps of pump current, and a smaller
       source and sink. The offset bench prints the charge of a pulse at both ends of the
       excursion and each frame's step of Cs_a - Cs_b.
     - offset_b prints the charge of a pulse at both ends of the excursion and each frame's
       step of Cs_a - Cs_b; not met, the level term is 2 to 6 % a pulse (chop)
   * - G4
     - The offset and hold benches put sense 150 ps after mckd and fck 212.5 ps before
       slot 1 at every corner, while the divider gives 250 to 290 ps of latency at the
       slow corners and fck only about 89 ps after the mckd fall at ss_hot.
     - major
     - The detector benches take sense, psi, mckd, fck and fckq from a table of the phase
       path's edges at each corner, and the hold bench prints the charge that reached each
       capacitor.
     - offset_b and hold_b read the phase path's edge table at each corner; the first cut's
       benches do not (bench_timing)
   * - G5
     - The chopped cut reached 5.8 to 6.3 mV/ps against a gain budget of 9 mV/ps, because
       the crossings keep about 0.24 of the held difference, while what the gain buys is
       the comparator's offset in ps.
     - minor
     - The budget holds the comparator's input-referred sigma over the gain, at most
       0.14 ps at every corner.
     - offset_b prints the gain; the comparator is not resized yet (detector_budgets,
       detector_offset)
   * - G6
     - The chopped detector, the revised phase path and the runs behind four notes existed
       only in commits that a clone of main did not contain.
     - major
     - A new cell lands with its bench as soon as the bench runs, before the macro switches
       to it, and a note cites only runs that a clone of main can repeat.
     - the revised cells landed with their benches before the macro moved to them; notes on
       work beside the macro say that their runs cannot be repeated from main
   * - G7
     - vcp and vcn each hold about 40 pF of cap_cmim, about 0.055 mm^2 together, more than
       every other device of the detector.
     - minor
     - Reduce the decoupling as far as bias_settle, the hold bench's window drift and
       pd_power allow, and give the drawn area.
     - not done: the chopped detector keeps the 40 pF of decoupling, and the detector is not
       drawn (layout)
   * - G8
     - .ci/run took 1 h 38 min and 616 CPU minutes on 8 cores, and the trim at ff_cold
       alone 96 minutes.
     - major
     - The budget stands. Simulated time, MOS count and a trim that converges in fewer
       decisions are the levers.
     - the README's CPU table and the landed CI time (cpu_budget)
   * - G9
     - Turned on at fckq rising in frame 3, the crossing settled 26 to 92 ps into slot 2
       at ss_hot, while channel 2's first crossed pulse opens 27 to 67 ps into slot 2.
     - critical
     - The crossing turns on at the edge two slots before slot n of frame 3: fck rising
       for channel 2, fckq rising for channel 3 and fck falling for channel 4.
     - the cross retiming in chop_retime (fck rising, fckq rising or fck falling by
       channel), checked by logic_b's model of the retiming and by the hold_b margins
       (crossing on at least 561 ps before the next pulse at ff_cold); not run at
       ss_hot, where hold_b fails
   * - G10
     - At 1.08 V the excursion holds the gain near 7 mV/ps, and the 8 by 1.5 um comparator
       pair gives 1.59 mV, about 0.23 ps, so the magnitude of the mean plus 3 sigma comes to about 1.23 ps.
     - major
     - Comparator sigma at most about 0.9 mV (about 38 um^2 a device, or an open-loop
       preamplifier), with the pump current raised for the larger input capacitance.
     - not done: the comparator is the first cut's (detector_budgets, detector_offset)
   * - G11
     - With the mean at 0.3 ps and sigma at 0.25 ps, a 16-sample the magnitude of the mean plus 3 sigma fails
       the 1.2 ps row at about one corner in six.
     - major
     - Mean at most 0.15 ps and sigma at most 0.23 ps (select 0.15, comparator 0.14, the
       rest 0.09), with the pump memory budget halved to 0.05 ps.
     - detector_offset; the offset_b flips without mismatch (+0.48 to +2.86 ps) miss the
       0.15 ps mean (chop)
   * - G12
     - From empty decoupling the settle bench needed 716 frames at tt and was 402 mV away
       after 40 frames, while the engine held 40 frames after pd fell and none after
       reset.
     - major
     - The engine's hold after reset and the precharge of the decoupling are sized
       together, and a cold-start row on the settle bench holds the bias within 1 mV at
       the first window.
     - trim_engine_b holds reset for a parameter of 40 frames after reset and after pd
       falls, checked by logic_b; the precharge and the cold-start row are not built
       (detector_budgets)
   * - G13
     - -9 ps at tt is -14.85 ps at ss_hot and needs 21.05 ps up from code 16 with the
       static mismatch and the offset, past 15 steps of 1.30 ps.
     - major
     - make trim takes skews within 8 ps at tt.
     - not built: make trim (production)
   * - H1
     - Channel 4 froze at code 3 at tt: psi4 cut Q_4's closing edge and the
       pump's shared nodes kept a pulse for a slot.
     - critical
     - Equal psi chains per channel, a short pump source and sink.
     - residual_channels_34, decide benches
   * - H2
     - Typical transistors at 1.08 V and 85 C: the route stayed in the mckd latency
       (207 ps), no pulse reached the pump, code 31.
     - critical
     - mckd through dcde_replica, phase_driver and route_replica.
     - residual_typical_low_hot, convergence_typical_low_hot
   * - H3
     - At ss_cold the 4 um bench-current switch needed the ibias pin at 1.81 V; a
       mirror on the supply gave 13.6 uA, and the trim ended at +3.82 ps.
     - major
     - A 32 um switch: the pin sits 15 mV above nbias.
     - residual_kit_sources
