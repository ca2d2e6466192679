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
   EN          TCSTART[3:0]   TCSLOPE[3:0] ^ ibase   | icompt    ^ gp, gn   | replicas
                     ^ tapa, tapb   +---------+      |      +-----------+   v
                     |              | mod_dac |      |      | predriver |  +-------------+
                     |              +---------+      |      +-----------+  | test_mirror |--> ATEST
                     |               MODSET[6:0]     |       DINP, DINN    +-------------+
                     +-------------------------------+-----------------------< SEL[2:0], EN
```

The leaf cells are xschem schematics in `xschem/`, one block a file. The levels above are SPICE
(`spice/modulation.spice`, `spice/vcsel_driver.spice`). Until the test-mode controller is built, the selection
SEL[2:0] is a pin of the macro at VDDC levels: 1 selects the bias, 2 the modulation, 3 the compensation on test
tap A and 7 the compensation on test tap B, and every other code is off. The test taps of the compensation ladder
start the loop near -60 C and -10 C, so that the tester can read the compensation at 27 C. CEILSET[4:0] trims the
total-current ceiling in 1.25 % steps and is set by the tester at 27 C for 20.5 mA at OUTP with the photodiode open.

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
points. `signoff/tcc_core.toml` judges the drawn core by DRC, LVS, extraction and its knee at every corner. Its deck,
`benches/core_knee.sp`, runs the analysis of the knee bench with every other block as its schematic. The planted
fault gives each pair of first-level tap switches the other's tap, and LVS finds it. The layout is in
`doc/tcc_core_layout.png`.

| Row or figure (limit) | typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| core_knee (12 C), extracted core | 0.27 | 2.07 | 2.07 | 1.03 |
| tcc_core.area_um2 | 20618 | | | |
| tcc_core.wiring_fF | 1107 | | | |

These figures come from the clean-clone run of commit 5df2efb, in which `signoff run signoff/tcc_core.toml` ended
SIGNOFF PASS, with DRC clean, LVS matched (138 devices and 15 ports) and the planted layout fault caught by LVS. Its
four knee runs took 2.3 to 2.8 minutes each. The schematic's knee, in the whole run before the core was drawn, was
0.29, 2.09, 2.09 and 1.01 C at the same corners.

## Results

Figures from the clean-clone run of commit 5df2efb (`bash .ci/run`, `signoff run signoff/vcsel_driver.toml`). The
drawn tcc_core is simulated as its extracted netlist in every bench, and every other block as its schematic with
junction areas and estimated wire loads. No figure comes from the model yet. Everything that fails stands in
`signoff/pending`, with its reason. Mismatch rows take 20 fixed-seed draws at typical.

| row (limit) | typical | slow_hot | slow_cold | fast_cold | state |
|---|---|---|---|---|---|
| function_typical (0 bits) | 0 | | | | met |
| function (0 bits) | 0 | 0 | 0 | 0 | met |
| rise_fall (200 ps) | 89.5 | 84.8 | 94.6 | 94.0 | met |
| rise_fall_stretch (140 ps) | 89.5 | 84.8 | 94.6 | 94.0 | stretch, met |
| supply_current (5 mA) | 3.13 | | | | met |
| knee (12 C) | 0.27 | 2.07 | 2.07 | 1.03 | met |
| knee_mismatch (12 C) | 0.42 to 6.67 | | | | met |
| npn_vce (1.2 V) | 0.76 | 0.76 | 0.76 | 0.75 | met |
| tempco (1.2 %/C) | 1.39 | 1.31 | 1.31 | 1.57 | met |
| tempco_mismatch (1.2 %/C) | 1.32 to 1.42 | | | | met |
| tcc_stability (50 deg) | 89.9 to 91.7 | 89.9 to 92.5 | 89.9 to 92.5 | 89.5 to 90.5 | met |
| compliance (2 %) | 0.69 | 0.73 | no value (20 mA not reached) | 1.25 | pending |
| apc_stability (50 deg) | 89.4 to 89.6 | 89.9 | 89.6 | 89.1 to 89.2 | met |
| ptat_startup (20 us) | 3.34 | 5.15 | 4.23 | 2.77 | met |
| test_pin (3 %) | 2.18 | 4.14 | 4.52 | 28.4 | pending |
| test_pin_mismatch (3 %) | 2.19 to 15.2 | | | | pending |
| modulation_supply_stretch (2 %) | 7.10 | 5.90 | 6.00 | 8.03 | stretch, missed |
| ceiling_total (21 mA) | 20.86 | 20.63 | 20.63 | 21.78 | pending |
| ceiling_reach (20 mA) | 19.92 | 19.83 | 19.83 | 20.85 | pending |
| clamp_imod_min (14 mA) | 15.31 | 14.51 | 14.51 | 16.11 | met |
| clamp_imod_max (17 mA) | 15.46 | 15.62 | 15.62 | 16.35 | met |
| test_pin_sequence (0.1 uA) | 0.055 | 0.034 | 0.053 | 0.095 | met |
| sequence_peak (21 mA) | 19.8 | 20.9 | 4.63 | 20.3 | met |
| sequence_tail_gate (1.2 V) | 0.34 | 0.56 | 0.40 | 0.32 | met |
| stack_margin (0.05 V) | -0.14 | -0.11 | no value | -0.19 | pending |
| extinction_ratio, model_agreement, logic_* | no bench | | | | pending, parts not built |

The temperature sweeps set the corner's process and supplies and sweep the temperature, so slow_hot and slow_cold
give the same knee and tempco. The test pin is set at typical and at the cold corners by the compensation and at
slow_hot by the modulation at the largest code, where IMOD stands at the clamp. At fast_cold the compensation's
reference of about 19 uA comes out of the modulation tail 1.41 times as large, while ATEST reads the reference side.
The planted fault fault_knee (the start-code bus wired MSB first) was caught in the same run, with a knee error of
27.3 C at every corner. The verdict of that run was SIGNOFF OPEN for vcsel_driver and SIGNOFF PASS for tcc_core. In
the start-up and sequence benches an operating point converged only by ngspice's transient fallback (default
settings). Both benches check their PTAT current there. The sequence bench ends each of its three cases with the
PTAT current against its nominal 10 uA at 27 C, scaled as a PTAT current, and fails below one half.

## Tools

The project needs `signoff`, the sign-off command installed on the machine, with ngspice, xschem, Magic, KLayout and
the IHP SG13G2 kit under `$PDK_ROOT`. The kit's PCells run under `$PYTHON_EXE`, a Python with the klayout module. The last line of a `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

