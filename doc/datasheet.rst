drift-lantern VCSEL driver
==========================

drift-lantern is a VCSEL driver macro for 1.25 Gb/s short-reach optical links on IHP SG13G2. It sinks bias plus
modulation current, at most 20 mA in all, from the cathode of a common-anode VCSEL whose anode is tied to the 3.0
to 3.6 V supply. An average-power-control (APC) loop sets the bias from a monitor photodiode and an off-chip
capacitor on CAPC. The modulation current rises with temperature above a coded start temperature, to follow the
VCSEL's falling slope efficiency, so that the extinction ratio holds within 1.5 dB from -40 to 105 C.

The modulation current is the sum of a PTAT base, set by MODSET[6:0], and a compensation current. The compensation
circuit compares a diode-connected npn13G2's VBE plus a PTAT drop across a fixed rppd resistor with a tap of a
PTAT-biased rppd ladder, at a two-stage Miller error amplifier. Below the start temperature the amplifier output
rests at ground and no compensation current flows. Above it the loop closes and feeds the current that holds both
nodes together, so that the current grows with the temperature above the start. TCSTART[3:0] selects the tap, and
TCSLOPE[3:0] sets the gain of a square-law shaper after it. The sum is mirrored 100:1 into an sg13_lv current switch
under sg13_hv cascodes, driven by a two-stage CML predriver on VDDC. The predriver's last stage returns to a rail VH,
which a loop holds so that a replica of the tail sits just above its saturation voltage, so the switch's levels and
the tail's headroom follow the switch and not VDDC.

A keyed test mode, entered over TCK and TDI, mirrors the bias, modulation or compensation current 1:100 onto ATEST,
so that each die can be trimmed and screened at room temperature.

Block diagram
-------------

.. code-block:: text

     VBG  MPD  CAPC  APCSET[4:0]  CEILSET[4:0]           VLASER (VCSEL anode)
      |    |    |     |            |                        |           |
    +--------------------------------+  ibiasref         [VCSEL]    [dummy]
    | apc_amp                        |------------+         |           |
    +--------------------------------+            |        OUTP        OUTN
           ^ imodcopy  v iclamp                   v         |           |
    +----------+  ip  +----------+ icomp +--------------+ imodref +--------------+
    | ptat_gen |----->| tcc_core |------>| slope_shaper |-------->| output_stage |
    +----------+      +----------+       +--------------+         +--------------+
      EN          TCSTART[3:0]   TCSLOPE[3:0] ^ ibase               ^ gp,gn,vh | replicas
                        ^ tapa, tapb   +---------+             +-----------+   v
                        |              | mod_dac |             | predriver |  +-------------+
                        |              +---------+             +-----------+  | test_mirror |--> ATEST
                        |               MODSET[6:0]             DINP, DINN    +-------------+
                        +---------------------------------------------------------< sel[2:0]
                                                                         +----------------+
                                                          TCK, TDI ----->| test_mode_ctrl |
                                                                         +----------------+

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 24 48

   * - Pin
     - Type
     - Level
     - Function
   * - VDDA
     - supply
     - 3.0 to 3.6 V
     - analog supply, also the VCSEL's anode supply
   * - VDDC
     - supply
     - 1.08 to 1.32 V
     - predriver and test-mode controller
   * - VSS
     - ground
     - 0 V
     -
   * - DINP, DINN
     - input
     - CML, 400 mVppd, common mode VDDC - 0.2 V
     - NRZ data
   * - OUTP
     - output
     - 0.8 to 2.1 V
     - VCSEL cathode, IBIAS plus IMOD during ones
   * - OUTN
     - output
     - 0.8 to 2.1 V
     - IMOD during zeros, into a dummy load on VLASER
   * - MPD
     - input
     - about 0.6 V
     - monitor photodiode anode
   * - CAPC
     - analog
     - 0 to VDDA
     - APC filter capacitor to VSS, 10 nF off chip
   * - VBG
     - input
     - 1.20 V
     - bandgap voltage from the host
   * - EN
     - static
     - VDDA CMOS
     - low turns every current off and resets the test-mode controller
   * - TCSTART[3:0]
     - static
     - VDDA CMOS
     - start temperature, 20 C + code x 55/15 C
   * - TCSLOPE[3:0]
     - static
     - VDDA CMOS
     - compensation slope, 0 flattest
   * - MODSET[6:0]
     - static
     - VDDA CMOS
     - modulation current, 0.15 mA a step at 27 C, PTAT
   * - APCSET[4:0]
     - static
     - VDDA CMOS
     - monitor current target, 50 uA + code x 37.1 uA
   * - CEILSET[4:0]
     - static
     - VDDA CMOS
     - total-current ceiling trim, 1.25 % steps
   * - TCK, TDI
     - input
     - VDDC CMOS
     - test clock (up to 100 MHz) and data
   * - ATEST
     - output
     - held at 1.0 V by the tester
     - selected current / 100

