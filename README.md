# drift-lantern: VCSEL driver macro on IHP SG13G2

drift-lantern is a VCSEL driver macro for a 1.25 Gb/s short-reach optical transceiver on IHP SG13G2. It sinks
bias plus modulation current, at most 20 mA in all, from the cathode of a common-anode VCSEL. An average-power-control
loop sets the bias from a monitor photodiode. A temperature-compensation circuit raises the modulation current above
a coded start temperature to follow the VCSEL's falling slope efficiency, which holds the extinction ratio from -40
to 105 C on a 3.0 to 3.6 V supply with a 1.08 to 1.32 V core supply.

The compensation circuit compares a diode-connected npn13G2's VBE plus a PTAT drop across a fixed rppd resistor
with a tap of a PTAT-biased rppd ladder, at a two-stage Miller error amplifier. Below the start temperature the
amplifier output sits at ground. Above it the loop closes and feeds the compensation current that holds the two
nodes together, so that current grows with the temperature above the start. TCSTART[3:0] selects the ladder tap
(20 C + code x 55/15 C), and TCSLOPE[3:0] sets the gain of a square-law shaper after it.

## Block diagram

```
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
                     +-------------------------------------------------------<  ^    |    ^ EN
                                                                       sel[2:0] |    v enc, goodc
                                                                         +----------------+
                                                             TCK, TDI -->| test_mode_ctrl |
                                                                         +----------------+
```

The leaf cells are xschem schematics in `xschem/`, one block a file. The levels above are SPICE
(`spice/modulation.spice`, `spice/test_mode_ctrl.spice`, `spice/vcsel_driver.spice`). The test taps of the
compensation ladder start the loop near -60 C and -10 C, so that the tester can read the compensation at 27 C.
CEILSET[4:0] trims the total-current ceiling in 1.25 % steps and is set by the tester at 27 C for 20.5 mA at OUTP
with the photodiode open.

## Test mode

The test-mode controller (`rtl/test_mode_ctrl.sv`) runs on VDDC and chooses the current that ATEST carries. It
samples TDI on the rising edge of TCK. The 16-bit key C3A5, MSB first, puts it in test mode, and every 4-bit
command after that, MSB first, sets the selection sel[2:0] until the next one. Any other command returns the
controller to idle with the selection off, and the key must then be sent again. The controller is reset to
selection 000 while EN is low or VDDC is not good, as test_mirror's EN down-shifter (ENC) and the VDDC-level copy of
its VDDC-good detector (GOODC) tell it. test_mirror gates every replica by EN and VDDC-good as well.

| Pin | Level | Function |
|---|---|---|
| TCK | VDDC CMOS | test clock, at most 100 MHz |
| TDI | VDDC CMOS | key and commands, sampled on the rising edge of TCK |
| ATEST | held at 1.0 V by the tester | the selected current / 100 |

| Command | sel[2:0] | ATEST carries |
|---|---|---|
| 0001 | 001 | the bias, I(OUTP) |
| 0010 | 010 | the modulation, I(OUTN) |
| 0100 | 011 | the modulation, I(OUTN), with the amplifier on test tap A (the compensation alone at MODSET 0) |
| 1100 | 111 | the same, on test tap B |
| 0000 | 000 | nothing, and the test mode is kept |
| any other | 000 | nothing, and the test mode is left |

In the testbenches the logic is a Verilator library that ngspice runs through d_cosim (`make cosim` builds
`build/cosim/test_mode_cosim.so` from the RTL and the wrapper `rtl/test_mode_cosim.v`, which gives d_cosim one
input vector and one output vector). Its inputs come through bridges at VDDC levels, and each output bridge drives
the output stage of an sg13g2_buf_1 on VDDC, which drives test_mirror's level shifters. EN and VDDC-good are read
at the inverted node of an input inverter on VDDC (hv devices, since the test mirror's down-shifters kick their
outputs a millivolt or so past the rails) and inverted back in the wrapper, because an input bridge that is high posts an event at the second point of every dc analysis, and
ngspice then solves that point again from zero (design failures, Second point lost at the controller's input
bridges). Decks name the library as
`$ROOT/build/cosim/test_mode_cosim.so`, which signoff replaces by the project's root, and by the copy's root in a
planted fault's copy of the project. d_cosim's outputs stay 0 in op, dc and ac analyses, and in a transient until
the logic's first input event. That is the reset state, so every bench that never enters test mode sees selection
000. The test-pin bench enters the key and its four commands over TCK and TDI in one transient. An ac analysis
cannot enter test mode, so the macro's parameter held_select holds bits of the selection in the output bridges.
The loop bench sets it for test tap A, and it is 0 everywhere else.

ngspice cuts trtol from 7 to 1 in every transient of a circuit with XSPICE devices, which would add time steps to
every transient bench. signoff's start-up file therefore sets xtrtol=7 (`[spice] init` in
`signoff/vcsel_driver.toml`).

## Pre-emphasis tap

