Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the requirements and the plan,
and again after the first cut had been built and run at every corner. Each fault below comes with the case that
breaks it. No requirement was eased. The last column names the row or test that covers the fault, and the README's
results table gives the run that shows each row, with its state.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - slow_cold with VDDC at 1.08 V. Source followers after the CML stage give a gate high of about 0.45 V, which
       leaves the lv switch under threshold with the tail at 0.25 V, so IMOD leaves the control of MODSET.
     - serious
     - The last CML stage's loads drive the pair's gates directly, so the gate high is VDDC and the tail node sits
       near 0.25 V. The pair is sized for 0.2 to 0.3 V of overdrive.
     - rows compliance, function (slow_cold), project row stack_margin
   * - R2
     - slow_cold at 12 mA. A fixed 1.3 V cascode gate leaves the hv cascode about 0.1 V of overdrive, so its source
       falls and starves switch and tail. A wider cascode adds over 1 pF at OUTP.
     - serious
     - The cascode gate comes from a diode-connected hv replica at the output's current density, stacked on a
       replica of tail and switch. OUTP carries 1.2 pF in the edge budget.
     - rows compliance, rise_fall, project row stack_margin
   * - R3
     - Supply current at typical. Class-A followers and the photodiode's current from VDDA brought the total to
       about 5.4 mA.
     - serious
     - The followers are gone (R1) and one CML tail of about 2 mA drives both gates. The VCSEL, dummy load and
       photodiode hang on the bench source VLASER, and supply current is read at the macro's pins.
     - row supply_current
   * - R4
     - slow_cold. Six MODSET bits of 0.2 mA reach only 9 mA at -40 C, short of the 10 mA and 12 mA benches. At
       fast_cold one step was wider than the tempco bench's 2 % window.
     - serious
     - MODSET has seven bits of 0.15 mA at 27 C (13.6 mA at slow_cold). Every code search fails its run when no
       code is close enough.
     - rows function, rise_fall, compliance, tempco at the cold corners
   * - R5
     - TCSTART 0, TCSLOPE 15 at 105 C. A shaper sized for the weakest code asks for 16 to 60 mA at code 0, and an
       open photodiode rails the bias, so the cathode falls below 0.8 V.
     - serious
     - R_START is fixed and TCSTART taps R_REF, so the slope varies under 1.3 times. IMODREF is clamped at 140 uA
       and the bias reference has a ceiling of 210 uA less IMODREF.
     - project rows ceiling_total, ceiling_reach, clamp_imod_min and clamp_imod_max, row model_agreement
   * - R6
     - Test pin, modulation selection. An hv replica on the lv tail's gate sits under threshold, and an lv replica
       at 1.0 V against the tail's 0.25 V drain shifts by DIBL.
     - serious
     - Replicas are 1/100 lv slices on the same gate and source as the device they copy, each under its own hv
       cascode biased as the output's. The selection switches the cascode's gate.
     - rows test_pin, test_pin_mismatch
   * - R7
     - knee_mismatch. The knee moves 2 C for each 1 % of I_PTAT, and each npn13G2 instance draws its own IS error,
       so a plain 1:8 pair gives a knee sigma of about 10 C.
     - serious
     - The delta-VBE pair is built of many unit instances, with the loop offset and the copy mirrors held so that
       I_PTAT stays within 0.5 % (1 sigma). The knee budget is split into corner and mismatch parts.
     - rows knee, knee_mismatch
   * - R8
     - EN at 3.6 V reaching lv cells, a controller left unreset when VDDC rises late, and undefined selections in
       the VDDA level shifters with VDDC absent, which could drive ATEST in the application.
     - serious
     - EN is shifted down by an hv-input inverter on VDDC. In VDDA a replica turns on only while EN is high and a
       VDDC-good detector agrees. The controller resets on EN low or VDDC power-on.
     - project rows test_pin_sequence, sequence_peak and sequence_tail_gate, row logic_reset
   * - R9
     - Knee at TCSTART 15 with hbt wcs. The shaper starts at unit slope, so IMOD crosses the 1 % line 3 to 5 C
       late, and the total reached 10.7 to 12.7 C.
     - moderate
     - A linear gain n1 ahead of the shaper holds the detection lag to 1.5 C, and the budget is recomputed at
       6.7 C (corners) and 7.1 C (mismatch).
     - rows knee, knee_mismatch
   * - R10
     - Test pin at slow_cold and fast_cold. Every start code is open at -40 C, so the compensation change is zero
       and that selection is never judged at the ss and ff corners.
     - moderate
     - The compensation selection is measured at 60 C where the corner is colder, at the corner's process and
       supplies. The run fails if the change is under 0.1 mA.
     - row test_pin
   * - R11
     - TCC phase margin taken at TCSTART 0 only, while the loop's crossover grew with R_START at high codes.
     - moderate
     - R_START is the same for every code. The bench takes the worst of TCSTART 0 and 15 at 105 C and of 0 and 10
       at 60 C.
     - row tcc_stability
   * - R12
     - CI time. The first per-bench times came to about 209 CPU minutes for the benches and 30 for the faults, which
       fills 8 cores for 30 minutes with nothing left for the build.
     - moderate
     - Bench cost is cut at its causes: fewer npn13G2 instances in ptat_gen, knee sweeps that cover only the
       window around each code, no deck that sweeps a code where single operating points serve.
     - CPU minutes a run and CI wall time in the README