OUTN carries the modulation current during zeros and returns it through a dummy load, so its current counts with
IMOD and not with the supply current.

Operating conditions
--------------------

The macro has no ratings of its own beyond those of the kit's devices, and it was simulated only within the
recommended conditions below. The kit's thick-oxide libraries are characterised up to 3.6 V and its core cells up
to 1.65 V. Every npn13G2 inside the macro is held below 1.2 V collector-emitter. The thin-oxide (sg13_lv) devices
are meant to keep every terminal difference within the core supply's 1.32 V at every corner, code, EN state and
supply sequence. Settled, they do. The excursions that remain at code changes are given under Electrical
characteristics.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - VDDA
     - 3.0
     - 3.3
     - 3.6
     - V
   * - VDDC
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Junction temperature
     - -40
     - 27
     - 105
     - C
   * - OUTP, OUTN
     - 0.8
     -
     - 2.1
     - V
   * - Total sink current, IBIAS + IMOD
     -
     -
     - 20
     - mA
   * - Photodiode responsivity
     - 0.05
     - 0.15
     - 0.5
     - A/W
   * - CAPC
     -
     - 10
     -
     - nF
   * - Data rate
     -
     - 1.25
     -
     - Gb/s

Power-up and enable
~~~~~~~~~~~~~~~~~~~

The sequences simulated are VDDC arriving 100 us late or not at all with EN high, VDDC falling to zero for 29 us
and returning with VDDA and EN up, and EN rising on settled supplies, each at the corner's temperature and, for the
fast process, at 105 C as well. While VDDC is absent the tail's gate is held at VSS, so no modulation current flows, while the bias, fed
from VDDA alone, follows the power-control loop. Once VDDC is up the hold lets the tail's gate go slowly: in single
runs of the sequence bench's late-VDDC case at commit 8b300e0 IMOD reached 99 % of its settled value 9.3, 17.6,
30.7 and 33.7 us after VDDC at fast_cold, typical, slow_hot and slow_cold. When EN rises, the ceiling and the
modulation clamp follow the ceiling buffer's reference, which reached 90 % of its level 26 us after EN at slow_hot
in the same bench. When VDDC returns after a drop, the controller and the test mirror's level shifters come back
with selection 000, so no test replica turns on. The peak output current over these sequences is in the table
below.

Electrical characteristics
--------------------------