The 2.5 Gb/s mode adds a post-cursor tap to the output stage. A second, smaller current switch, the tap pair,
sits under the same hv cascodes as the main pair (output_stage's MIDP and MIDN) and steers I_T = w·IMOD between
OUTN and OUTP, driven by the data delayed by tau and inverted, so that I(OUTP) = IBIAS + IMOD·d + I_T·(1 - d_T).
At PESET 0 the tap's slices, delay stage and driver carry no current and its pair conducts nothing.

| Pin | Level | Function |
|---|---|---|
| PESET[2:0] | VDDA CMOS | tap weight w = PESET x 2.5 % of IMOD, 0 off |

The tap is two leaf cells. `xschem/tap_pair.sch` holds, for each PESET bit, a group of tail slices of the main
tail's unit (6 um fingers of 1.5 um on VBN) and the group's own section of the tap pair at the main switch's
density (4 um a tail unit), so that the group's tail node sits where the main tail's does and every slice keeps
its drain at the tail's. The on half of each section is that group's switch slice, with its gate at the pair's
high level. `xschem/tap_driver.sch` holds the code's down-shifters, the bias switches, one delay stage and a last
stage split with the groups.

| Group | Bit | Tail fingers | Share of IMOD | Pair section | Last-stage tail at 27 C |
|---|---|---|---|---|---|
| 0 | PESET0 | 37 | 2.47 % | 10 um | 130 uA |
| 1 | PESET1 | 75 | 5 % | 20 um | 190 uA |
| 2 | PESET2 | 150 | 10 % | 40 um | 320 uA |

The driver takes the main gate driver's inputs (predriver's SH1P and SH1N), and not DINP and DINN. Its last stage
is loaded on VH through the same RC as the main gate driver, so the two last stages' delays cancel and the delay
stage alone sets tau. Taken from DINP and DINN, the tap would have to repeat the predriver's first stage and level
shift, and tau would move with any change to them. The delay stage carries 70 uA of a PTAT copy (IP_TAP, an output
of ptat_gen) and is loaded on VH, so that its levels are those of the main gates. A group that is off has both of
its loads cut from VH by series pmos switches and both of its tap gates pulled to VSS, so its last stage carries
nothing, its slices' drains fall to VSS and its pair section conducts nothing. At PESET 0, hv switches also stop
IP_TAP. The code reaches the thin gates through hv inverters on VDDC. At typical the tap path draws 0.30 mA at
PESET 4 and 0.53 mA at PESET 7, the 10 uA of IP_TAP from VDDA included. At PESET 0 only the code lines' keepers
draw about 0.2 uA each, which hold each line a few millivolts under VDDC.

The testbench `benches/pe_tap.sp` reads the weight in dc at MODSET for 6 mA: IMOD as I(OUTN) with data low and
I_T as I(OUTN) with data high, at PESET 1, 4 and 7. It reads tau in a transient at PESET 7 and MODSET 64, three
bits high, three low and three high, between the zero crossings of the main pair's gate differential and of each
group's, because a pair splits its current in half where its gates are equal. A code step flips the down-shifters
in one dc step, so each code is found from zero, and a run takes 50 to 85 CPU s, over the planned 30 s.

The peak total at OUTP is IBIAS + IMOD + I_T, so the bias reference's ceiling in apc_amp subtracts a copy of IMOD +
I_T: beside M33, which copies IMOD, three slices of M33's unit (a half unit, one and two units, 2.5, 5 and 10 % of
it) join through hv drain switches on PESET, and a keeper on ENB holds each slice's drain while EN is low. The
modulation clamp in slope_shaper holds IMOD + I_T: its i_max sink, 12 of the 16 ICLAMP units at PESET 0, loses a
quarter, a half and one unit as PESET0, PESET1 and PESET2 rise, which sets i_max to within 0.9 % of 12 / (1 + w)
units at every code. The ceiling bench reads I(OUTP) + I(OUTN) with data high and low, and the clamp as I(OUTN)
with data low plus I(OUTN) with data high, at PESET 0 for the rows of the 1.25 Gb/s driver and at PESET 7 for
rows of their own. At PESET 0 every figure of the 1.25 Gb/s driver is read with the tap present.

## Drawn core

tcc_core is drawn by `layout/tcc_core.tcl`, a Magic script that places the kit's own devices and wires them. The
transistors, resistors, ties and the Miller capacitor come from the kit's KLayout PCells (`layout/devices.py`), and
the npn13G2 is the kit's cell from sg13g2_pr.gds. The devices stand in rows with a routing channel between each two.
R_START and R_REF form one array of 1 um rppd strips with a dummy at each end, R_START lying among the unit segments
of R_REF. The amplifier's input pair is common-centroid (A B B A) in its own well on the tail, and the eight diodes
stand in one row between two dummies. The graded tap segments of R_REF are rounded to the 5 nm drawing grid, which
moves none by more than 2.5 nm.

`make layout` builds the GDS and the netlist that is simulated in place of the schematic, in the whole driver too.
That netlist is Magic's capacitance-only extraction with selft=0 on each npn13G2, as the schematic has it, because
Magic's netlist drops instance parameters, and with self-heating on the knee and loop decks lose their operating
points. Magic's capacitors under 0.5 fF are left out (971 of 1240, 80 of 1145 fF), because they moved no knee or
test-pin figure by more than 0.005 % and each costs matrix entries and a state in every bench.
`signoff/tcc_core.toml` judges the drawn core by DRC, LVS, extraction and its knee at every corner. Its deck,
`benches/core_knee.sp`, runs the analysis of the knee bench with every other block as its schematic. The planted
fault gives each pair of first-level tap switches the other's tap, and LVS finds it. The layout is in
`doc/tcc_core_layout.png`.

| Row or figure (limit) | typical | slow_cold | fast_cold |
|---|---|---|---|
| core_knee (12 C), extracted core | 0.17 | 2.02 | 1.76 |
| tcc_core.area_um2 | 20618 | | |
| tcc_core.wiring_fF | 1107 | | |

These figures come from the clean-clone run of commit d3dbec8, in which `signoff run signoff/tcc_core.toml` ended
SIGNOFF PASS, with DRC clean, LVS matched (138 devices and 15 ports) and the planted layout fault caught by LVS.
The clean-clone run of commit ce76fee, with the knee bench's present sweeps, gave 0.365, 1.92 and 1.88 C, the
same area and wiring, and SIGNOFF PASS again.
The knee is taken from the knee bench's own sweeps (Results below), at typical, slow_cold and fast_cold, because a
run at slow_hot sweeps the same temperatures at the same process and supplies as slow_cold. Its three runs took
3.8 to 4.4 minutes each. With the old knee deck, at one fixed MODSET for every code, the same core gave 0.27, 2.07
and 1.03 C (commit 5df2efb).

## Test-mode controller

The key is recognised in the last 16 bits received, so bits ahead of it do not matter. The tester changes TDI on
the falling edge of TCK. The selection changes on the rising edge that samples a command's last bit, and holds
while the next command is shifted in. A command of 0000 keeps the test mode, and any command that is not in the
table of Test mode leaves it.

| Port | Direction | Function |
|---|---|---|
| tck | input | test clock |
| tdi | input | key and commands |
| en | input | EN after its hv-input inverter, resets while low |
| vddc_good | input | VDDC-good detector, resets while low |
| sel[2:0] | output | selection, to the level shifters |

