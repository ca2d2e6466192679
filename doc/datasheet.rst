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
     - CML, 400 mVppd from 50 ohm a side, common mode VDDC - 0.2 V
     - NRZ data, with 60 ps edges (0 to 100 %) for the rise and fall figures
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
     - low turns the bias, modulation and test currents off and resets the test-mode controller, leaving the
       leakage at OUTP and OUTN given below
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
     - modulation current, PTAT, 10 mA at code 60 at 27 C on a typical die (about 0.167 mA a step), set by
       trim step 2
   * - APCSET[4:0]
     - static
     - VDDA CMOS
     - monitor current target, 50 uA + code x 37.1 uA on a typical die, following the die's rppd (trim step 3)
   * - CEILSET[4:0]
     - static
     - VDDA CMOS
     - total-current ceiling trim, 1.25 % steps
   * - PESET[2:0]
     - static
     - VDDA CMOS
     - pre-emphasis weight, 2.5 % of IMOD a step, 0 off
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

The MODSET figure comes from the bench prbs (data low, TCSTART 15, TCSLOPE 0) and the EN figures from the bench
sequence (both supplies up, MODSET 0, 8, 40 and 127), in the run named under Electrical characteristics. With EN
low, OUTP and OUTN together sank 33 to 34 uA at typical, 47 to 49 uA at slow_hot, 17 uA at slow_cold, 39 to 41 uA
at fast_cold and 245 to 246 uA with fast_cold's process and supplies at 105 C.

Operating conditions
--------------------

The macro has no ratings of its own beyond those of the kit's devices, and it was simulated only within the
recommended conditions below. The kit's thick-oxide libraries are characterised up to 3.6 V and its core cells up
to 1.65 V. Every npn13G2 inside the macro is held below 1.2 V collector-emitter. The thin-oxide (sg13_lv) devices
are meant to keep every terminal difference within the core supply's 1.32 V at every corner, code, EN state and
supply sequence, and they do, also through the test bench's code steps, EN edges and supply sequences. At the
fast corner's 1.32 V the inverters that span the core supply read that supply itself.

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
with selection 000, so no test replica turns on. While the tail's gate is held, VH is held at VDDC from the same
hold signal and handed to its regulator just after the tail current has risen, so the total rises to its settled
value with at most 0.39 mA of overshoot (the VDDC-drop case at fast_cold and -40 C). When EN rises on settled
supplies, the bias follows the power-control loop's soft start from an empty CAPC and reaches its settled value 0.5
to 1.15 ms after EN, without overshoot, at responsivities of 0.05 and 0.5 A/W. The peak output current over these
sequences is in the table below.

Electrical characteristics
--------------------------

The figures below come from the clean-clone run of commit f86ca37 (``bash .ci/run``). Each row is a limit of the
specification or of the project's own review,
judged at every corner named in Verification, and "worst" is the worst value over the corners, swept conditions
and mismatch draws. "Transistors" means the whole driver in ngspice, with tcc_core as its extracted layout and the
other blocks as schematics; "model" means the real-number model fitted at the same corner; "RTL" means the
controller's Icarus testbench or its OpenROAD flow. A pending row is not met yet and is listed with its reason in
``signoff/pending``.

.. include:: characteristics.rst

The rise and fall row is read between the current's levels at the data edges that end the long runs, with the
data driven from 50 ohm on each side with 60 ps edges (0 to 100 %). It is met at every corner (166 to 198 ps) and
its stretch row is not. At the slow corner the output's fall follows the data's edge, so slower data edges
lengthen it past 200 ps. Each rising edge overshoots the settled current by 18 to 28 % of the swing, which stands
in the pending list, as do the total at PESET 7 at fast_cold and the crossing spread at 2.5 Gb/s at typical and at
the cold corners. Every other row is met at every corner and mismatch draw.

The drawn tcc_core covers 20,805 um^2. The routed controller fits a 120 um square at 30 % utilisation. The other
blocks are not drawn yet, so the macro's area is not known.

Typical curves
--------------

The curves below are drawn by ``tools/datasheet_plots.py`` from the tables that the benches wrote in the clean-clone
run of commit f86ca37 (``bash .ci/run``) (``python3 tools/datasheet_plots.py build/signoff/vcsel_driver/spec doc``).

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