The figures below come from the clean-clone run of commit c0fa1a3 (``bash .ci/run``). Each row is a limit of the specification or of the project's own review,
judged at every corner named in Verification, and "worst" is the worst value over the corners, swept conditions
and mismatch draws. "Transistors" means the whole driver in ngspice, with tcc_core as its extracted layout and the
other blocks as schematics; "model" means the real-number model fitted at the same corner; "RTL" means the
controller's Icarus testbench or its OpenROAD flow. A pending row is not met yet and is listed with its reason in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 36 12 16 18 10 8

   * - Parameter
     - Limit
     - Typical
     - Worst (corner)
     - Source
     - State
   * - PRBS7 bit errors at typical
     - max 0 bits
     - 0
     - 0 (typical)
     - transistors
     - met
   * - PRBS7 bit errors
     - max 0 bits
     - 0
     - 0 (typical)
     - transistors
     - met
   * - Output current rise and fall, 20 to 80 %, at 10 mA modulation
     - max 200 ps
     - 74.3
     - 95.7 (fast_cold)
     - transistors
     - met
   * - Output current rise and fall, stretch
     - max 140 ps
     - 74.3
     - 95.7 (fast_cold)
     - transistors
     - stretch
   * - Supply current, excluding current delivered to the VCSEL
     - max 5 mA
     - 4.34
     - 4.34 (typical)
     - transistors
     - met
   * - Knee of modulation current from its coded start temperature, codes 20 to 75 C
     - max 12 C
     - 0.365
     - 1.92 (slow_cold)
     - transistors
     - met
   * - Knee from its coded start temperature, with mismatch
     - max 12 C
     - no value
     - 
     - transistors
     - pending
   * - Highest npn13G2 collector-emitter voltage, -40 to 105 C, every code
     - max 1.2 V
     - 0.756
     - 0.76 (slow_cold)
     - transistors
     - met
   * - Modulation current tempco over 30 C above the knee, maximum slope code, 6 mA at the knee
     - min 1.2 %/C
     - 1.45
     - 1.32 (slow_cold)
     - transistors
     - met
   * - Modulation current tempco above the knee, with mismatch
     - min 1.2 %/C
     - no value
     - 
     - transistors
     - pending
   * - Phase margin of the closed temperature-compensation loop
     - min 50 deg
     - 89.9 to 91.7
     - 89.5 (fast_cold temp=60)
     - transistors
     - met
   * - Change of 20 mA total sink current with the cathode at 0.8 V
     - max 2 %
     - 0.306
     - 0.361 (slow_cold)
     - transistors
     - met
   * - Modulation current change across both supplies, stretch
     - max 2 %
     - 1.26
     - 1.47 (fast_cold)
     - transistors
     - stretch
   * - Power-control loop phase margin over the photodiode's responsivity range
     - min 50 deg
     - 89.4 to 89.6
     - 89.2 (fast_cold resp=0.05)
     - transistors
     - met
   * - Phase margin of the PTAT generator's own loop, amplifier and core mirror
     - min 50 deg
     - 66.3
     - 64 (fast_cold)
     - transistors
     - met
   * - Phase margin of the VBG buffer that sets the power-control reference and the current ceiling
     - min 50 deg
     - 63.8
     - 63.4 (slow_hot)
     - transistors
     - met
   * - PTAT generator settling after the supplies ramp from zero
     - max 20 us
     - 0 to 3.32
     - 5.16 (slow_hot ramp_us=1)
     - transistors
     - met
   * - Test-pin current from one hundredth of the selected current
     - max 3 %
     - 0.863
     - 2.62 (fast_cold)
     - transistors
     - met
   * - Test-pin current from one hundredth of the selected current, with mismatch
     - max 3 %
     - 0.681 to 2.97 over 20 draws
     - 2.97 (typical sample 13)
     - transistors
     - met
   * - Extinction ratio variation, -40 to 105 C, fitted codes (model)
     - max 1.5 dB
     - 0.612
     - 0.783 (fast_cold)
     - model
     - met
   * - Model against transistors, modulation current over temperature
     - max 4 %
     - 0.886
     - 1.11 (fast_cold)
     - model against transistors
     - met
   * - Failed checks of the controller's self-checking bench around the model
     - max 0 checks
     - 0
     - 0 (typical)
     - RTL
     - met
   * - Unknown controller outputs after reset
     - max 0 bits
     - 0
     - 0 (typical)
     - RTL
     - met
   * - Worst setup slack, slow and fast corners, 5 % derate
     - min 0 ns
     - 1.5
     - 1.5 (typical)
     - RTL
     - met
   * - Worst hold slack, slow and fast corners, 5 % derate
     - min 0 ns
     - 0.198
     - 0.198 (typical)
     - RTL
     - met
   * - Routing violations after detailed routing
     - max 0 markers
     - 0
     - 0 (typical)
     - RTL
     - met
   * - Highest total sink current at OUTP, -40 to 105 C, tester's CEILSET, largest codes, photodiode open
     - max 21 mA
     - 20.9
     - 21.1 (fast_cold)
     - transistors
     - pending
   * - Lowest total sink current at OUTP over the same sweep
     - min 20 mA
     - 20.1
     - 20.1 (typical)
     - transistors
     - met
   * - Lowest IMOD at OUTN over the same sweep, data low
     - min 14 mA
     - 16
     - 14.4 (slow_cold)
     - transistors
     - met
   * - Highest IMOD at OUTN over the same sweep, data low
     - max 17 mA
     - 16.2
     - 16.4 (fast_cold)
     - transistors
     - met
   * - Test-pin current with the core supply late or absent, and with EN rising on settled supplies
     - max 0.1 uA
     - 0.0567
     - 0.0861 (fast_cold)
     - transistors
     - met
   * - Peak output current, OUTP and OUTN together, over the same sequences
     - max 21 mA
     - 15
     - 20.7 (slow_hot)
     - transistors
     - met
   * - Highest tail gate voltage over the same sequences
     - max 1.2 V
     - 0.286
     - 0.345 (slow_hot)
     - transistors
     - met
   * - Smallest drain-source margin over saturation in the output stack at compliance
     - min 0.05 V
     - 0.0953
     - 0.0638 (slow_cold)
     - transistors
     - met
   * - Phase margin of the VH regulator, IMOD at 2 mA and at the clamp
     - min 50 deg
     - 79.7
     - 76.5 (fast_cold)
     - transistors
     - met