### Testbenches

`tests/logic/test_mode_ctrl_tb.sv` drives the sel input of the real-number model (`model/vcsel_driver_model.sv`)
from the controller and judges both the selection and ATEST, which must lie within 3 % of a hundredth of the
selected current (ibias_ma, imod_ma or icomp_ma) and at most 0.1 uA with the pin off. A selected current under 0.1
mA is too small to judge and fails. Every command is checked at 27 C (MODSET 32, TCSTART 15, TCSLOPE 0, APCSET 7)
and at 60 C (MODSET 16, TCSTART 15, TCSLOPE 4, APCSET 4), with CEILSET 16 and a responsivity of 0.15 A/W, where
every selection stays below the modulation clamp. The bench also enters the key with one bit wrong (bits 15, 12, 8,
7, 3 and 0), LSB first, and cut to 15, 12, 8 and 1 bits, sends each of the eleven invalid commands and then
commands without the key, and drops EN and VDDC-good in the middle of the key, in the middle of a command, with a
selection set and while the key is clocked. It prints its number of checks and of failures.

`tests/logic/test_mode_ctrl_reset_tb.sv` powers four controllers up with TCK held low: VDDC-good late, EN late,
both low, and both low from time zero with no event on them, as an initialised variable or a co-simulator's port
holds them. It counts the bits of sel that are x or z at any of six samples during and after the reset.

`benches/measure/tmc_sim.py` compiles and runs both benches under Icarus Verilog (bench tmc_sim) and prints
failures, checks and reset_unknowns. `make logic` runs it alone, into `build/logic`.

| Figure (limit) | Value |
|---|---|
| tmc_sim.failures (0) | 0 of 265 checks |
| tmc_sim.reset_unknowns (0) | 0 of 12 bits |

With the planted fault fault_logic (the key compared without its first bit) the bench fails 4 checks, on the
key with bit 15 wrong, which then enters the test mode.

### Flow

`benches/measure/tmc_flow.py` (bench tmc_flow) takes the RTL through the stock OpenROAD flow (`$FLOW_HOME`,
PLATFORM=ihp-sg13g2) to 6_final, on two threads, with the design configuration in `flow/test_mode_ctrl/`. The
flow repairs against both library corners (CORNERS = slow fast). The script then reads 6_final.odb and the flow's
extracted SPEF in one OpenROAD session with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries and
prints the worst setup and hold slack of both corners and the markers left by detailed routing. It fails if
check_setup reports anything, if a corner has no timed path, or if the router's report and log disagree.

| Constraint | Value |
|---|---|
| tck | 10 ns period, propagated after the tree |
| tdi | 0 to 2 ns after the falling edge of tck |
| sel[2:0] | 2 ns before the next rising edge, 0 ns hold |
| en, vddc_good | asynchronous, at most 5 ns to every register, no hold check |
| derate | 5 %, early and late, on cells and nets |
| drive and load | sg13g2_buf_2 on every input, 20 fF on every output |

| Figure (limit) | Value | Corner |
|---|---|---|
| tmc_flow.setup_slack_ns (0) | 1.502 | slow |
| tmc_flow.hold_slack_ns (0) | 0.198 | fast |
| tmc_flow.route_violations (0) | 0 | |

The routed block has 120 cells besides fill, 25 of them registers, in a 120 um square die at 30 % core
utilisation. The worst setup path runs from TDI into the key register, and the worst hold path is the bit
counter's own loop. A tmc_flow run took 151 CPU seconds (107 s of wall time) here, and a tmc_sim run under a
second.

## Results

Figures from the clean-clone run of commit f86ca37 (`bash .ci/run`, `signoff run signoff/vcsel_driver.toml`). The
drawn tcc_core is simulated as its extracted netlist in every bench, and every other block as its schematic with
junction areas and estimated wire loads. extinction_ratio comes from the real-number model and model_agreement
from the model against the transistors, both fitted at each corner in the same run. The logic rows come from the
controller's Icarus testbench and its OpenROAD flow. tcc_core ended in SIGNOFF PASS and vcsel_driver in SIGNOFF OPEN,
with every row that failed in `signoff/pending`. rise_fall is read between the
levels at the data edges that end the long runs. The rows marked pending stand in `signoff/pending` with their
reasons. Mismatch rows take 20 fixed-seed draws at typical. The temperature sweeps of the knee bench run at
typical, slow_cold and fast_cold only, because slow_hot and slow_cold share their process and supplies and the
bench sweeps the temperature itself. Ranges in a corner's cell span the responsivities, temperatures or cases that
the row takes there. The 2.5 Gb/s rows run at PESET 4, and eye_gain compares it with PESET 0 at slow_hot.