2.5 Gb/s mode
-------------

At 2.5 Gb/s a post-cursor tap can be added to the output current. A second, smaller current switch steers a tap
current I_T = w x IMOD between OUTN and OUTP under the same cascodes as the main pair, driven by the data delayed
by about 200 ps and inverted. With d the data and d_T the delayed data,

.. math::

   I(OUTP) = I_{BIAS} + I_{MOD}\,d + I_T\,(1 - d_T), \qquad I_T = 0.025 \times \mathrm{PESET} \times I_{MOD}

A steady one carries IBIAS + IMOD and a steady zero IBIAS + I_T, so the steady modulation is IMOD - I_T, each
rising edge peaks at IBIAS + IMOD + I_T and each falling edge drops to IBIAS for the tap's delay. MODSET is set for
IMOD = I_steady / (1 - w). The ceiling holds IBIAS + IMOD + I_T and the clamp IMOD + I_T, both trimmed at PESET 0.
At PESET 0 the tap carries no current and the driver is the 1.25 Gb/s driver, so every figure of the
specification is measured there. PESET is a static trim, set before EN rises.

.. list-table::
   :header-rows: 1
   :widths: 12 12 20 16 16 24

   * - PESET
     - w
     - MODSET for 10 mA steady
     - eye (% of OMA)
     - crossing spread (ps)
     - supply (mA)
   * - 0
     - 0
     - 68
     - 83.2
     - 95.3
     - 4.47
   * - 1
     - 2.5 %
     - 69
     - 86.8
     - 80.2
     - 4.68
   * - 2
     - 5 %
     - 71
     - 88.3
     - 74.8
     - 4.76
   * - 3
     - 7.5 %
     - 73
     - 89.2
     - 71.4
     - 4.92
   * - 4
     - 10 %
     - 75
     - 89.5
     - 71.1
     - 4.93
   * - 5
     - 12.5 %
     - 77
     - 89.8
     - 72.5
     - 5.05
   * - 6
     - 15 %
     - 80
     - 90.0
     - 73.9
     - 5.10
   * - 7
     - 17.5 %
     - 82
     - 89.9
     - 80.1
     - 5.21

The table is PRBS7 at 2.5 Gb/s at slow_hot (ss, 3.0 V, 1.08 V, 105 C) into a 0.7 nH bond wire with 0.3 pF of pad
and a single-mode laser with the specification laser's threshold and slope efficiency, at 2 mW of average
power, after the fourth-order Bessel-Thomson reference receiver at 1.875 GHz (``make prbs25_codes``, circuit of
commit a634ebd, transistors). The eye is flat within half a point from PESET 4 up, while each step adds supply
current, so PESET 4 is recommended for the specification's laser. The mode's rows are judged at that code at every
corner (Electrical characteristics), where the crossing spread at typical and at the cold corners is still over
the 80 ps that the mode aims at.

For another laser, run ``make prbs25_codes`` with that laser's rate-equation figures in the bench's laser model
and take the lowest code within half a point of the widest eye at the slow corner. After each falling edge the
laser carries IBIAS alone, so the code must also leave IBIAS at least 0.5 mA above the laser's threshold at the
coldest temperature and lowest power in use (the deck prints this floor as prbs25.floor_ma).

The bond wire moves these figures little over its usual range. ``make prbs25_wire`` runs the deck at slow_hot
with both bond wires from 0.3 to 1.5 nH (circuit of commit 8ef0f7f, transistors). The wire and the pad's 0.3 pF
peak the current into the laser slightly, so the eye opens as the wire grows at both codes, while the crossing
spread and the floor after a falling edge get a little worse and the tap's gain falls from 6.7 to 5.8 points.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 16 16 12 14

   * - bond wire (nH)
     - eye at PESET 4 (%)
     - eye at PESET 0 (%)
     - spread at PESET 4 (ps)
     - spread at PESET 0 (ps)
     - eye gain (points)
     - floor (mA)
   * - 0.3
     - 87.4
     - 80.7
     - 69.9
     - 93.4
     - 6.7
     - 2.52
   * - 0.5
     - 88.5
     - 81.9
     - 70.6
     - 94.3
     - 6.5
     - 2.49
   * - 0.7
     - 89.5
     - 83.2
     - 71.1
     - 95.3
     - 6.4
     - 2.44
   * - 1.0
     - 91.0
     - 85.0
     - 72.0
     - 96.9
     - 6.0
     - 2.38
   * - 1.5
     - 93.2
     - 87.3
     - 73.8
     - 99.5
     - 5.8
     - 2.27