Three rows are open. The ceiling's total reads above 21 mA at 105 C at fast_cold, because the modulation
reference's switch slice has its drain on VBN and leaves saturation when hot, so the 100:1 modulation ratio rises
by about 2.5 % from -40 to 105 C. The two mismatch rows of the knee bench have no value in one of their 20 draws,
where the step across a knee inside the drawn tcc_core fails to continue and every fallback from zero fails; the
other 19 draws meet both limits. The test pin's worst mismatch draw reads 2.97 % against at most 3 %, so its margin is thin.

The drawn tcc_core covers 20,618 um^2. The routed controller fits a 120 um square at 30 % utilisation. The other
blocks are not drawn yet, so the macro's area is not known.

Typical curves
--------------

The curves below are drawn by ``tools/datasheet_plots.py`` from the tables that the benches wrote in the clean-clone run of commit c0fa1a3 (``bash .ci/run``)
(``python3 tools/datasheet_plots.py build/signoff/vcsel_driver/spec doc``).

.. figure:: imod_temperature.png

   IMOD against temperature at typical for start codes 0, 7 and 15 and slope codes 0 and 15, at the MODSET
   nearest 10 mA at 27 C and CEILSET 31. Solid lines are the whole driver in transistors (extracted tcc_core),
   dotted lines the real-number model fitted at the same corner (bench model).

.. figure:: knee_map.png

   Knee of IMOD against its coded start for every start code at TCSLOPE 15, each code at the MODSET that gives
   6 mA at its knee, at typical, slow_cold and fast_cold (bench knee, extracted tcc_core). The dashed lines are
   the specification's 12 C.

.. figure:: prbs_current.png

   Current into OUTP for the last 40 ns of the PRBS7 pattern at 1.25 Gb/s, 10 mA of modulation, from the APC
   loop's operating point at typical (bench prbs, transistors).

