Design review
=============

Findings R1 to R10 were found in the architecture before design work, by reading and by
arithmetic, with no circuit simulation. A second reading of the architecture and the
specification added S1 and S2, again with no simulation. Each finding below was worked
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
