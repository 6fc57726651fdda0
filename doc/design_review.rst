Design review
=============

The plan of sar10 was reviewed before design work by reviewers who had no part in it. They worked concrete
cases through it (headroom, range, leakage and settling at the worst corner, the controller's sequences and
the budgets) and reported only faults that they could show with a failing case. A second reading of the plan
against the specification added case R8, on the production trim. A review of the first build added R9 and R12 to R18,
and two changes of the architecture were each read by a reviewer who had no part in them and got only the
specification and the change: the 9 x 9 um unit, read before the switches around it were sized (R10, R11), and the
shared sampling predriver with the comparator's output clear, read after its first build (R19). The clock
gating of the controller was read the same way after its first build (R20). A review of the sign-off run of
commit 66a88b0, with its logs, added R21 to R27, and one of commit a827ab3 added R28 to R32. Every fix below is in the design or its testbenches, and no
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
       cdac has its layout key in sar10.toml, so every sar10 testbench simulates the extracted array.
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
       production procedure picks on the model of the same corner (model_trim_word). In the sign-off runs
       up to commit 66a88b0 the model picked 15 at every corner against 16 on transistors, which R23 traced
       and fixed. Both are 16 at every corner of the clean-clone CI run named in the README.
   * - R9
     - major
     - The model's worst DNL of 200 trimmed draws was 0.727 LSB at fast_hot with the 7 x 7 um unit, 3 % under
       0.75 LSB. The worst code is 511, where the MSB units' mismatch sets the step and no trim reaches.
     - The unit is 9 x 9 um (123 fF, sigma 0.111 % from the kit's 1 %/sqrt(area)). The model with the
       design's parameters and the project's seed gave 0.66, 0.58, 0.545 and 0.515 LSB at 7, 8, 8.5 and 9 um.
     - The model testbench at every corner (dnl). The first run on the 9 um schematic gave 0.477 LSB at
       fast_hot (signoff sim, model, fast_hot).
   * - R10
     - major
     - Review of the unit change: track settling at slow_cold after a full-scale step. The top-plate switch
       carries the whole sampled charge and was left at 29 kOhm, so the time constant grows with the array.
       The schematic gave 0.743 LSB against 0.5.
     - The top-plate switches are 1.4 times wider (20 kOhm). The input multiplexer and the slice switches are
       1.5 times wider. Leakage grows with the width and stays inside its budget (see the note on track
       settling with the 9 um unit).
     - track at slow_cold (0.014 LSB, schematic) and hold at every corner (0.21 LSB at fast_hot).
   * - R11
     - minor
     - Review of the unit change: the bank was centred on an L parasitic of 61.5 fF, while a longer array
       pitch points to about 94 fF, which would leave the trim range under 3.3 LSB on one side.
     - The shunt is set after extraction. The third shunt capacitor is 6.7 um long, which puts word 16 at the
       centre in the whole converter with the extracted array.
     - dacstatic on the extracted array: boundary error 0.001 LSB at word 16 and range 3.69 LSB at typ.
   * - R12
     - major
     - Codes 20 and 1003 at fast_hot converted to 21 and 1002 on transistors and exactly on the model, so
       model_delta_lsb sat at its limit of 1. X and L leak toward VCM through their off switches, and the
       model had no leakage.
     - The model takes the leakage of X and of L from DC sweeps of the array with its switches at the corner
       and removes the charge each node loses in every bit cycle, half a cycle before each decision.
     - convert at every corner (model_agreement), pytest on the leakage terms (sign, size and both sides).
   * - R13
     - critical
     - The whole converter at ff, 1.08 V, 85 C (and, after the unit change, at fast_hot) never started. While
       the operating point is solved, the co-simulated controller holds every output at 0, so the
       comparator's SR latch has two stable states and the solver alternated between them until ngspice gave
       up after 41 attempts.
     - The comparator clears its output while it is disabled, and convert starts the latch low with .ic (see
       the note on operating-point alternations).
     - convert at fast_hot in sign-off and at fast_hot_low in the crossing runs.
   * - R14
     - major
     - The trim step was 0.291 LSB at fast_hot, 3 % under 0.3 LSB. On the first drawn array, bit 0 (four
       MIMs in series) weighed 0.18 LSB instead of 0.25, because the string's inner nodes carry about a tenth
       of a capacitor to ground, and the step from word 3 to 4 grew to 0.326 LSB.
     - C_extra is 4.5 units and the bank step C_extra / 496. Bit 0 is three 1.57 um MIMs in series and bit 1
       two 1.7 um MIMs in series, which weigh about 0.25 and 0.5 of bit 2 with the drawn parasitic.
     - dacstatic at every corner: 0.260, 0.262 and 0.264 LSB step at typ, slow_cold and fast_hot on the
       extracted array.
   * - R15
     - minor
     - The hold testbench had no row, so sign-off never ran it, and it used a guessed 2.6 pF and gain of 0.87
       for X. The array gives about 3.8 pF and 0.94.
     - Row hold_leakage (at most 0.25 LSB, the leakage line of the error budget) in sar10.toml. The testbench
       reads C_x and the gain from a probe array at the corner.
     - hold at every corner.
   * - R16
     - minor
     - The noise testbench took kT/C from a fixed 2.6 pF and did not refer the noise at X to the input, which
       read 6 % low.
     - C_x and the gain to X come from a probe array at the corner, and both noise terms are divided by the
       gain.
     - noise at every corner (0.407 mV at fast_hot, schematic array).
   * - R17
     - minor
     - On a fresh clone `make test` stopped at "No module named pytest" and `make convert` needed numpy.
     - Every target that runs Python depends on `make setup`.
     - `make pytest` on a clean clone with an empty HOME, and .ci/run.
   * - R18
     - major
     - The convert testbench took about 50 CPU-minutes a corner, five times the budget, so CI ran over
       40 minutes.
     - One predriver block drives the enables of all twelve sampling slices (194 fewer transistors), and
       the testbench restores trtol with xtrtol=7 and starts closer to its first conversion. X at the 20
       decision instants of two conversions moved by under 0.0004 LSB.
     - convert prints the CPU time of each run: 19.5 CPU-minutes at typ on the extracted array before the
       guard of R19, about 33 with it, and 19.5 to 19.9 a corner with it in the clean-clone CI run of commit
       8371160, which also lets VCM settle first.
   * - R19
     - major
     - Review of the shared predriver: the convert testbench's largest step of 50 ns also held while the
       comparator integrates. The comparator alone, on a trip testbench at 1 MHz, then decided inputs of
       -1.5 to +1.5 mV wrongly in 9 of 24 cycles at typ and a -5 mV input as 1 at slow_cold, while a 50 ps
       step resolved 0.25 mV. The check that X moved by under 0.0004 LSB could not see this, and eight codes
       at code centres that come out exact do not show it either.
     - The convert deck holds the step to 200 ps for 35 ns after every falling clock edge with a bench
       source of breakpoints on its own node, and keeps xtrtol=7 elsewhere. Since the run-time work after
       the review, only the ten falling edges of each conversion at which the comparator decides are
       guarded; CMP_EN holds the comparator in reset at the others. On the same trip testbench
       (reltol 1e-4) a 200 ps step put the trip point within 0.25 mV of zero at typ, slow_cold and fast_hot
       from either latch state, as a 50 ps step does, and 500 ps did so at slow_cold and fast_hot from one
       state. The review found 1 ns too coarse.
     - convert at every corner with the guard (codes exact at typ and fast_hot), pytest on the guard's time
       points. The review found the predriver and the comparator clear sound: break-before-make margins of
       580 and 1220 ps at slow_cold and 320 and 600 ps at fast_hot, a far slice on 0.3 mm of wire within
       20 ps of a near one, no state of the predriver at reset that turns a switch on, 27 to 42 fC a
       conversion of contention in the clear, and OUT falling 254 ps after the capturing clock edge at the
       fast corner, where a flip-flop still captures with 300 ps of clock delay. STA does not time that
       last path.

   * - R20
     - minor
     - Review of the controller's clock gating, which also replaced the cycle counter by a decode of TRK_TOP,
       TRK, IDLE and the lowest set bit of DP. An upset of DP[9] in the first trial cycle leaves DP = 0 with
       TRK = 0. No trial bit is then set, every one of the seven gate enables is low, and the controller
       holds CMP_EN high with no EOC until RST_N. A model of the next state found 2050 of the 8192 states of
       IDLE, TRK_TOP, TRK and DP that never return to track, among them IDLE = 1 with TRK = 0 and DP[0] = 0.
       The counter of the design before the change left any state within 16 edges. No sequence from reset
       reaches these states.
     - A trial cycle with no bit left in DP ends the conversion like the last trial, and the control clock
       runs on every ending cycle. With that, the reviewer's state model has no state that fails to return,
       and the worst return takes 15 edges. No clock edge is added in normal operation.
     - The upset row of the project's own (tests/logic/tb_upset.sv): 192 upsets of IDLE, TRK, TRK_TOP and DP
       in each of the 12 cycles, none without an EOC within 40 edges, against 82 before the fix. The review
       found no other fault. It compared every output with the design before the change every 0.25 ns over
       20 ms of random RST_N, SEL and CMP changes, some within 20 ps of a clock edge, on the RTL, its own
       Yosys netlist and the routed netlist, checked that each gate enable comes from flip-flops only and
       moves between edges only as reset asserts, and found every enable pin timed for setup and hold at
       both corners, with the flow script failing on any negative slack.

   * - R21
     - major
     - The clean-clone CI run of commit 66a88b0 took 3089 s on 8 cores, and its testbenches about 300
       CPU-minutes: dacstatic 151 in 33 runs of about 4.6 each, convert 97 in 12 runs of 463 to 485 s, power
       14. On a machine with two cores that run would take about 2.5 hours, past the 120 minutes at which CI
       stops, and every block drawn later adds to it.
     - A mismatch draw of dacstatic reads the search words at 1.2 V and 27 C and, at the corner, only the held
       and mid-code words. A second ngspice session must read X within 1 uV of the first on a repeated block,
       which shows that it draws the same devices. The convert deck guards its time step only at the ten
       falling edges of a conversion at which the comparator decides, with the codes unchanged and XP - XN at
       every decision within 0.00006 LSB at typ. The model's draws convert all inputs of a call bit by bit
       together, with every printed figure unchanged. The offset ramp stops at its first decision. The four
       configurations are signed off side by side. No row, corner, input, sample count or fault was dropped.
     - `.ci/run` prints the CPU time of every testbench run and of the whole run. The clean-clone CI run named
       in the README took 1009 s of wall time and 109.0 CPU-minutes on 8 cores. pytest on the draws of
       dacstatic (tests/test_dacstatic.py), the model (tests/test_model.py) and the run-time table
       (tests/test_runtime.py). The notes on the run time of the static DAC testbench, the converter and the
       model give the splits and what else was tried. Convert is still 16 CPU-minutes a corner, twice the 8
       aimed for.
   * - R22
     - major
     - A review of the sign-off run of commit 66a88b0 found that the model_agreement row compared the
       transistors with a model without leakage. A merge had taken the side of the convert testbench that
       converts the model's DC inputs without the leakage of X and L, so the fix of R12 was no longer
       exercised by the row that names it.
     - The convert testbench converts the model's eight DC inputs with the corner's leakage again.
     - pytest (tests/test_model.py): a constant leak of X worth 3 LSB moves the model's codes by 3 ± 1 LSB,
       and with no leak the codes equal the inputs. The test fails with the argument removed. The
       model_agreement row of convert at every corner.
   * - R23
     - major
     - The production trim on the model chose word 15 at every corner, where the static search on the
       extracted array chose 16, so the model placed the boundary error about 0.17 LSB away from the
       transistors (word 16 at typ: -0.173 LSB on the model, +0.001 LSB on transistors). Three causes were
       measured at typ. The array's AC runs left X and L floating, so their operating point failed and left
       them near 0.05 V, and the bridge ratio came from BP9, which the extracted array also couples to LP by
       0.19 fF (-0.103 LSB together). The bank was split binarily, while the drawn bits are 0.256, 0.508,
       1, 1.952 and 3.847 of bit 2 (-0.059 LSB). Each set bit's switch and wiring adds 2.1 to 2.5 fF to L,
       which the model left out (-0.018 LSB).
     - X, L and the bridge are read from the sampling unit (on X alone) and the termination (on L alone) at
       all 32 words in one ngspice run, with X and L held at VCM for the operating point. Each bank bit and
       the load on L come from the array at every word, and a bridge that does not add up across the words
       fails the run, as does an operating point that needs gmin or source stepping.
     - pytest (tests/test_extract.py) on a known array, swapped, dead and non-additive responses and a
       failed operating point. convert prints trim_word and model_trim_word at every corner. At each
       corner's process with 1.2 V and 27 C, word 15 and 16 read +0.162 and +0.001 LSB on transistors and
       +0.173 and +0.006 LSB on the model at typ, +0.137 and -0.032 against +0.141 and -0.028 at slow_cold,
       and +0.210 and +0.044 against +0.213 and +0.047 at fast_hot.
   * - R24
     - major
     - The model chose each draw's trim word on the array read at the corner's supply and temperature, while
       the specification chooses the word once per process corner at 1.2 V and 27 C and holds it. The static
       DAC testbench does so on transistors and leaves +0.087 LSB at fast_hot on the nominal array, which
       the model's DNL never saw.
     - At slow_cold and fast_hot the model bench reads the array a second time at the corner's process with
       1.2 V and 27 C. Each draw's word is chosen on that reading with the draw's own unit and bank
       deviations, and DNL, INL and SNDR are judged on the corner's reading. The order of the random draws
       is unchanged. The worst DNL rose from 0.450, 0.465 and 0.459 LSB to 0.514, 0.545 and 0.490 LSB at
       typ, slow_cold and fast_hot with R23 and R24 together (signoff sim, model, before and after), because
       the worst draws now hold word 16, and at code 511 the MSB mismatch adds to the boundary error that
       word leaves.
     - pytest (tests/test_model.py) on a word that follows the trim-condition array in both orders, shared
       deviations and an unchanged seed order. The model testbench at every corner (dnl, inl, sndr).
   * - R25
     - minor
     - On a fresh clone with an empty HOME, `make convert` stopped at "layout of cdac: there is no file
       build/layout/cdac.gds", because the target did not draw the core. `make hold` failed the same way, and
       `make datasheet` needed a sign-off run that nothing made. `make flow` gave the flow script build itself
       as its work folder, which the script empties first, so it removed the Python packages, the core and
       the controller, and then failed because the stock flow wrote its results under build/build.
     - `make convert` and `make hold` draw the core first, `make datasheet` makes a sign-off run of
       signoff/sar10.toml when there is none, `make flow` works in build/flow, and the Makefile takes the
       usual PDK_ROOT and FLOW_HOME when they are not set.
     - `make hold` (0.204 LSB at fast_hot), `make synth`, `make layout-png` and `make flow` (slack 0.286 and
       0.118 ns) run on a fresh clone with an empty HOME. `make convert`, `make tables`, `make datasheet` and
       `make test` were checked there with `make -n` only, and `make test` runs in every CI run.
   * - R26
     - minor
     - The datasheet asked for RST_N to be held low for about 200 us after VREF is applied, from six time
       constants of VCM's divider, and no run showed a power-up. Simulated, the first code of an input at
       code 20 was 21 at fast_hot with RST_N released 0, 10 or 20 us after the supplies, while VCM was still
       38 mV or more below VREF / 2, because XN then sits further below ground, where X leaks.
     - The datasheet asks for at least 30 us, the shortest wait in steps of 10 us that gave the right first
       code at every corner. The powerup testbench ramps VDD, VREF, the inputs and every logic level from 0 V
       in 10 us with RST_N low and the clock running, releases RST_N after that wait and converts code 20.
     - The project's row powerup_first_code (at most 1 LSB) at every corner, and pytest
       (tests/test_powerup.py) on the ramp and the reading of the first code. The note on the first code
       after power-up gives every wait and input that was run. The 30 us leave no margin at fast_hot beyond
       the 10 us step of the search.
   * - R27
     - minor
     - The table of the crossing runs predated the resized trim bank, the clock gating, VCM's settling in the
       convert testbench and its step guard, as it said, so no run showed the converter of this revision
       beyond the three sign-off corners.
     - Each block's shortest testbench (track, noise, hold and the static DAC testbench's nominal run) and the
       whole converter (convert) were run again at the four crossings on the testbenches of this revision.
     - The crossings table (doc/crossings): every row met, all eight inputs converted exactly and both trim
       words 16 at every crossing. These runs stay outside CI.
   * - R28
     - major
     - The row powerup_first_code allowed 1 LSB, and with RST_N released at once the first code of the input
       at code 20 was 20, 20 and 21 at the three corners, so the row held at every wait and did not hold the
       datasheet's 30 us. The testbench also read POWERUP_WAIT_US, POWERUP_CODE and POWERUP_GUARD from the
       environment, so an environment could change what the gating row judged.
     - The row now allows 0 LSB: the first code must equal the code that convert gives for the same input
       at the same corner, which is the ideal code 20 at every corner. The signed-off testbench has no
       switch. Other waits, inputs and the guard on every edge are runs of the configuration
       doc/searches/powerup.toml, which CI does not run, through scripts/powerup_search.py and the values
       of ``--at``.
     - powerup_first_code at every corner. A run with a wait of 20 us at fast_hot
       (``signoff sim doc/searches/powerup.toml powerup_search --corner fast_hot --at wait_us=20``) gave
       code 21, 1 LSB, which misses the row, with VCM at 0.4117 V at the first track cycle. pytest refuses
       any ``POWERUP_`` switch in benches/powerup.py.
   * - R29
     - major
     - No row compared the model's boundary error with the transistors'. The static DAC testbench and the
       model printed their trim words side by side only, so the 0.17 LSB bias that R23 removed (word 16 at
       typ: -0.173 LSB on the model, +0.001 LSB on transistors) had passed every sign-off. The model's
       reading also allowed the array to be 1 % from reciprocal.
     - The nominal run of the static DAC testbench reads the array for the model at the same corner and
       prints the model's boundary error beside the transistors' at the held word and at the words either
       side of it. The project's row model_boundary holds the largest difference to 0.05 LSB at every
       corner, so the bias of R23 would miss it by more than three times. model/extract.py prints the
       reciprocity ratio of each side's reading and refuses a ratio more than 0.1 % from 1.
     - model_boundary at every corner. At typ, words 15, 16 and 17 read +0.1733, +0.0062 and -0.2434 LSB
       on the model against +0.1623, +0.0010 and -0.2424 LSB on transistors, 0.011 LSB at most, and the
       reciprocity ratio of both sides lay within 1e-8 of 1. In the clean-clone CI run of commit 12ae9a4
       the row read 0.011, 0.012 and 0.0495 LSB at typ, slow_cold and fast_hot. At fast_hot the model
       reads +0.044 LSB at word 16 against +0.087 LSB on transistors, so the row holds by 0.0005 LSB
       there, and the cause of that difference, which comes with the corner's supply and temperature,
       was not traced. pytest (tests/test_extract.py, tests/test_dacstatic.py) on
       a ratio 0.2 % from 1, the words compared at either end of the bank, and a word missing on either side.
   * - R30
     - major
     - Input 1003 at fast_hot decides 0.34 mV from the comparator's threshold. On the schematic comparator
       it came out 1003 in the convert testbench and 1002 as the first conversion after power-up, or after
       a long wait with CMP_EN low, whatever the wait, and nothing showed whether the time step, the
       comparator's memory of its last decision or the common mode after a wait made the difference.
     - The trip testbench (signoff/comp.toml) bisects the threshold of the extracted comparator through
       the array with the convert testbench's clock, time step, guard and options, and prints its
       resolution, its hysteresis, its shift with the common mode and its shift under a guard ten times
       finer. The time step moves the threshold by under 0.00001 mV and the common mode by no more than
       the bracket of 0.02 mV, so neither testbench needs a finer guard. The hysteresis is 0.10 to 0.28 mV.
       Copies of the convert and power-up decks on the schematic comparator showed X stepping up by about
       0.3 mV as the comparator starts, so inside the converter bit 0 of code 1003 lies on the threshold,
       and the unsettled VCM of the power-up deck turned it. On the drawn comparator both testbenches give
       1002 at fast_hot.
     - The trip testbench at every corner, with stretch rows at the 0.1 mV aimed for (the hysteresis
       misses it at every corner, see the note on code 1003 at fast_hot), and pytest
       (tests/test_trip.py) on its bisection and readings. ``signoff sim doc/searches/powerup.toml
       powerup_search --corner fast_hot --at code=1003`` gave 1002 after the 30 us wait, as convert does.
   * - R31
     - minor
     - The model read XP and LP only and mirrored them onto the N side, so a fault or an asymmetry of the
       drawn core on LN or XN did not reach the model's DNL.
     - model/extract.py reads X and L of each side from that side's own sampling unit and termination in
       the same AC run, and the leakage of each side. The model carries the two sides apart (draws.Sides).
     - pytest (tests/test_model.py, tests/test_extract.py) on a load on either side alone and on each side
       read from its own plates. The planted fault on LP, mirrored onto LN (tests/cases/cdac_wires_ln_prefix.patch,
       applied to a copy of the project), raised the model's DNL at typ from 0.514 to 8.65 LSB
       (``signoff sim signoff/sar10.toml model --corner typ`` on the copy and on the project); the N side
       read 10339.5 fF of other load on L against 450.9 fF on the P side.
   * - R32
     - minor
     - The committed plots named the absolute path of the run folder on the machine that drew them, and
       ``make datasheet`` drew from whatever run lay in build/, even one of an older revision.
     - scripts/signoff_all.sh writes the commit of each sign-off run, and whether its sources (cells,
       benches, model, layout, rtl, signoff) had uncommitted changes, into the run folder. scripts/plots.py
       names that commit and the bench and corner in every footer, and refuses a run with changed sources,
       a run whose commit is not an ancestor of HEAD, or one whose sources differ from HEAD's.
     - pytest (tests/test_plots.py) on a current run, a missing or garbled commit, a run with modified
       sources, a commit that is no ancestor and changed sources since the run.
