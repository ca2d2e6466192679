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

## Results

Figures from the clean-clone CI run of commit 2d2e28b (`bash .ci/run`, `signoff run signoff/vcsel_driver.toml`), all from schematic netlists with junction areas and estimated wire loads. No figure yet comes from an extracted layout or from the model. The verdict of that run is SIGNOFF OPEN: everything that fails stands in `signoff/pending`. (a) is from `signoff sim ... prbs --corner slow_hot` after the PRBS deck moved to TCSTART 15 and TCSLOPE 0, with which the same deck gives 0 errors and 90 ps at typical. 

| row | typical | slow_hot | slow_cold | fast_cold | state |
|---|---|---|---|---|---|
| function_typical (bits) | 0 | | | | met |
| function (bits) | 0 | 0 (a) | no value | 0 | pending |
| rise_fall (ps, 200) | 90 | 164 (a) | no value | 86 | pending |
| rise_fall_stretch (140) | 90 | 164 | | 86 | stretch, missed at slow_hot |
| supply_current (mA, 5) | 3.06 | | | | met |
| knee (C, 12) | 0.93 | 2.22 | 2.22 | 0.67 | met |
| knee_mismatch (20 draws) | 0.3 to 11.3, two draws no value | | | | pending |
| npn_vce (V, 1.2) | 0.76 | 0.76 | 0.76 | 0.75 | met |
| tempco (%/C, 1.2) | no value (an operating point failed) | no value (6.12 mA at the knee, 2.07 % off) | no value (same) | no value (6.23 mA at the knee) | pending |
| tcc_stability (deg, 50) | 90.1 to 92.5 | 90.0 to 93.3 | 90.0 to 93.3 | 89.7 to 91.5 | met |
| compliance (%, 2) | no value (20 mA not reached) | no value | no value | 1.28 | pending |
| apc_stability (deg, 50) | 89.8 to 89.9 | 90.1, open at resp 0.5 | open at resp 0.5 | 89.7 to 89.8 | pending |
| ptat_startup (us, 20) | 1.25 | 2.24 | 0.44 | 0.62 | met |
| test_pin (%, 3) | 2.43 | 69.5 | no value | no value | pending |
| total_ceiling (mA, 21) | 18.6 | 15.7 | 16.0 | 21.8 | pending |
| test_pin_sequence (uA, 0.1) | 1.7e-6 | 2.8e-5 | 1.0e-6 | 1.0e-6 | met |
| stack_margin (V, 0.05) | no value | no value | no value | no value | pending |
| modulation_supply_stretch (%, 2) | 6.66 | 5.59 | no value | 7.70 | stretch, missed |
| extinction_ratio, model_agreement, logic_* | no bench | | | | pending, parts not built |

## Tools

The project needs `signoff`, the sign-off command installed on the machine, with ngspice, xschem and the IHP
SG13G2 kit under `$PDK_ROOT`. The last line of a `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

A fresh machine is set up and tested with

    python3 -m pip install -r requirements.txt
    make test

`bash .ci/run` does the same from a clean clone, and installs any system package that it lacks first.

| Target | What it does |
|---|---|
| `make netlist` | netlists every xschem cell into `build/xschem`, failing on any missing symbol |
| `make sim` | the main job: the PRBS7 testbench at typical, printing its figures |
| `make unit` | the measurement scripts' own tests |
| `make test` | unit tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells |
| `spice/` | the levels above the leaf cells |
| `benches/` | ngspice testbenches, the VCSEL and photodiode models, and the measurement scripts in `measure/` |
| `signoff/` | configurations, the locked limits and the pending list |
| `tools/` | the PRBS7 stimulus generator |
| `tests/` | tests of the measurement scripts and the stimulus |
| `doc/` | design review and design failures |

## Run times

One whole CI run (`bash .ci/run` on a clean clone, 8 cores, with other simulations sharing the machine) took 105 minutes, 102 of them in the spec check, against an aim of 30. The
budgets were 6 CPU minutes for a PRBS7 run, 1 for knee and tempco and half a minute for the rest. Measured CPU
times a run, with eight runs side by side:

| Bench | CPU minutes a run |
|---|---|
| prbs | 5 to 9 |
| knee | 8 to 10 |
| tempco | 6 to 7 |
| testpin | 2 to 3, 14 at slow_cold |
| compliance, stack, supply | 3 to 5, 20 to 25 at slow_cold, now stopped at 12 |
| apc_loop, startup, tcc_loop, ceiling, sequence | under 2, apc_loop 9 at slow_cold |

Each temperature step costs about half a second, because the kit's npn13G2 card depends on the temperature and
is evaluated again for each of the 233 instances. Operating points at ss and -40 C converge slowly or not at all,
which is the main cost at slow_cold.