| row (limit) | typical | slow_hot | slow_cold | fast_cold | state |
|---|---|---|---|---|---|
| function_typical (max 0 bits) | 0 |  |  |  | met |
| function (max 0 bits) | 0 | 0 | 0 | 0 | met |
| rise_fall (max 200 ps) | 166 | 184 | 198 | 170 | met |
| rise_fall_stretch (max 140 ps) | 166 | 184 | 198 | 170 | stretch, missed |
| supply_current (max 5 mA) | 4.39 |  |  |  | met |
| knee (max 12 C) | 0.237 |  | 2.03 | 1.71 | met |
| knee_mismatch (max 12 C) | 0.204 to 3.52 over 20 draws |  |  |  | met |
| npn_vce (max 1.2 V) | 0.756 |  | 0.76 | 0.754 | met |
| tempco (min 1.2 %/C) | 1.38 |  | 1.29 | 1.51 | met |
| tempco_mismatch (min 1.2 %/C) | 1.34 to 1.42 over 20 draws |  |  |  | met |
| tcc_stability (min 50 deg) | 89.7 to 91.5 | 89.8 to 92.3 | 89.8 to 92.3 | 89.3 to 90.3 | met |
| compliance (max 2 %) | 0.269 | 0.284 | 0.311 | 0.295 | met |
| modulation_supply_stretch (max 2 %) | 0.883 | 0.666 | 1.13 | 1.09 | stretch, met |
| apc_stability (min 50 deg) | 88.2 to 88.7 | 89.4 to 89.6 | 88.5 to 88.7 | 87.7 to 87.9 | met |
| ptat_stability (min 50 deg) | 65.9 | 68.3 | 68.2 | 63.6 | met |
| vbg_buffer_stability (min 50 deg) | 63.8 | 63.4 | 68.9 | 63.8 | met |
| ptat_startup (max 20 us) | 0 to 3.38 | 0 to 4.92 | 0 to 3.5 | 0 to 2.51 | met |
| test_pin (max 3 %) | 0.247 | 0.134 | 0.669 | 0.48 | met |
| test_pin_mismatch (max 3 %) | 0.237 to 2.11 over 20 draws |  |  |  | met |
| extinction_ratio (max 1.5 dB) | 0.616 | 0.514 | 0.514 | 0.813 | met |
| model_agreement (max 4 %) | 0.59 | 0.694 | 0.694 | 0.579 | met |
| logic_bench (max 0 checks) | 0 |  |  |  | met |
| logic_reset (max 0 bits) | 0 |  |  |  | met |
| logic_setup (min 0 ns) | 1.5 |  |  |  | met |
| logic_hold (min 0 ns) | 0.198 |  |  |  | met |
| logic_route (max 0 markers) | 0 |  |  |  | met |
| ceiling_total (max 21 mA) | 20.8 | 20.6 | 20.6 | 20.8 | met |
| ceiling_reach (min 20 mA) | 20.3 | 20.2 | 20.2 | 20.3 | met |
| clamp_imod_min (min 14 mA) | 15.9 | 14.4 | 14.4 | 16 | met |
| clamp_imod_max (max 17 mA) | 16.5 | 16.3 | 16.3 | 16.6 | met |
| prbs_overshoot (max 5 %) | 27.6 | 18.5 | 18.1 | 22.5 | pending |
| ceiling_total_tap (max 21 mA) | 20.9 | 20.7 | 20.7 | 21.1 | pending |
| ceiling_reach_tap (min 20 mA) | 20.3 | 20.2 | 20.2 | 20.3 | met |
| clamp_tap_min (min 14 mA) | 16 | 15.8 | 15.8 | 16.1 | met |
| clamp_tap_max (max 17 mA) | 16.5 | 16.4 | 16.4 | 16.6 | met |
| test_pin_sequence (max 0.1 uA) | 0.0151 | 0.0063 | 0.0107 | 0.0335 | met |
| sequence_peak (max 21 mA) | 14.9 | 20.6 | 10.8 | 20.6 | met |
| sequence_overshoot (max 0.5 mA) | 3.79e-08 | 1.83e-08 | 0.000319 | 0.367 | met |
| sequence_tail_gate (max 1.2 V) | 0.286 | 0.348 | 0.345 | 0.272 | met |
| lv_terminal_max (max 1.32 V) | 1.2 | 1.2 | 1.2 | 1.32 | met |
| stack_margin (min 0.05 V) | 0.105 | 0.0579 | 0.0689 | 0.123 | met |
| vh_loop_stability (min 50 deg) | 79.9 | 86 | 82 | 76.5 | met |
| modref_loop_stability (min 50 deg) | 106 | 106 | 107 | 105 | met |
| pe_tap_weight (max 5 %) | 1.01 | 1.04 | 1.08 | 1.01 | met |
| pe_tap_delay (150 to 260 ps) | 171 to 192 | 187 to 213 | 201 to 232 | 153 to 173 | met |
| prbs25_bit_errors (max 0 bits) | 0 | 0 | 0 | 0 | met |
| prbs25_eye (min 60 %) | 95.7 | 89.5 | 92 | 95.9 | met |
| prbs25_jitter (max 80 ps) | 93.8 | 71.1 | 95.5 | 85.4 | pending |
| prbs25_floor (min 0.5 mA) | 2.29 | 2.44 | 1.36 | 2.38 | met |
| prbs25_eye_gain (min 5 %) |  | 6.38 |  |  | met |
| pe_supply (max 5 mA) | 4.83 |  |  |  | met |