The reading that OUTN's current counts with IMOD and not with the supply current was kept. A current switch must
steer IMOD somewhere during zeros, and laser-driver datasheets state their supply current without IBIAS and IMOD.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - IMOD moved 6 to 8 % across supply, because the 100:1 reference's drain sat near 0.25 V while the tail node
       follows VDDC from 0.32 to 0.52 V. The switch slice was 1.48 um for a 1.1 um share, so the ratio was 113:1.
     - serious
     - The switch pair is now 100 units of the reference's 1.1 um slice. The regulated reference planned next was
       replaced by the VH regulator (S1, S5), which holds the tail node at a replica's target whatever VDDC is.
     - stretch row modulation_supply_stretch, project row vh_loop_stability
   * - C2
     - The bias ceiling came to 183 uA, not 210 uA, and spread the total from 15.7 to 21.8 mA over the corners. It
       subtracted the reference current rather than the output's.
     - serious
     - CEILSET[4:0] trims the ceiling in 1.25 % steps, with a PTAT share that holds the reference within 0.4 %
       from -40 to 105 C. IMODCOPY is subtracted at IBIASREF, where its drain sits as its diode's does.
     - project rows ceiling_total and ceiling_reach, rows compliance and apc_stability
   * - C3
     - The IMOD clamp fell to about 12 mA at slow_hot, and the compensation replica was tapped ahead of the clamp,
       so the test pin read 1.7 times the delivered compensation.
     - serious
     - The clamp is three quarters of the trimmed reference. ICOMPT is taken after the clamp by its own overflow
       device. The DAC's full scale is 10.5 % higher, so MODSET 127 reaches 14 mA at -40 C on the slow corners.
     - project rows clamp_imod_min and clamp_imod_max, row test_pin
   * - C4
     - The bias replica was one 4 x 0.5 um device, about 5.5 % sigma at 1 mA of bias.
     - serious
     - The bias sink is built of 64 x 4 um units and the replica is one of them, with 128 times the area. Units of
       32 x 2 um left one draw in twenty at 3.02 % (design failures).
     - row test_pin_mismatch, at 1 mA of bias
   * - C5
     - The bench VCSEL was 1.5 V plus 70 ohm, because its junction added its own 35 ohm slope, so 20 mA put the
       cathode at 0.1 V on 3.0 V.
     - serious
     - The junction is a diode of 5 mV a decade behind 1.4 V, and a test of the bench part checks 0.8 V at 20 mA.
     - every row with the VCSEL, tests/test_vcsel.py
   * - C6
     - The test-pin deck's reset undid option temp, the sequence deck stopped before VDDC arrived, and the TCC loop
       deck replaced the neighbouring blocks by ideal sources.
     - serious
     - The test-pin deck runs every case at the corner's own temperature and prints it. The sequence deck runs
       50 us past VDDC's arrival. The TCC loop deck runs the whole macro, with a zero-volt probe in its own
       derived level above tcc_core as its only addition.
     - rows test_pin, tcc_stability, project rows test_pin_sequence, sequence_peak and sequence_tail_gate
   * - C7
     - CI took 105 minutes, and its first step, signoff lock, fails in a clone with nothing beside it.
     - serious
     - The lock step is gone, because signoff run compares the lock whenever it is there. Bench cost is cut at
       its causes. The temperature decks set their codes on sources without a reset, which spared each code an
       operating point's worth of failed continuation, and knee and tempco still exceed their 2 minutes.
     - CI wall time in the README
   * - C8
     - The output stack's margins all sat at 0.05 V at slow_cold, and the stack row counted the switch, which may
       sit in triode.
     - moderate
     - The switch is left out of the margin, which now comes from the compliance bench's own run. A cascode gate
       from a tap of VDDC with wider switch units met the margin at three corners but made operating points fail
       in the whole run, so it is held out and the margin is open.
     - project row stack_margin
   * - C9
     - knee and tempco took 5 to 6 CPU minutes a run for the 233 npn13G2 instances, and the PTAT loop's offset set
       most of I_PTAT's 3.3 % sigma, so knees reached 11.3 C in 18 draws.
     - serious
     - The PTAT core has an area and a current ratio on 8 and 64 instances, with a larger input pair and loads.
     - rows knee, knee_mismatch, tempco, tempco_mismatch
   * - C10
     - At ss and -40 C the whole driver's operating point from zero failed in gmin stepping, source stepping and the
       transient fallback, and 1 nA flipped the outcome.
     - serious
     - The compensation path has a keep-alive of about 1 nA. The new PTAT core's operating point converges there.
       Two couplings of high-gain logic into analog paths (the VDDC-good detector, biased from the PTAT loop, on
       the test taps and on the tail gate hold) were found and removed. The inner nodes of the test mirror's
       decode stacks have weak keepers.
     - every row at slow_cold

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - At 27 C the loop is closed only for the lowest start codes, so the tester reads no compensation from a good
       die or a dead one.
     - serious
     - Test taps A and B of R_REF, with starts near -60 C and -10 C, override TCSTART while selected.
     - row test_pin, trim procedure
   * - P2
     - The ER row passes with no compensation if the fit picks a small MODSET.
     - serious
     - MODSET is fixed at the code nearest 10 mA at 27 C, only TCSTART and TCSLOPE are fitted, and the model
       bench fails under 7 dB at 27 C. With the shaped current left out of imod_ref the row still read 1.47 dB at
       typical, so the ER row alone screens a dead compensation circuit weakly. The knee and tempco rows fail it on
       the transistors, because the knee bench finds no knee.
     - rows extinction_ratio, knee and tempco
   * - P3
     - An untrimmed ceiling cannot let 20 mA through at slow and stay under 21 mA at fast.
     - serious
     - CEILSET, set by the tester at 27 C (C2).
     - project rows ceiling_total and ceiling_reach
   * - P4
     - Start-up was shown only while the supplies ramp, and EN rising on settled supplies gives no kick to a
       start-up that couples from the ramp.
     - serious
     - The start-up bench's third case raises EN 100 us after the supplies have settled, with the PTAT loop at zero
       current. The bench runs at trtol 3, so that no step runs into the trip of the VDDC-good detector.
     - row ptat_startup
   * - P5
     - Test-pin accuracy was judged only near 7.5 mA of bias, while gm/I nearly doubles at 1 mA.
     - serious
     - The bench takes bias at 1 and 10 mA and modulation at 2 mA and at the largest code.
     - rows test_pin, test_pin_mismatch

