Design review
=============

Findings R1 to R10 were found in the architecture before design work, by reading and by
arithmetic, with no circuit simulation. A second reading of the architecture and the
specification added S1 and S2, again with no simulation. F1 to F13 came from the first
cut's own runs and from a reading of the revised architecture. Each finding below was worked
into the design. The last column names the test or run that covers it, says where it is
not met yet, or says plainly that its part is not built yet.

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
