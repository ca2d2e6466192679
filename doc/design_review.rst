Design review
=============

The plan was reviewed once before any circuit was designed, by reviewers who had only the requirements and the
plan. Each fault below comes with the case that breaks it. Every fix is carried in the architecture and in the
blocks as built, and no requirement was eased. The last column names the row or test that covers the fault. The
runs that show each row are listed in the README's results table.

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
     - project row total_ceiling, row model_agreement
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
     - project row test_pin_sequence, row logic_reset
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
     - knee and tempco are held to a CPU minute a run and small benches to half a minute, about 150 CPU minutes in
       all.
     - CI wall time in the README

The reading that OUTN's current counts with IMOD and not with the supply current was kept. A current switch must
steer IMOD somewhere during zeros, and laser-driver datasheets state their supply current without IBIAS and IMOD.