Review of the plan's changes
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - VDDC absent with EN high: the reference drives the thin-oxide tail gate to 2.57 V, and VDDC's arrival sinks
       29.9 mA for about 90 ns.
     - serious
     - A hold pulls VBN to VSS while VDDC is absent. Its detector sees VDDC alone, from a fixed pull-up on VDDA,
       and releases at 0.85 to 0.97 V of VDDC, once the reference slice's switch can carry IMODREF. Released near
       0.67 V, it had let VBN reach 1.02 V and the outputs 23.9 mA at slow_hot. The fixed-current feed of VBN with
       the regulated reference is open.
     - project rows sequence_peak and sequence_tail_gate
   * - V2
     - A 2.5 % trim step is wider than what rppd's drift leaves at 27 C.
     - serious
     - 1.25 % steps over five bits, with the PTAT share of C2.
     - project rows ceiling_total and ceiling_reach
   * - V3
     - One tap read at two TCSLOPE codes cannot tell a late knee from a steep slope.
     - serious
     - Two taps 50 C apart, read at TCSLOPE 0 and MODSET 0. The test-pin bench takes the change between them.
     - row test_pin, trim procedure
   * - V4
     - The regulated reference's loop had about 2 degrees of margin with a 5 uA input pair.
     - serious
     - Amplifier transconductance of a few uS, crossover under half the drain pole. The regulated reference was
       not built, since the VH regulator (S1, S5) took its place.
     - project row vh_loop_stability
   * - V5
     - An untrimmed clamp spreads 1.25 times from rppd alone.
     - moderate
     - The clamp is three quarters of the trimmed reference.
     - project rows clamp_imod_min and clamp_imod_max

Review of the corners landing
-----------------------------

