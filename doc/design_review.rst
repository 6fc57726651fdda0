Design review
=============

The plan of sar10 was reviewed before design work by reviewers who had no part in it. They worked concrete
cases through it (headroom, range, leakage and settling at the worst corner, the controller's sequences and
the budgets) and reported only faults that they could show with a failing case. A second reading of the plan
against the specification added case R8, on the production trim. Every fix below is in the design, and no
limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - critical
     - Codes 20, 150, 888 and 1003 at typ and fast_hot, with the input also sampled on the LSB sub-array.
       That sub-array then sits at code 0 for five bit cycles, so L reaches -0.33 V on one side and
       +1.23 V on the other. Every switch on L leaks there, which costs 2 to 4 LSB at typ and 5 to 9 LSB
       at fast_hot.
     - The input is sampled on X only, on the MSB sub-array and one added unit that goes to VSS after
       sampling. The LSB sub-arrays hold code 16 in track, and the N-side termination goes to VREF after
       sampling.
     - convert at every corner prints the extremes of LP and LN (rows dc_typical and dc_corners).
   * - R2
     - major
     - dacstatic at slow_cold with the word found at 1.2 V and 27 C. L moves from 0.06 to 0.84 V between
       codes, and an NMOS bank switch with its gate at 1.08 V stops following it above about 0.45 V, so the
       trimmed error moves by 0.5 to 1.9 LSB and the trim range halves.
     - The bank switches are CMOS transmission gates driven by TRIM and TRIMB.
     - dacstatic, a transient with the real hold time per code and the held word at every corner
       (boundary_trimmed, trim_range, trim_step).
   * - R3
     - major
     - Codes 20 and 1003 at fast_hot. X sits 0.42 V below VCM for the first bit cycles while the off
       top-plate NMOS has Vgs = 0. A switch sized for 5 kOhm leaks 1 to 8 LSB of charge at 85 C.
     - topsw is sized for track settling only (about 30 kOhm) and its leakage at ff and 85 C is held
       under 0.5 nA. The kit's lv NMOS leaks less at minimum length than at 0.5 um, so the switches use
       0.13 um channels (see the note on top-plate switch leakage).
     - The hold deck at fast_hot (`make hold`), and convert at fast_hot on codes 20 and 1003.
   * - R4
     - major
     - A code-511 conversion after a code-1003 one at slow_cold. Steps only to 0 or 0.9 V miss the case
       where both devices of each transmission gate are near threshold.
     - settle_error_lsb is the worst of a full-scale step and of steps to mid-scale from codes 1003 and
       20, each started from that conversion's DAC state.
     - track at slow_cold (track_settling).
   * - R5
     - major
     - The rows dc_corners, boundary_trimmed and boundary_untrimmed name the extracted array, but a
       configuration of kind models simulates the schematic and nothing gates DRC or LVS of the core.
     - cdac gets its own configuration of kind analog and its layout key in the top configuration once
       it is drawn. Until then the three rows stay on the pending list.
     - signoff/cdac.toml: DRC, LVS, extraction, the array row and the layout fault on the drawn core.
       The layout key of cdac in sar10.toml is still pending.
   * - R6
     - minor
     - Ten draws at typ with a perfect trim. The mean boundary error stays under 0.04 LSB, but the worst
       single step is 0.34 to 0.45 LSB because the 511 to 512 step carries MSB-array mismatch.
     - The row judges the mean boundary error, which is what the bank corrects. The worst single step is
       printed as a reported figure and shown in the datasheet.
     - dacstatic, 10 draws at each corner (worst_single_step_lsb).
   * - R7
     - minor
     - C_extra of 4 units leaves a trim range of only -3.21 and +3.44 LSB.
     - C_extra lies between 4.5 and 5.5 units, set by the three-unit shunt and the L wiring.
     - trim_range and trim_step at every corner.
   * - R8
     - major
     - A die with zero mean boundary error and a 511 to 512 step 0.36 LSB too large. The static search
       on V(0), V(31) and V(992) keeps the mid word, but a tester that reads codes around 511 and 512
       moves it one step, to a mean error of -0.29 LSB. No procedure from DOUT codes was defined.
     - The production trim reads the code widths around all 31 sub-array boundaries and takes the mean of
       width(32k - 1) over the local LSB (the mean width of codes 32k - 2, 32k and 32k + 1), less one. A
       secant search from word 16 needs at most eight such reads. The model trims each of its 200 draws
       with this procedure.
     - pytest (tests/test_model.py) on the estimator, the model bench's 200 draws (dnl, inl), and convert,
       which prints the word of the static search on transistors (trim_word) beside the word that the
       production procedure picks on the model of the same corner (model_trim_word). Both are 16 at every
       corner of the sign-off run.