A fresh machine is set up and tested with

    python3 -m pip install -r requirements.txt
    make test

`bash .ci/run` does the same from a clean clone, and installs any system package that it lacks first.

| Target | What it does |
|---|---|
| `make netlist` | netlists every xschem cell into `build/xschem`, failing on any missing symbol |
| `make layout` | draws tcc_core into `build/layout` and extracts it |
| `make picture` | redraws `doc/tcc_core_layout.png` from the built layout |
| `make sim` | the main job: the PRBS7 testbench at typical, printing its figures |
| `make opcheck` | the whole driver's operating point from zero at 144 points over the corners, temperatures, VDDC and codes, with how each converged, its Newton iterations and CPU seconds (`OPCHECK_OUT` sets the folder) |
| `make unit` | the measurement scripts' own tests |
| `make test` | unit tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells |
| `spice/` | the levels above the leaf cells |
| `layout/` | the Magic script of tcc_core and the maker of its device cells |
| `benches/` | ngspice testbenches, the VCSEL and photodiode models, and the measurement scripts in `measure/` |
| `signoff/` | configurations, the locked limits and the pending list |
| `tools/` | the PRBS7 stimulus generator and the layout picture |
| `tests/` | tests of the measurement scripts, the stimulus and the VCSEL model, and in `faults/` the planted faults |
| `doc/` | design review, design failures and the picture of the drawn core |

## Run times

One whole CI run (`bash .ci/run` on a clean clone of commit 5df2efb, 8 cores, empty HOME) took 36 minutes
(2145 s), about 3 of them in the install, the build and signoff/tcc_core.toml, 29 in the driver's spec check and 4 in
its planted fault, against an aim of 30. The run before the changes below (commit ed6e29f) took 58 minutes.
The minutes a run below are each run's span in that run's folder, from its deck to its last file, with every run on
one thread and eight runs side by side.

| Bench | typical | slow_cold | budget |
|---|---|---|---|
| prbs | 1.5 | 1.6 | 5 |
| knee | 2.9 | 2.2 | 2 |
| tempco | 3.2 | 2.9 | 2 |
| testpin | 1.0 | 1.1 | 1 |
| compliance | 0.9 | 1.3 | 1 |
| supply | 1.1 | 1.6 | 1 |
| sequence | 2.2 | 3.4 | 1 |
| ceiling | 0.8 | 0.8 | 1 |
| startup (1 us ramp and EN case, 100 us ramp) | 0.9, 0.7 | 1.0, 0.7 | 1 |
| apc_loop (each responsivity) | 0.9 to 1.0 | 1.2 | 1 |
| tcc_loop (60 C, 105 C) | 0.3, 0.3 | 0.3, 0.4 | 1 |
| knee of signoff/tcc_core.toml | 2.8 | 2.3 | 2 |

Since that run the knee bench gives the tempco from its own sweeps, and the tempco bench is gone. Single runs of
the knee, test-pin and sequence benches before and after that change and the cuts that followed are compared in
doc/failures.rst (Run cost of the knee, test-pin and sequence benches). A merged knee run takes about half of what a
knee run and a tempco run took, the test pin about 0.8 of its own and the sequence bench 0.46 at typical and 0.66 at
slow_cold. Every analysis, and every continuation that fails, finds its point from zero by dynamic gmin stepping
(900 to 1,700 Newton iterations, against about 13 for a continued point). The second point of every dc sweep and
the step across each knee fail to continue, so a knee sweep pays about three such points a code. knee, testpin and
sequence stay over their budgets until the driver's point from zero converges by direct Newton, which is open. The
supply bench steps VDDA in 50 mV, because its points then continue where 0.3 V steps failed.