The driver had been run at every corner and its compensation core drawn and signed off. The review read the
netlists, benches and pending list, reran the whole check on a clean clone and reproduced one held-out change's
failed operating point.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S7
     - The PTAT generator's loop and the VBG buffer are feedback amplifiers with no stability row.
     - serious
     - Each loop is broken at its amplifier's output by a zero-volt probe in the loop bench's own derived
       level, and read by double injection in the whole driver. The VBG buffer had 47.6 to 51.1 degrees, because the ceiling and clamp mirrors on VI pull its second
       pole near the crossover, so R15 under the Miller capacitor went from 15 to 45 kohm.
     - rows ptat_stability and vbg_buffer_stability (benches ptat_loop and vbg_loop)
   * - S8
     - The whole driver's operating point from zero takes dynamic gmin stepping at every corner, and a small change
       in one block (the cascode gate from a VDDC tap of commit 5f320f1) made the supply deck at slow_cold fail in
       every fallback.
     - serious
     - ``make opcheck`` counts how the point converges at 144 points. Direct Newton diverges within about six
       iterations at every point, because the kit's PSP103 model has no step limiting and the first iterate
       leaves nearly every MOSFET off, so no single circuit change cures it. The 5f320f1 case still fails from
       zero in every fallback, and converges by gmin stepping from nodesets of the earlier output stage's solved
       point, so the point exists and the path from zero is what fails. The second point of each dc sweep failed
       to continue for another reason: ngspice limits the bench VCSEL junction's first step there against a
       stored zero, and the output cascodes' drains then jumped by hundreds of volts. A junction of 32 units, each
       below the limiting threshold, cut a knee run's iterations by a quarter but lost two runs' points in the
       whole run, so it is held out. The step across each knee still fails, at MP3's gate line NM3 inside the drawn tcc_core, which carries only a 1 nA
       keep-alive below the knee. Open.
     - ``make opcheck``, its counts in the design failures and the README
   * - S9
     - The whole run costs about 245 CPU minutes by the README's table, and 525 on a slower machine, 76 % of it in
       knee and tempco.
     - serious
     - One knee bench gives the knee, the collector-emitter voltage and the tempco from one set of sweeps, and the
       temperature sweeps run at typical, slow_cold and fast_cold. The whole run of commit d3dbec8 took 243 CPU
       minutes and 44 minutes on 8 cores. The knee, test-pin and sequence runs stay over their budgets while every
       analysis finds its point from zero (S8), so this is open too.
     - CPU minutes a run and wall time in the README
   * - S11
     - With the controller in the macro, d_cosim's outputs stay at 0 in op, dc and ac analyses, so a dc sweep of
       the bias never sees a selection, and an Icarus instance loses its ports in a deck's second analysis.
     - serious
     - The controller joins the macro as a Verilator library, which runs again in every analysis. The test-pin
       bench enters the key and every command in one transient and reads ATEST there, once each reading has
       settled. Its searches for the bias force and the 2 mA code need no selection and stay in dc and op. The
       output bridges drive buffer stages inverted, so d_cosim's 0 is the reset state 000 in every analysis. The
       loop bench's test-tap-A case is an ac analysis, in which the logic never runs, so it holds that selection
       through a parameter of the output bridges that is 0 in the macro.
     - rows test_pin, test_pin_mismatch, logic_reset and tcc_stability

Review of the output stage plan
-------------------------------