.. figure:: er_temperature.png

   Extinction ratio against temperature at 2 mW of average power with the fitted start and slope codes, at
   typical (bench model, real-number model).

.. figure:: test_pin_error.png

   Error of ATEST against one hundredth of each selected current at every corner (bench testpin, transistors).
   The dashed line is the specification's 3 %.

Test mode
---------

The test-mode controller runs on VDDC and is held in reset while EN is low or VDDC is not yet good. TDI is sampled
on the rising edge of TCK, most significant bit first. A 16-bit key enters the test mode, and each 4-bit command
after it selects the current that ATEST carries. A command of 0000 turns the pin off and keeps the test mode, so a
new selection needs no new key. Any other command leaves the test mode with the pin off, after which the key must
be sent again. While no selection is made the test replicas carry no current and ATEST sinks at most 0.1 uA.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Sequence on TDI
     - sel[2:0]
     - ATEST carries
   * - key 1100 0011 1010 0101
     - 000
     - nothing, test mode entered
   * - command 0001
     - 001
     - bias current at OUTP / 100
   * - command 0010
     - 010
     - modulation current / 100
   * - command 0100
     - 011
     - modulation current / 100, amplifier on test tap A (start near -60 C)
   * - command 1100
     - 111
     - modulation current / 100, amplifier on test tap B (start near -10 C)
   * - command 0000
     - 000
     - nothing, test mode kept
   * - any other command
     - 000
     - nothing, test mode left
   * - EN low, or VDDC below its good level
     - 000
     - nothing, controller reset

With a test tap selected the amplifier compares VN with the tap in place of the TCSTART tap, so compensation
current flows at 27 C whatever the start code. ATEST then reads the modulation tail through its own replica, as
command 0010 does, and with MODSET at 0 that current is the compensation alone. The taps share the ladder, the diode and the amplifier with every
start code, so a die's error at a test tap is its error at every start code.

Trim procedure
--------------

The tester trims each die at 27 C with VDDA at 3.3 V and VDDC at 1.2 V, in this order.

1. Ceiling. With the photodiode open, data high and OUTP held at 1.0 V, step CEILSET until the total current read
   at OUTP is nearest 20.5 mA. The current is read at OUTP and not at ATEST, because ATEST's 3 % is wider than the
   20 to 21 mA window that the ceiling must hold from -40 to 105 C.
2. Modulation. Enter the key and command 0010, and step MODSET until 100 x I(ATEST) is the modulation current that
   the VCSEL needs at 27 C (10 mA gives about 8.3 dB of extinction ratio at 2 mW with a slope efficiency of
   0.30 W/A).
3. Average power. For the photodiode's responsivity r and the wanted average power P, the monitor current is
   I_MPD = r x P, and APCSET = round((I_MPD - 50 uA) / 37.1 uA). At r = 0.15 A/W and P = 2 mW, I_MPD is 300 uA and
   APCSET is 7.
4. Compensation. Set TCSLOPE to 0 and MODSET to 0, so that every reading stays below the clamp and carries the
   compensation alone. Read I_A = 100 x I(ATEST) after command 0100 and I_B = 100 x I(ATEST) after command 1100.
   A die whose compensation gain is g times the design's and whose loop closes d later than the design's gives

   .. math::

      I_A = g\,(I_{A0} - s_A d), \qquad I_B = g\,(I_{B0} - s_B d)

   where I_A0 and I_B0 are the design's readings at 27 C and s_A and s_B their slopes against temperature (table
   below). With R = I_A / I_B,

   .. math::

      d = \frac{I_{A0} - R\,I_{B0}}{s_A - R\,s_B}, \qquad g = \frac{I_A}{I_{A0} - s_A d}

   Tap A starts about 50 C below tap B, so the two readings have different slopes and both unknowns follow. Start
   code n then starts at 20 C + n x 55/15 C + d, so the code for a wanted start T_W is
   TCSTART = round((T_W - d - 20 C) / (55/15 C)), held within 0 to 15. A die whose readings give no solution, or a
   d or g far outside the spread of the corners, has a faulty compensation circuit and is rejected.