The knee, tempco and collector-emitter voltage come from one set of sweeps: each start code at the MODSET that
gives 6 mA at its knee, from 26 C below its coded temperature to 30 C above its knee, with code 0 carried on to
-40 C for the collector-emitter voltage. The test pin reads the compensation through the tail's own replica, and
since a level shift ahead of the gate driver puts the pair's on gate at VH, the level that gates every tail
replica's switch, the replica's tail node sits within about 2 mV of the tail's at every corner. The compensation is
judged at each test tap on its own, wherever the tap's loop is closed at the corner's temperature, and tap B is left
out at -40 C. The bias sink and its test slice are built of 64/4 um units, so the slice's own threshold
mismatch gives about 0.5 % for one sigma at 1 mA. test_pin_mismatch reads 0.33 to 2.61 % over its 20 draws at the
run's fixed seed; the pass-gate hold added devices, so every draw changed from the 0.25 to 2.17 % of commit
6617327. At seed 7 the circuit of commit 3f15c95 read 0.20 to 2.15 % (`signoff sim signoff/vcsel_driver.toml
testpin --corner typical --samples 20 --seed 7`); that check was not repeated on this circuit. The modulation reference's switch slice hangs from a follower on VH, so its drain sits at the pair's drain
level and the ceiling holds from -40 to 105 C at every corner. The VH amplifier's tail has a floor from IP_PD, so VH
stays in regulation down to MODSET 0 when cold, and the pair's drains have a floor of about 1 uA each, so the stack
settles while the tail is held. While the tail gate is held, MPASSHOLD holds VH's pass gate at VSS from the same
hold signal (HOLDG), so VH sits within 20 mV of VDDC and is handed to its loop just after the tail has risen, and
sequence_overshoot bounds each case's peak total over its settled total (0.389 mA in the drop case at fast_cold and
-40 C, 0 in the late case there, which read 0.72 mA before). The enable case runs 2 ms after EN, through the
power-control loop's soft start, at 0.05 and 0.5 A/W. The sequence bench runs fast_cold's cases at 105 C as well as at -40 C, drops VDDC
to zero and back with VDDA and EN up, and steps MODSET through 0, 8, 40 and 127 with EN low and high, and it checks
every terminal pair of every sg13_lv device over all of it. The code pins reach the macro through 1 kohm and 1 pF,
so a code edge takes about 2 ns. The summing mirror's outputs follow their line through a filter of about 0.15 us,
because each DAC bit's sink drain draws its charge from that line when its switch closes, and the test mirror's
latch nodes carry about 100 fF each, so that the decoders' kick does not reach the controller's outputs.
lv_terminal_max then reads 1.200 V at typical, slow_hot and slow_cold and 1.32 V at fast_cold, where the
controller's and the test mirror's inverters span the core supply itself (XM15P in test_mirror, drain to gate, as
EN rises). In the macro each loop's two break pins (the amplifier's output and the line that it drives) share one
net at the level above the block. `make loops` derives the loop testbenches' own levels in `build/loops/` from
`spice/`, in which each of those pins gets a net of its own and a zero-valued probe joins the two. The PTAT
generator, the VBG buffer and the VH regulator are read there by double injection, the TCC loop and the modulation
reference by one voltage injection. Every other testbench simulates the levels in `spice/`, which hold no
voltage, controlled or behavioural source (tests/test_levels.py). The planted faults fault_knee (the start-code bus
wired MSB first), fault_logic (the key compared one bit short), fault_model_circuit (the shaper's summing pair drawn
from imod_ref) and tcc_core's layout fault are run by the faults check of the same run. In the start-up and
sequence benches an operating point may converge only by ngspice's transient fallback (default settings). Both
benches check their PTAT current there, and the sequence bench fails a case that ends below one half of 10 uA at
27 C, scaled as a PTAT current. The knee bench turns that fallback off and stops with its own message when a sweep
is cut short. tcc_core's keep-alive follower, which halves the knee steps found from zero, is in again: without the
drains' floors it had cost the sequence bench's EN-low point at slow_cold, and without the follower one knee draw
lost a point across its knee (design failures, Knee draw lost with the floors, and the keep-alive follower back).

## 2.5 Gb/s bench parts

The 2.5 Gb/s mode is judged on a channel that closes the eye, so its testbench has a package and a laser with
optical dynamics, and its eye is read after a reference receiver. The rows prbs25_* and pe_supply judge it at PESET
4, the datasheet's code for the specification's laser, and the deck runs PESET 0 too at every corner for the eye's
gain.

| Part | File | Model |
|---|---|---|
| package | `benches/models/package.inc` | a 0.7 nH bond wire from each output pad to its load, 0.3 pF of pad and ESD at the pin |
| dynamic laser | `benches/models/vcsel_dynamic.inc` | single-mode carrier and photon rate equations with the photon number as a square, on the specification laser's electrical part; threshold and slope efficiency as that laser's, so both agree in DC; D 3.0 GHz/sqrt(mA) and K 0.35 ns, D falling by a quarter from 25 to 105 C |
| reference receiver | `benches/measure/eye.py` | fourth-order Bessel-Thomson response at 0.75 times the bit rate, applied to the light |

The laser's small-signal response is that of the single-mode rate equations in Coldren, Corzine and Mashanovitch,
"Diode Lasers and Photonic Integrated Circuits", 2nd edition, section 2.7, with the D-factor and K-factor written
into it. D, K and the two lifetimes were inferred for an 850 nm oxide-confined VCSEL at the slow end of the 2.5 Gb/s
class, not read from a source. The receiver is the optical reference receiver of ITU-T Recommendation G.957,
Annex B, clause B.2. The laser's tests hold its DC light within 1 % of the specification laser's at 3, 8 and 15 mA
and -40, 27 and 105 C and its resonance within 10 % of D sqrt(I - Ith) at two currents, and the receiver's tests
hold its response at its corner frequency.

`benches/prbs25.sp` sends PRBS7 at 2.5 Gb/s from the power-control loop's operating point at 2 mW, with MODSET found
for 10 mA of steady modulation (IMOD - I_T) at 27 C and then held at the corner's temperature, TCSTART 15 and
TCSLOPE 0, at PESET 4 and then at PESET 0. The run fails if the power-control amplifier rests within 0.1 V of a
rail. `make prbs25_codes` runs the pattern at every code at slow_hot, from which the code was chosen, and `make
prbs25_wire` runs the deck at slow_hot with the bond wires at 0.3, 0.5, 0.7, 1.0 and 1.5 nH (datasheet, 2.5 Gb/s
mode, for the figures of both). Figures of the clean-clone run of commit f86ca37:

| Figure | typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| bit errors, PESET 4 | 0 | 0 | 0 | 0 |
| vertical eye after the receiver, PESET 4 (% of steady OMA) | 95.7 | 89.5 | 92.0 | 95.9 |
| vertical eye, PESET 0 | 89.9 | 83.2 | 83.4 | 90.7 |
| crossing spread, PESET 4 (ps) | 93.8 | 71.1 | 95.5 | 85.4 |
| crossing spread, PESET 0 (ps) | 117.9 | 95.3 | 123.7 | 107.8 |
| least laser current above threshold, PESET 4 (mA) | 2.29 | 2.44 | 1.36 | 2.38 |
| supply current over the pattern, PESET 4 (mA) | 4.83 | 4.93 | 3.36 | 4.42 |

The crossing spread misses its 80 ps at typical and at the cold corners and stands in `signoff/pending`. A run of
the deck takes 4.4 to 4.7 CPU minutes (6.8 to 7.6 before its MODSET search was foretold from a line through the two
latest points, which finds 5 points from zero a run in place of 9), over the plan's 3, because it runs two
patterns.

## Tools