The corners work left the output stage's rows open, because its 100:1 ratios and its headroom followed VDDC. The
plan's output stage was redesigned for that and reviewed twice, with the cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - OUTP at 0.8 V at fast_cold and VDDC 1.32 V. With the pair's gate high at VDDC the tail node sits at 0.6 to
       0.7 V, and the hv cascodes sit 0.11 to 0.19 V inside triode (stack margin -0.14, -0.11 and -0.19 V at
       typical, slow_hot and fast_cold).
     - serious
     - The last CML stage's loads return to VH, which a loop in the predriver regulates so that a replica of a
       1/100 tail slice under a 1/100 switch slice holds its tail node at a target that follows the tail's
       saturation voltage. The cascode gate comes from a follower on VH at an eighth of the switch's density,
       and the bias sink has its own cascode gate.
     - project row stack_margin, row compliance
   * - S2
     - Pulling the tail node down with the cascode gate while the pair's gate high stays at VDDC turns the off
       switch on, with a VGS of 0.55 V at fast_cold.
     - serious
     - Both gate levels follow VH, so the off switch's VGS is VGS(on) less the CML swing. The test-pin bench
       prints the off switch's share of IMOD at 2 mA.
     - row test_pin (modulation at 2 mA), the printed off-switch share
   * - S3
     - The bias ratio moved from 99 to 116 and the modulation ratio from 101 to 108 over VDDC, temperature and
       level, so the trimmed total spanned 19.83 to 21.78 mA.
     - serious
     - Every 1/100 slice of the tail has its own switch slice on VH. The bias reference is a cascode pair, an hv
       diode 1/100 of the bias cascode over the reference unit, whose top is the bias cascode's gate, so the
       sink's drain sits at the reference's drain and VDDC no longer moves the bias ratio (98.2 to 99.5). The
       modulation reference's switch slice still has its drain on VBN and leaves saturation when hot, so the
       modulation ratio moves from about 100 to 102.5 over temperature at the clamp. A reference slice under its
       own follower on VH held that ratio within 0.4 % at typical and met the ceiling rows at every corner, but
       overshot the tail at VDDC's arrival and was held out. ceiling_total at fast_cold is open.
     - project rows ceiling_total and ceiling_reach, rows compliance and modulation_supply_stretch
   * - S4
     - An amplifier on VBN loaded by the always-on diode slice has too little loop gain, and releasing VBN at
       VDDC's arrival took the tail to its 1.2 times ceiling before the loop acted.
     - serious
     - No separate modulation amplifier. VBN is held at VSS while VDDC is absent, and the hold lets it go slowly,
       9 to 34 us after VDDC arrives, so that VCAS follows and the tail never leaves triode under a rising VBN.
       The ceiling buffer's reference reaches 90 % about 26 us after EN, so the ceiling does not overshoot at
       enable. The bias flows from VDDA alone, so the power-control loop stays settled while VDDC is absent.
       Each sequence case starts from the loop's settled point, and the bench prints the settled total and the
       overshoot beside the peak. In the whole run of commit 6617327 it read 0.72 mA in the late case at fast_cold
       and -40 C, against the plan's 0.5 mA, and under 1 uA in every other case (design failures, Release overshoot
       at fast_cold with three sink fingers). Open.
     - project rows sequence_peak and sequence_tail_gate, the printed overshoot
   * - S5
     - A fixed 0.3 V target cannot be reached at slow_cold and 1.08 V, so the VH regulator would rail with no loop
       gain, and its replica rests on leakage while VBN is held or IMOD is near zero.
     - serious
     - The target is a self-cascode of a fifth of the tail unit, fed from a copy of the tail current, with an
       offset from a 1.5 uA PTAT floor across a resistor. The floor also keeps the replica off leakage. The
       amplifier's tail follows VBN above a 1.5 uA floor from IP_PD, so VH stays in regulation at the lowest codes
       and while VBN is held (about 0.8 V at slow_cold). With EN low the amplifier is starved, and a weak
       pull-down holds the pass device on and VH at VDDC. The switch units are 5 um.
     - project row vh_loop_stability (bench vh_loop, at IMOD 2 mA and at the clamp), rows startup and sequence
   * - S6
     - The test pin read the compensation on the reference side while the tail in weak inversion gave 1.41
       times its reference at fast_cold (28.4 %), and over 20 draws 13 readings fell outside 3 %.
     - serious
     - The compensation commands read the tail's own replica with the test tap forced, and the compensation copy
       and its composite diode were removed. The tail unit is 90/1.5 um, nine times the area of the 30/0.5 um unit
       at the same W/L. The split of the spread by contributor is in the design failures.
     - rows test_pin and test_pin_mismatch
   * - S10
     - The edge budget's 200 ohm loads gave a 0.33 V swing, short of the off-switch rule, while its hand estimate
       contradicted the measured edges.
     - moderate
     - The measured edges are the budget. The last stage runs 3.2 mA into about 200 ohm on VH and drives the wider
       switch.
     - row rise_fall and its stretch row

Review of the model and output-stage landings
---------------------------------------------