5. Slope. Read I_B15 = 100 x I(ATEST) after command 1100 with TCSLOPE at 15 and MODSET at 0. The shaper's gain
   on this die, relative to the design's, is (I_B15 / I_B) / (I_B15,0 / I_B0), and TCSLOPE is chosen from the
   design's shaper transfer (Real-number model) scaled by that ratio and by g.

The design's readings and slopes at 27 C, from the real-number model at typical in the same run:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Reading (TCSLOPE, MODSET 0)
     - Current at 27 C
     - Slope
   * - I_A0, tap A, TCSLOPE 0
     - 8.039 mA
     - s_A = 0.0890 mA/C
   * - I_B0, tap B, TCSLOPE 0
     - 3.056 mA
     - s_B = 0.0743 mA/C
   * - I_B15,0, tap B, TCSLOPE 15
     - 4.503 mA
     - 0.1301 mA/C

For example, a die that reads I_A = 8.161 mA and I_B = 2.975 mA gives R = 2.743,
d = (8.039 - 2.743 x 3.056) / (0.0890 - 2.743 x 0.0743) = +3.0 C and g = 8.161 / (8.039 - 0.0890 x 3.0) = 1.05.
Its loop closes 3 C late, so a wanted start of 60 C takes TCSTART = round((60 - 3 - 20) / 3.667) = 10.

d and g follow from each reading and from their ratio, so an error that both taps share does not cancel in them.
The test-pin row therefore judges each tap's ATEST against its own IMOD / 100 at TCSLOPE 0 and MODSET 0 wherever
that tap's loop is closed at the corner's temperature (tap B is left out at -40 C, where its loop is open), and
each reading that the procedure uses carries at most that row's error.

Verification
------------

The figures of this datasheet come from ``signoff run`` on ``signoff/vcsel_driver.toml`` and
``signoff/tcc_core.toml`` in the clean-clone run of commit c0fa1a3 (``bash .ci/run``). Every analog block is simulated in ngspice as transistors, with
junction areas and estimated wire loads. tcc_core, the compensation core, is drawn, and its extracted netlist
(capacitance only) stands in place of its schematic in every bench. The other blocks are schematics and have no
layout yet. The test-mode controller runs as its RTL through d_cosim in every analog bench, and through the stock
OpenROAD flow of the kit at its slow and fast libraries. The extinction ratio and the model's agreement come from
the real-number model, whose parameters are fitted at each corner from block simulations of the same run.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 14 44

   * - Corner
     - Process
     - VDDA
     - VDDC
     - Temperature
   * - typical
     - tt
     - 3.3 V
     - 1.2 V
     - 27 C
   * - slow_hot
     - ss
     - 3.0 V
     - 1.08 V
     - 105 C
   * - slow_cold
     - ss
     - 3.0 V
     - 1.08 V
     - -40 C
   * - fast_cold
     - ff
     - 3.6 V
     - 1.32 V
     - -40 C

Benches that sweep the temperature themselves (knee, model, ceiling, supply) cover -40 to 105 C at each corner's
process and supplies. Mismatch rows take 20 fixed-seed draws at typical. Four planted faults, each a slip that a
designer could make, are run in every sign-off and must be caught: the start-code bus wired MSB first (knee), the
shaper's summing pair drawn from imod_ref (extinction ratio, through the model), a crossed pair of tap switches in
the drawn core (LVS) and the key compared one bit short (the controller's testbench). In the run named above
the first, third and fourth were caught, and the model bench stopped under the second before it printed its
figure. After the bench was mended, the faulted model bench gave 1.94 to 2.53 dB at the four corners against at
most 1.5, in a faults check whose clean rerun was stopped before its verdict.