The project needs `signoff`, the sign-off command installed on the machine, with ngspice, xschem, Magic, KLayout,
Verilator 5 with a C++ compiler (for ngspice's vlnggen script) and the IHP SG13G2 kit under `$PDK_ROOT`. The kit's PCells run under `$PYTHON_EXE`, a Python with the klayout module. The last line of a `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

A fresh machine is set up and tested with

    python3 -m pip install -r requirements.txt
    make test

`bash .ci/run` does the same from a clean clone, and installs any system package that it lacks first.

| Target | What it does |
|---|---|
| `make netlist` | netlists every xschem cell into `build/xschem`, failing on any missing symbol |
| `make loops` | derives the loop testbenches' levels, each loop broken at its probe, into `build/loops` |
| `make cosim` | builds the controller's Verilator library for d_cosim into `build/cosim` |
| `make layout` | draws tcc_core into `build/layout` and extracts it |
| `make picture` | redraws `doc/tcc_core_layout.png` from the built layout |
| `make sim` | the main job: the PRBS7 testbench at typical, printing its figures |
| `make logic` | the test-mode controller's two Icarus benches, printing failed checks and unknown bits |
| `make opcheck` | the whole driver's operating point from zero at 288 points over the corners, temperatures, VDDC and codes, with how each converged, its Newton iterations, CPU seconds and largest sg13_lv terminal difference (`OPCHECK_OUT` sets the folder) |
| `make prbs25` | PRBS7 at 2.5 Gb/s into the package and the dynamic laser at the four corners, with the eye after the reference receiver (`PRBS25_OUT` sets the folder) |
| `make unit` | the measurement scripts' own tests |
| `make test` | unit tests, then `signoff run` on both configurations in `signoff/` at once (the drawn core on one core, the driver on the rest where there are more than four), then prints `signoff/pending` |

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells |
| `spice/` | the levels above the leaf cells |
| `rtl/` | the test-mode controller and its wrapper for d_cosim |
| `layout/` | the Magic script of tcc_core and the maker of its device cells |
| `flow/` | the controller's design configuration, constraints and timing script for the OpenROAD flow |
| `model/` | the real-number model of the driver, `vcsel_driver_model.sv` |
| `benches/` | ngspice testbenches, the VCSEL, photodiode, package and dynamic-laser models, the measurement scripts in `measure/` and the model bench in `model/` |
| `signoff/` | configurations, the locked limits and the pending list |
| `tools/` | the PRBS7 stimulus generator, the loop testbenches' levels, the layout picture, the datasheet's curves and the tables of a run's rows |
| `tests/` | tests of the measurement scripts, the stimulus, the VCSEL model and the real-number model, the controller's testbenches in `logic/`, and in `faults/` the planted faults |
| `doc/` | datasheet, design review, design failures, the real-number model and the pictures |

## Run times

The last whole CI run took 33 minutes (1960 s) of wall time and ended with exit 0 (`bash .ci/run` on a clean clone
of commit f86ca37, 8 cores, empty HOME, CI=true): tcc_core in SIGNOFF PASS and vcsel_driver in SIGNOFF OPEN. Its
runs' spans add to 205.0 CPU minutes in 136 simulation and flow runs (`run_cost.py`), at least 103 minutes on 2
cores, within the plan's 230 CPU minutes and 110 minutes on 2 cores, against 364.5 and 182 in the run of commit
61ff700. The circuit and the benches changed little between the two, and the machine ran faster: a knee run at
typical took 2.94 CPU minutes for 25,040 Newton iterations, where a knee run of commit 61ff700 alone had taken 279 s
for 24,905. The knee bench is the largest part (70.9 CPU minutes in 23 runs), and the drawn core's own knee row
repeats the driver's knee at the same three corners on the same netlist (8.8 CPU minutes; both gave 0.236623,
2.03493 and 1.70883 C in this run). The 33 minutes of wall time are just over the 30 that CI aims at, and on 2
cores the run would take at least 103 minutes, within the 120-minute cut-off by little.
`make test` runs the driver's configuration on every core and then the drawn core's on three, one for each knee
corner.

On slower days this machine ran the same decks much slower than when the plan's budgets were set. A knee run of
commit ce2dfc7 at typical, alone on the machine, took 262 s and 27,562 Newton iterations, the count of its own whole
run, where it took 153 s beside seven other runs, and that commit's PTAT loop run took 23.6 s alone against 14.4 s
in its own whole run. Eight copies of one PTAT loop run side by side took 28.5 to 35.1 s each against about 23 s
alone. About half of a knee run's iterations go to its 17 points from zero, and about a third of its time to the
kit's PSP models set up again at each of its 515 temperature steps (`perf record`: setup_model and setup_instance),
since the kit's subcircuit gives each MOSFET its own model card. The bench's grid, its codes and its draws are those
that the knee's definition needs, and no other stepping method finds the points from zero (source stepping and
spice3 gmin stepping fail at once), so the knee's cost stays until ngspice can continue a point from one analysis
to the next.

| Runs (folder) | runs | typical | slow_cold | CPU minutes in the run |
|---|---|---|---|---|
| tcc_core/spec/knee | 3 | 3.03 | 2.89 | 8.8 |
| vcsel_driver/faults/fault_knee/run/spec/knee | 3 | 3.15 | 3.74 | 10.2 |
| vcsel_driver/faults/fault_logic/run/spec/tmc_sim | 1 | 0.00 |  | 0.0 |
| vcsel_driver/faults/fault_model_circuit/run/spec/model | 4 | 2.53 | 3.37 | 12.2 |
| vcsel_driver/faults/fault_tap/run/spec/pe_tap | 4 | 1.14 | 1.29 | 4.3 |
| vcsel_driver/spec/apc_loop | 8 |  |  | 4.8 |
| vcsel_driver/spec/ceiling | 4 | 1.60 | 1.93 | 6.7 |
| vcsel_driver/spec/compliance | 4 | 0.62 | 1.07 | 3.4 |
| vcsel_driver/spec/knee | 23 | 2.94 | 2.88 | 70.9 |
| vcsel_driver/spec/model | 4 | 1.67 | 2.23 | 8.0 |
| vcsel_driver/spec/modref_loop | 4 | 0.61 | 0.67 | 2.5 |
| vcsel_driver/spec/pe_tap | 4 | 0.64 | 0.99 | 2.8 |
| vcsel_driver/spec/prbs | 4 | 2.45 | 2.50 | 10.0 |
| vcsel_driver/spec/prbs25 | 4 | 3.36 | 3.09 | 12.7 |
| vcsel_driver/spec/ptat_loop | 4 | 0.26 | 0.26 | 1.0 |
| vcsel_driver/spec/sequence | 4 | 3.31 | 3.30 | 14.8 |
| vcsel_driver/spec/startup | 8 |  |  | 5.3 |
| vcsel_driver/spec/supply | 4 | 0.54 | 0.92 | 2.9 |
| vcsel_driver/spec/tcc_loop | 8 |  |  | 2.0 |
| vcsel_driver/spec/testpin | 24 | 0.61 | 0.75 | 15.8 |
| vcsel_driver/spec/tmc_flow | 1 | 1.46 |  | 1.5 |
| vcsel_driver/spec/tmc_sim | 1 | 0.00 |  | 0.0 |
| vcsel_driver/spec/vbg_loop | 4 | 0.25 | 0.28 | 1.1 |
| vcsel_driver/spec/vh_loop | 4 | 0.80 | 0.88 | 3.4 |
| all | 136 | | | 205.0 |

A knee run at typical took 3.2 CPU minutes alone and 6.5 in the whole run, and a test-pin run 0.5 and 0.86,
against 9.4 and 1.3 in the run of commit c0fa1a3. Each run finds the first point of each analysis from zero and
every continuation that fails in a sweep, and prints the count (`points_from_zero`, `first_points`,
`failed_continuations`). A knee run at typical has 17 analyses, and its other points from zero are steps across
a knee. Two causes that had cost a point from zero at the second point of every dc analysis are gone: the bench
laser's junction is a behavioural current, which nothing limits, and no input bridge of the controller is high in
a dc analysis (design failures, Second point lost at the controller's input bridges). Each start code's MODSET is
foretold from one point of the base current at 20 C and from the last searched code's line, so every code is swept
once, and a knee that misses its coded temperature by more than 12 C stops the search, so the planted fault's runs
(4.5 CPU minutes at typical) cost less than a clean one. The test-pin deck runs on KLU. The steps across a knee
remain: with tcc_core's keep-alive follower a knee run at typical finds 21 points from zero, against 39 without
it, and took 2.6 CPU minutes in the whole run of commit 6617327. The supply bench visits its nine cases in one transient, because with the VH regulator
in, points of its earlier dc sweep failed from zero at slow_cold in every fallback. It runs at maxord 2, because at
maxord 1 the first step of every transient writes past the end of one of ngspice's state vectors once an XSPICE
bridge holds analog state, which now and then stopped the deck on a heap error (design failures, Supply deck
stopped by a heap error, the cause). A unit test holds every bench's transients at order 2 or more.

A knee run at typical finds its 17 first points and its failed continuations from zero by dynamic gmin
stepping, about 1,100 Newton iterations and 5 s each, and each of its 513 continued points costs about 0.24 s.
Nearly all of that is the kit's PSP models set up again at the new temperature, since the kit's subcircuit gives
each MOSFET its own copy of the model card, while a continued point of a source sweep costs about 1 ms. Without
mismatch a knee run loses 4 steps across a knee at typical and 8 at slow_cold, and the 20 mismatch draws of the
whole run lost 3 to 14 each. The knee and model benches go straight to gmin stepping at every point from zero (noopiter, given as a
command in the control section, because the .options card had no effect there), since direct Newton found none of
their points and gmin stepping clears the iterate before it starts. The points and figures are the same, with
fewer Newton iterations:

| Bench | corner | iterations before | iterations after |
|---|---|---|---|
| knee | typical | 27,465 | 25,735 |
| knee | slow_cold | 30,573 | 28,893 |
| model | typical | 60,256 | 56,380 |
| model | slow_cold | 75,640 | 70,388 |

The 17 first points of a knee run at typical, found one by one side by side with and without noopiter, took 106.7
against 111.0 CPU s. Run side by side with the decks and netlist of commit 25a8cc8, a knee run with noopiter and
the drawn core's capacitor floor took 5.05 against 5.49 CPU minutes at typical and 5.29 against 5.73 at slow_cold
(`signoff sim ... knee --samples 0`, timed with `/usr/bin/time`), with the same figures except knee.error_c at
typical, 0.233613 against 0.233614. Single runs on this shared machine spread from 4.8 to 5.7 minutes.

The trim and code searches (MODSET, CEILSET and APCSET) stop as soon as two adjacent codes bracket the target, and
each trial after the first lies on the line through the last two. The MODSET search starts at the code that 0.163 mA
a code foretells, and the CEILSET search foretells its second trial from code 31 alone, because code 0 gives about
0.68 of code 31's total at typical and at slow_cold. Every trial is an operating point of its own: in a dc sweep of
the code each code step lost its continuation and cost as much as a point from zero (design failures, MODSET search
as one dc sweep of the code). The searches are in `benches/modset_bracket.inc`, `ceilset_bracket.inc` and
`apcset_bracket.inc`, and `tests/test_code_search.py` runs them and the 2.5 Gb/s deck's search on stand-in circuits.
The sequence deck still trims CEILSET with the earlier stepping search (`ceilset_search.inc`), and the 2.5 Gb/s deck
foretells MODSET from the line through its two latest points (`prbs25_search.inc`, shared by its two patterns). The
TCC loop deck reads its temperature from the `.temp` card rather than from an operating point, and the decks below
go straight to gmin stepping (noopiter) at every point from zero.

Each run below was made with `signoff sim signoff/vcsel_driver.toml BENCH --corner C --samples 0`, before (commit
8ef0f7f) and after on the same day. Apart from the counts of points and Newton iterations, every figure that the
runs print is the same within 5e-5 of its value: the codes and trims, the PRBS, test-pin, ceiling and compliance
figures, the phase margins and the supply's IMOD. The one exception is trim_error_steps at fast_cold (0.498133
against 0.49808), where the trimmed code lies nearly half a step from the target and the step is now read between
the two codes that bracket it, not toward the code tried last. The CPU minutes are each run's span from its deck to
its run.log. The runs of apc_loop after the change, both sets of tcc_loop and every run at fast_cold and slow_hot
were made with `-j 1`, which runs a bench's cases one after another and writes every post log at the end, so their
spans start at the end of the case before.

| Bench | corner | CPU minutes before | after | points from zero before | after |
|---|---|---|---|---|---|
| prbs | typical | 4.87 | 3.34 | 5 | 3 |
| prbs | slow_cold | 4.36 | 3.82 | 4 | 4 |
| prbs | slow_hot | 3.71 | 3.56 | 6 | 5 |
| testpin | typical | 1.19 | 1.08 | 3 | 3 |
| testpin | slow_cold | 1.46 | 1.39 | 5 | 5 |
| ceiling | typical | 2.63 | 2.25 | 13 | 12 |
| ceiling | slow_cold | 3.52 | 2.50 | 18 | 16 |
| ceiling | fast_cold | 2.10 | 1.82 | 11 | 9 |
| compliance | typical | 1.37 | 1.21 | 9 | 8 |
| compliance | slow_cold | 2.83 | 2.02 | 15 | 13 |
| compliance | fast_cold | 2.18 | 1.83 | 16 | 13 |
| apc_loop, resp 0.05 | typical | 1.53 | 1.09 | 8 | 7 |
| apc_loop, resp 0.5 | typical | 1.54 | 1.12 | 8 | 7 |
| apc_loop, resp 0.05 | slow_cold | 1.41 | 0.94 | 9 | 6 |
| apc_loop, resp 0.5 | slow_cold | 1.35 | 1.09 | 9 | 7 |
| apc_loop, resp 0.05 | fast_cold | 1.32 | 0.97 | 9 | 7 |
| apc_loop, resp 0.5 | fast_cold | 1.51 | 1.23 | 10 | 8 |
| vh_loop | typical | 1.33 | 1.10 | 9 | 8 |
| modref_loop | typical | 1.12 | 0.88 | 7 | 6 |
| supply | typical | 1.26 | 0.99 | 4 | 3 |
| tcc_loop, 60 C | typical | 0.52 | 0.37 | 4 | 3 |
| tcc_loop, 105 C | typical | 0.53 | 0.30 | 4 | 3 |
| tcc_loop, 60 C | slow_cold | 0.52 | 0.41 | 4 | 3 |
| tcc_loop, 105 C | slow_cold | 0.41 | 0.33 | 4 | 3 |

Runs made at the same moment, the deck before beside the deck after, on the machine as it was loaded then, gave:

| Bench | corner | CPU minutes before | after |
|---|---|---|---|
| prbs | typical | 4.82 | 4.20 |
| ceiling | slow_cold | 3.40 | 3.02 |
| compliance | slow_cold | 2.81 | 2.20 |
| apc_loop, resp 0.05 | slow_cold | 1.50 | 1.11 |
| apc_loop, resp 0.5 | slow_cold | 1.49 | 1.15 |
| testpin | typical | 1.22 | 1.25 |

The test-pin deck's saving, about 100 Newton iterations at each of its three points from zero (11,732 against
12,035 at typical), lies within the spread of single runs. Scaled to the whole run of f1005db, the other benches
would take roughly 12 to 20 CPU minutes less, out of 441.9. The PRBS transient keeps its 20 ps largest step, because
at 30 and at 50 ps the overshoot moved by 0.35 to 0.50 points (design failures, PRBS pattern at a 50 ps largest
time step).

## Operating point

`make opcheck` finds the whole driver's point from zero at 288 points (every corner, -40, 27 and 105 C, VDDC 1.08
and 1.32 V, TCSTART 0, 7 and 15, MODSET 0, 8, 40 and 127, EN high), and prints how ngspice reached each one and the
largest terminal difference of any sg13_lv device there. It is a tool for design, not a gate.

| corner | direct | gmin | source | transient | failed | iterations | analysis CPU s |
|---|---|---|---|---|---|---|---|
| typical | 0 | 72 | 0 | 0 | 0 | 189659 | 1165 |
| slow_hot | 0 | 69 | 0 | 0 | 3 | 230628 | 1397 |
| slow_cold | 0 | 69 | 0 | 0 | 3 | 230628 | 1385 |
| fast_cold | 0 | 72 | 0 | 0 | 0 | 179147 | 1110 |
| all | 0 | 282 | 0 | 0 | 6 | 830062 | 5056 |

These counts are from the circuit of commit f36f4fa (`make opcheck OPCHECK_JOBS=4`), beside the faults check of
the whole run. The grid sets the temperature and VDDC itself, so slow_hot and slow_cold run the same points. The
three points that fail at ss are at -40 C and VDDC 1.32 V, TCSTART 0 with MODSET 40 and 127 and TCSTART 7 with
MODSET 8, as on the circuit of commit 3f15c95, which failed the same three and one at typical (TCSTART 0, MODSET
40) that now converges. Which of these points needs a fallback belongs to the path from zero as much as to the
circuit, and no bench of the whole run finds a point at -40 C and 1.32 V from zero. The grid's largest sg13_lv
difference is 1.320 V, on XMVHHOLD's gate at VDDC.

The predriver that meets the edge limit lost points there. On its circuit of commit 587bbb4, before the tap was
joined, the grid found 276 of the 288 points (`make opcheck`, typical and fast_cold at all 72). Six points at ss,
-40 C and VDDC 1.32 V fail in every fallback at each of slow_hot and slow_cold: TCSTART 0 with MODSET 8, 40 and 127,
TCSTART 7 with MODSET 0 and 40, and TCSTART 15 with MODSET 40. Either of two of its changes alone, the 800 um pass
device or the small level-shift devices, makes the point at TCSTART 0 and MODSET 8 fail, and the design needs both
(design failures, Operating points lost at ss, -40 C and 1.32 V). The grid has not been run on the circuit with the
tap.

Direct Newton diverges at every point within about six iterations. The first iterate leaves nearly every MOSFET
off, and the kit's PSP103 model has no step limiting, so the next step at any node that a saturated device drives
is about its drain current over its output conductance, and the iterate reaches NaN. The design failures
(Operating point from zero on gmin stepping) give the traces and the smallest deck that shows the unlimited step.