The model, the controller with its flow and the datasheet had landed, and the output stage had been redesigned
around the VH regulator. The review ran the whole check on a clean clone, read the netlists, benches and design
failures, and measured where the run's minutes went. The rows below are those on continuation and run time.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The step across each knee fails to continue at most codes, so every sweep finds about one point more from
       zero, and in one mismatch draw the sweep stopped in every fallback, so knee_mismatch and tempco_mismatch
       had no value. Near the knee NM3 carries only the 1 nA keep-alive, and the linearised step takes it past
       VDDA, where MP3A conducts nothing.
     - serious
     - A source follower (MP3E) whose gate sits one VSG below a replica of MP3A sinks MK3's keep-alive from NM3,
       so NM3 keeps a conductance above its keep-alive level. It was drawn and signed off, and it met both
       mismatch rows in all 20 draws. It was held out twice, first for the test pin's thin margin and then for
       the sequence bench's EN-low point, and it is in again since the output pair's drains have floors (design
       failures, Knee draw lost with the floors, and the keep-alive follower back). The remaining lost steps start
       at ICOMP, whose shaper input at 1 nA has almost no conductance. Open.
     - rows knee_mismatch, tempco_mismatch, core_knee and the knee deck's points from zero, in the whole runs of
       commits c888381, 5f66bf8 and 6617327 (with the follower) and 8bafbc1 (without it, one draw lost)
   * - T2
     - The second point of every dc analysis is found from zero, traced to ngspice's limiting of the bench laser's
       diode against a junction voltage held at zero. The split into 32 units lost two runs' points.
     - serious
     - The start-up run lost with the 32 units was traced to xtrtol, and the lost knee draw was not run again
       (design failures). The junction is a behavioural current with the
       diode's law and a bounded slope. A second cause was found with it: an input bridge of the controller that
       is high posts an event at the second point, and ngspice then solves the point from zero. EN and VDDC-good
       are read at the inverted node of their input buffers, so no bridge is high in a dc analysis.
     - every deck's printed points from zero in the whole run of commit ce76fee; the bench part's tests
       (tests/test_vcsel.py)
   * - T3
     - The whole run costs 378 to 410 CPU minutes, about 190 on 2 cores, past the cut-off. The planted knee fault
       ran each wrong knee's search again, and the two configurations ran one after the other.
     - serious
     - The continuation causes above removed. MODSET is foretold from the base current and the last searched
       line, so every code is swept once. A knee that misses by more than 12 C stops the search. The two
       configurations run at once.
     - the README's run-time table, from the whole run of commit ce76fee (274 CPU minutes, over the aim)
   * - T10
     - A whole run of 200 CPU minutes did not fit the per-run budgets, and the sequence budget sat under its
       late case.
     - serious
     - 230 CPU minutes now and 200 as the aim, with the budgets a run in the plan.
     - the README's run-time table, from the whole run of commit ce76fee; not met (274 CPU minutes, 41 minutes)
   * - T11
     - The 100 Mohm trial was taken as proof that NM3 alone stops the knee step, but it took the keep-alive off
       MP3A, and 100 Mohm of rppd cannot be drawn.
     - serious
     - The iterates were traced with a probe on every node. The first step asks MP3B for tens of times its
       current, and NM3 and ICOMP run away. The follower on NM3 is drawn with kit devices and keeps MP3A's
       keep-alive (0.985 nA at 28 C against 0.984 nA). Held out, as under T1.
     - rows knee_mismatch, tempco_mismatch, core_knee in the whole run of commit c888381
   * - T12
     - No single diode meets both the bench part's slope test and ngspice's limiting threshold at the bench's
       currents, so the test-pin force sweep's second point still fails.
     - serious
     - The junction is a behavioural current, not a diode, so nothing limits it. The test-pin bench finds only
       the first point of each of its three analyses from zero.
     - the bench part's tests; every deck's printed points from zero in the whole run of commit ce76fee

Review of the output-stage repair
---------------------------------