.. figure:: prbs25_eye.png

   Received light at 2.5 Gb/s at slow_hot after the reference receiver, at PESET 0 and at PESET 4, from the
   run named under Typical curves (bench prbs25, transistors).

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

The tester trims each die at 27 C with VDDA at 3.3 V and VDDC at 1.2 V with PESET at 0, in this order. The
ceiling and the power target must be trimmed at PESET 0, because with the tap on the reading at OUTP with data
high leaves I_T out. The application's PESET is set after the trim, with MODSET raised by 1 / (1 - w).

1. Ceiling. With the photodiode open, data high and OUTP held at 1.0 V, step CEILSET until the total current read
   at OUTP is nearest 20.5 mA. The current is read at OUTP and not at ATEST, because ATEST's 3 % is wider than the
   20 to 21 mA window that the ceiling must hold from -40 to 105 C.
2. Modulation. Enter the key and command 0010, and step MODSET until 100 x I(ATEST) is the modulation current that
   the VCSEL needs at 27 C (10 mA gives about 8.3 dB of extinction ratio at 2 mW with a slope efficiency of
   0.30 W/A).
3. Average power. For the photodiode's responsivity r and the wanted average power P, the monitor current is
   I_MPD = r x P. Start at APCSET = round((I_MPD - 50 uA) / 37.1 uA), which holds on a typical die, and step
   APCSET until the monitor current, read with the loop settled, is nearest r x P. At r = 0.15 A/W and P = 2 mW,
   I_MPD is 300 uA and the search starts at APCSET 7. The target is a reference voltage across rppd resistors, so
   it follows the die's resistor corner. For 2 mW at 0.5 A/W the formula gives 26, and the same search in the
   bench apc_loop (27 C, 3.3 V and 1.2 V, run named under Electrical characteristics) ended at 26 on a typical
   die, 23 on a fast die (ff, bcs passives) and 28 on a slow one (ss, wcs passives).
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

The design's readings and slopes at 27 C, from the real-number model at typical in the run named under Electrical
characteristics:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Reading (TCSLOPE, MODSET 0)
     - Current at 27 C
     - Slope
   * - I_A0, tap A, TCSLOPE 0
     - 7.461 mA
     - s_A = 0.0876 mA/C
   * - I_B0, tap B, TCSLOPE 0
     - 2.552 mA
     - s_B = 0.0682 mA/C
   * - I_B15,0, tap B, TCSLOPE 15
     - 3.942 mA
     - 0.1253 mA/C

For example, a die that reads I_A = 7.566 mA and I_B = 2.461 mA gives R = 3.074,
d = (7.461 - 3.074 x 2.552) / (0.0876 - 3.074 x 0.0682) = +3.1 C and g = 7.566 / (7.461 - 0.0876 x 3.1) = 1.05.
Its loop closes 3.1 C late, so a wanted start of 60 C takes TCSTART = round((60 - 3.1 - 20) / 3.667) = 10.

d and g follow from each reading and from their ratio, so an error that both taps share does not cancel in them.
The test-pin row therefore judges each tap's ATEST against its own IMOD / 100 at TCSLOPE 0 and MODSET 0 wherever
that tap's loop is closed at the corner's temperature (tap B is left out at -40 C, where its loop is open), and
each reading that the procedure uses carries at most that row's error.

Verification
------------

The figures of this datasheet come from ``signoff run`` on ``signoff/vcsel_driver.toml`` and
``signoff/tcc_core.toml`` in the clean-clone run of commit f86ca37 (``bash .ci/run``). Every analog block is
simulated in ngspice as transistors, with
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
all four were caught, the second with the faulted model bench at 2.01 to 2.23 dB against at most 1.5.