The rows were met, but three of them by a hair, and the project row ceiling_total still missed at fast_cold. A
review of the output stage, the test mirror and their benches found the causes, a thin-oxide device over the core
supply and two cases that no bench ran. The rows below give the fixes and the runs that cover them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T4
     - MSWCOPY (sg13_lv, 1/0.13 um) held 1.44 V drain to source at fast_cold and MODSET 40, because its drain was
       set by two hv diode drops from VDDA. The new check read 1.72 V drain to bulk there and up to 2.61 V while
       VDDC was absent.
     - serious
     - An hv cascode gated by VDDC replaces the second diode, so the drain sits a threshold under VDDC at every
       corner and also while VDDC is absent. Cascodes gated by VCAS and by VH were tried first and lost the
       start-up or operating points from zero (design failures). The sequence bench checks all six terminal pairs
       of every sg13_lv device over every analysis (project row lv_terminal_max, at most 1.32 V), and `make
       opcheck` prints the largest difference at each point. MSWCOPY now reads 1.2 V or less, and the pair's
       drains have floors of about 1 uA, so the off switch's drain no longer rests on leakage. The summing
       mirror's outputs follow their line through a filter of about 0.15 us, so a code step no longer lifts the
       reference follower MCREF's drain past 1.32 V, and the test mirror's latch nodes carry about 100 fF each, so
       the decoders' kick does not reach the controller's outputs. The row reads 1.200 V at typical, slow_hot and
       slow_cold and 1.32 V at fast_cold, where inverters span the core supply itself.
     - row lv_terminal_max in the whole run of commit 6617327
   * - T5
     - XM34T was 1/136 of MCASP where its comment said 1/100, and the pair's on gate sat 19 to 45 mV under VH,
       the level that gates every replica switch.
     - serious
     - XM34T is 13.6 um. A level shift ahead of the gate driver, whose current grows with VDDC - VH, turns the
       gate driver's off side off, so the on gate sits within about 2 mV of VH at every corner and the replicas'
       tail nodes within 2 mV of the tail's. Every node of the shift has a resistor or a device with a floor
       current.
     - rows test_pin and test_pin_mismatch in the whole run of commit 6617327, and 20 draws at seed 7 (0.20 to
       2.15 %, circuit of commit 3f15c95)
   * - T6
     - The compensation case judged only the change between the taps, so an error common to both cancelled.
     - serious
     - Each tap's ATEST is judged against its own IMOD / 100 at TCSLOPE 0 and MODSET 0, where
       the corner's temperature is at least 15 C above the tap's start. Tap B is left out at -40 C and the bench
       says so. The change between the taps is printed beside them.
     - row test_pin in the whole run of commit 6617327; tests of the test-pin post
   * - T7
     - The modulation reference's switch slice had its drain on VBN and sat in triode when hot, so the ratio
       rose from 99.61 to 102.47 over temperature and ceiling_total read 21.14 mA at fast_cold.
     - serious
     - The slice hangs from MCREF, a follower on VH at MSWFOLLOW's density, so its drain sits at the pair's
       drain level. IMODREF reaches VBN through MMSHIFT on a share carried by three fingers of the unit on VBN,
       and a floor pair keeps a current in every node of the reference at zero code. Its diode loop has a bench
       and a project row of its own (modref_loop_stability, at least 50 degrees). Because the slice's gates are
       at VH, the VH amplifier's tail has a floor, so VH stays in regulation at the lowest codes when cold and dc
       sweeps there keep their points.
     - rows ceiling_total, ceiling_reach, clamp_imod_min, clamp_imod_max, modref_loop_stability and
       sequence_peak in the whole run of commit 6617327
   * - T8
     - The sequence cases ran only at each corner's own temperature, and no case dropped VDDC with VDDA and EN up.
     - serious
     - fast_cold's cases run at 105 C too, with the tester's CEILSET from 27 C, and the late case continues into
       a drop of VDDC to zero and back. The deck prints each case's overshoot over its settled total.
     - rows sequence_peak, sequence_tail_gate and test_pin_sequence in the whole run of commit 6617327
   * - T9
     - The loop probes of the PTAT loop, the VBG buffer and the VH regulator were ideal sources inside leaf
       cells.
     - moderate
     - Each block brings the two sides of its break out as pins, which share one net at the level above. Each
       loop bench simulates levels derived by make, in which a zero-valued probe joins the two pins, and injects
       its test signals there. The modulation reference's break is placed the same way.
     - rows ptat_stability, vbg_buffer_stability, vh_loop_stability and modref_loop_stability in the whole run
       of commit 6617327
   * - T13
     - The 105 C cases at fast_cold would settle at the trimmed ceiling, 21.14 mA, and fail sequence_peak.
     - serious
     - The ceiling repair (T7) came first. ceiling_total is met at every corner, so the 105 C cases are judged by
       sequence_peak itself.
     - rows ceiling_total and sequence_peak in the whole run of commit 6617327
   * - T14
     - The test mirror's level shifters are cross-coupled and hold either state while VDDC is absent.
     - moderate
     - The VDDC-drop case reads the selection in the controller and at the level shifters' outputs after VDDC
       returns, and fails unless both are 000. ATEST stays under 0.1 uA through the case, after a 0.2 pF
       capacitor on ACT slowed the edge by which the VDDC-good trip had coupled a 0.3 uA spike into ATEST.
     - row test_pin_sequence and the deck's selection checks in the whole run of commit 6617327
   * - T15
     - A thin-oxide check at MODSET 0 and 127 alone misses the worst code.
     - moderate
     - The sequence deck steps MODSET through 0, 8 and 127 and back to 40 with EN low, and through 0, 8 and 127
       with EN high in a transient of its own, and the thin-oxide check reads each code and EN state. The
       operating-point grid takes MODSET 0, 8, 40 and 127.
     - row lv_terminal_max in the whole run of commit 6617327

Review of the finished specification
------------------------------------

Every row had been met at every corner and draw. The review ran the whole check on a clean clone of commit
ce2dfc7, read the leaf cells, the levels above and the most changed benches, and ran the ceiling bench at a low
code in a copy. The fault under the last row was found afterwards, when the PRBS waveforms were read for its
overshoot.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - By hand, the ceiling's subtracted copy (M33 in apc_amp, its drain at IBIASREF 0.7 to 1.2 V above its
       diode) over-subtracts at low codes, so a lost photodiode at 2 mA would take the total to about 21.1 mA.
     - refuted
     - Simulated, the total at MODSET 13 reads 20.41 to 20.48 mA, under the 20.61 to 20.81 mA at MODSET 127. The
       ceiling rows now take both codes, and M33's comment gives its drain level.
     - rows ceiling_total and ceiling_reach in the whole run of commit f36f4fa
   * - U2
     - While VBN is held the VH amplifier's floor current outweighs MVHHOLD, so VH sags (0.59 V at slow_hot) or
       sits 37 mV under VDDC (fast_cold, -40 C), and its handover as the tail rises overshot the late-VDDC case by
       0.72 mA.
     - serious
     - MPASSHOLD, an hv nMOS on the tail gate's hold signal HOLDG, holds the pass gate at VSS while VBN is held
       and lets go just after the tail has risen. VH stays within 20 mV of VDDC through the hold, and the sequence
       deck prints VH and the pass gate there.
     - row sequence_overshoot and the printed hold levels in the whole run of commit f36f4fa
   * - U3
     - No sequence row can fail on the release rule of 0.5 mA, and the enable case ended 50 us after EN, before
       the power-control loop's soft start of about 1 ms.
     - serious
     - Row sequence_overshoot holds each case's peak total over its settled total to 0.5 mA, and the enable case
       runs 2 ms after EN at 0.05 and 0.5 A/W, printing its peak current and light.
     - row sequence_overshoot in the whole run of commit f36f4fa
   * - U4
     - Five zero-valued loop probes stand in the macro's own SPICE levels, and the controller's output bridges
       drive a fixed 1.2 V.
     - moderate
     - The levels join each pair of break pins by one net, and the loop benches' levels with the probes are
       derived from them by make. The output bridges' fixed level is not made yet, since it goes with the
       drawing of the output path.
     - unit tests test_levels and test_loop_levels, rows ptat_stability, tcc_stability, vbg_buffer_stability,
       vh_loop_stability and modref_loop_stability; the bridges open
   * - U5
     - Comments that are wrong or carry trial history instead of reasons.
     - moderate
     - MVHHOLD's and M33's comments state what they set. The rest goes with the drawing of the output path.
     - reading, partly open
   * - U6
     - The supply deck stops now and then on a heap error in ngspice. At maxord 1 the first step of every
       transient copies the state past the end of ngspice's fourth state vector once an XSPICE bridge holds
       analog state.
     - serious
     - The deck runs at maxord 2, at which ngspice grows every state vector.
     - 16 repeats at slow_cold under glibc's allocator checks, unit test test_integration_order, row
       modulation_supply_stretch in the whole run of commit f36f4fa
   * - U7
     - Every rising edge of I(OUTP) overshoots by 13.8 to 23.2 % of the swing, from the tail node's dip as the
       gates cross. Reading it showed that the edge script takes its levels inside the next edge, and that the
       fall takes 240 to 276 ps against the 200 ps limit.
     - serious
     - The edge script now reads its levels at the data edges that end the long runs, and the predriver's first
       stage runs at twice the current into half the load with a wider input pair, small level-shift devices and
       the switches at 0.8 of their width, so the edges take 165 to 198 ps. The overshoot is not mended: its row
       prbs_overshoot reads 18 to 28 % after three recorded attempts.
     - row rise_fall and tests of the edge script in the whole run of commit 61ff700; row prbs_overshoot
       pending

Review of the 2.5 Gb/s mode's plan
----------------------------------

The plan's sections on the 2.5 Gb/s mode and the drawn blocks were reviewed by hand from the plan and the
schematics. The rows below are covered by the whole run of commit f86ca37, except where a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - 10 mA of steady modulation at every corner with 5 % weight steps leaves the laser under threshold after
       falling edges at -40 C and 2 mW from PESET 3, and IMOD + I_T passes the clamp from PESET 6.
     - serious
     - MODSET set for 10 mA at 27 C and held, weights in 2.5 % steps up to 17.5 %, the current above threshold
       after a falling edge printed and bounded, the run failed if the power-control amplifier is railed.
     - rows prbs25_bit_errors, prbs25_eye, prbs25_floor and the deck's rail check at PESET 4; row prbs25_jitter
       pending
   * - W2
     - At PESET 0 an idle tap pair with both gates at VH bridges the main pair's drains and moves the test pin's
       bias reading by 5 to 10 %.
     - serious
     - The tap driver's loads cut from VH and the tap gates at VSS at PESET 0 and for each group that is off.
     - rows test_pin and test_pin_mismatch with the tap present at PESET 0
   * - W3
     - DC benches never see the peak at OUTP, so a design that subtracts IMOD alone passes with a 24.5 mA peak.
     - serious
     - Ceiling rows read I(OUTP) + I(OUTN), clamp rows IMOD + I_T, CEILSET chosen at PESET 0. The bias ceiling
       subtracts a copy of IMOD + I_T and the clamp holds IMOD + I_T.
     - rows ceiling_* and clamp_* at PESET 0 and their _tap rows at PESET 7; row ceiling_total_tap pending
   * - W4
     - A full-weight tap driver and its delay stages take the supply to about 5.8 mA.
     - serious
     - The tap driver scaled with the weight and the row at the recommended code.
     - row pe_supply at PESET 4
   * - W5
     - Run-time allowances add past 230 CPU minutes once the output path is drawn.
     - serious
     - One total for the whole run with a 2-core estimate, and the tap's weight read in DC.
     - README's run table; rows pe_tap_weight and pe_tap_delay, and the planted fault fault_tap
