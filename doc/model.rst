Real-number model
=================

``model/vcsel_driver_model.sv`` gives IMOD, IBIAS, the compensation's share of IMOD, the VCSEL's light at ones
and zeros and the test pin's current for any codes, temperature and photodiode responsivity. It follows the
macro's signal path block by block, and each block's equation has the parameters that the model bench fits
from that block's own simulation at the corner. It runs in Icarus Verilog 13 (``iverilog -g2012``) and is
combinational in its inputs.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Type
     - Meaning
   * - ``en``
     - logic
     - low turns every current, the light and ATEST off
   * - ``modset``, ``tcstart``, ``tcslope``, ``apcset``, ``ceilset``
     - logic [6:0], [3:0], [3:0], [4:0], [4:0]
     - the macro's codes
   * - ``sel``
     - logic [2:0]
     - 000 off, 001 bias, 010 modulation, 011 compensation on test tap A, 111 on test tap B, every other code off
   * - ``temp_c``
     - real
     - temperature in C
   * - ``resp_a_per_w``
     - real
     - photodiode responsivity in A/W, 0 for an open photodiode
   * - ``imod_ma``, ``ibias_ma``
     - real
     - IMOD at OUTN with data low, and IBIAS, in mA
   * - ``icomp_ma``
     - real
     - the compensation's share of IMOD at the output, in mA
   * - ``p_one_mw``, ``p_zero_mw``
     - real
     - light at ones and zeros, in mW
   * - ``atest_ua``
     - real
     - the selected current over 100, in uA

Equations
---------

Currents are in uA at the references and in mA at the pins, and dT is the temperature less 27 C.

The PTAT current is I_PTAT = ``ptat_ua`` (T / 300.15 K)(1 + ``ptat_tc1`` dT + ``ptat_tc2`` dT^2).

The compensation takes case k, which is TCSTART, or 16 with SEL 011 and 17 with SEL 111, since a test tap
replaces the start code as the amplifier's reference. Above the knee it grows as
q = ``comp_slope[k]`` (T - ``knee_c[k]``) + ``comp_curve[k]`` (T - ``knee_c[k]``)^2, and below it is zero. The
loop's largest current bounds it softly, I_C = q / (1 + (q / ``comp_max_ua``)^n)^(1/n) with n the fitted
``comp_sharpness``.

The shaper gives n1 I_C + a I_C^1.5 + b I_C^2 for slope code s, where each of n1, a and b is quadratic in
temperature (``shaper_n1[s]``, ``shaper_n1_tc[s]``, ``shaper_n1_tc2[s]`` and the same for a and b). The DAC's base
is I_PTAT (1 + ``dac_tc`` dT) times the sum of ``dac_weight[i]`` over the bits of MODSET that are set. Both are
referred to imod_ref, so they include the summing mirror.

The trimmed reference is ``ceil_step_ua`` (``ceil_base`` + CEILSET)(1 + ``ceil_tc1`` dT + ``ceil_tc2`` dT^2). The
clamp's limit is ``clamp_ratio`` x ``clamp_share`` x the reference x (1 + ``clamp_tc`` dT), where ``clamp_share``
is ICLAMP's share of the reference. Below the limit imod_ref is the base plus the shaped current, and above it
imod_ref is the limit less ``clamp_droop`` times the excess.

IMOD is imod_ref times a ratio that depends on the level and the temperature, the sum over j of
(``output_ratio[j]`` + ``output_ratio_tc[j]`` dT) L^j for j from 0 to 3, where L = ln(imod_ref / 100 uA) and
imod_ref is taken as at least 1 uA. The bias sink's ratio is ``bias_ratio[0]`` (1 + ``bias_ratio_tc`` dT) +
``bias_ratio[1]`` L + ``bias_ratio[2]`` L^2 on its own reference.

The bias reference can reach the trimmed reference less ``copy_gain`` x imod_ref, which sets IBIAS's ceiling.
The APC holds the mean of the light at ones and zeros at the monitor current target over the responsivity. The
target is (``apc_base_ua`` + the sum of ``apc_bit_ua[i]`` over the bits of APCSET)(1 + ``apc_tc1`` dT +
``apc_tc2`` dT^2). IBIAS is the current that gives that mean, within zero and its ceiling, and an open
photodiode puts it at the ceiling. The light is the bench VCSEL's, P = SE(T)(I - Ith(T)) above threshold, with
Ith = 0.8 mA + 1e-4 mA/C^2 (T - 20 C)^2 and SE = 0.30 W/A (1 - (T - 25 C) / 250 C).

The compensation's share of IMOD is IMOD (imod_ref - base) / imod_ref. ATEST is the selected current over 100,
and the compensation selections read IMOD through the tail's replica, which at MODSET 0 is the compensation
alone.

Parameters
----------

Without a parameter file the model takes the design's nominal values, so that a testbench that has no fitted
values still runs. A file named by ``+vcsel_model_params=FILE`` replaces them. Each of its lines is
``name index value`` (index 0 for a single value), it must set each of the model's 240 values exactly once, and
the model stops with ``$fatal`` on a missing, repeated, unknown or out-of-range entry.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Parameters
     - Values
     - Nominal
     - Fitted from
   * - ``ptat_ua``, ``ptat_tc1``, ``ptat_tc2``
     - 3
     - 10 uA, 0, 0
     - ptat_gen against temperature
   * - ``knee_c``, ``comp_slope``, ``comp_curve``
     - 18 each
     - 20 C + code x 55/15 C, -60 C and -10 C for the taps; 0.33 uA/C; 0
     - tcc_core against temperature for every start code and both taps
   * - ``comp_max_ua``, ``comp_sharpness``
     - 2
     - 1000 uA (no limit), 8
     - the same sweeps
   * - ``shaper_n1``, ``shaper_a``, ``shaper_b`` and their ``_tc`` and ``_tc2``
     - 16 each
     - 2, 0.0172 x s, 3.7e-5 x s^2; 0
     - slope_shaper's transfer for every slope code at -40, 27 and 105 C
   * - ``dac_weight``, ``dac_tc``
     - 8
     - 0.15 x 2^i, 0
     - mod_dac along its single bits at 27 C, and at MODSET 64 against temperature
   * - ``output_ratio``, ``output_ratio_tc``
     - 8
     - 100, then 0
     - IMOD at OUTN against imod_ref in every sweep of the output path
   * - ``bias_ratio``, ``bias_ratio_tc``
     - 4
     - 100, then 0
     - the bias sink from zero to the ceiling at 27 C, and at the ceiling against temperature
   * - ``ceil_base``, ``ceil_step_ua``, ``ceil_tc1``, ``ceil_tc2``
     - 4
     - 66, 2.5 uA, 0, 0
     - the bias reference at CEILSET 0 and 31, and at 31 against temperature
   * - ``clamp_share``, ``clamp_ratio``, ``clamp_droop``, ``clamp_tc``, ``copy_gain``
     - 5
     - 0.25, 3, 0, 0, 1
     - imod_ref driven past the clamp at -40, 27 and 105 C, and the bias reference at the ceiling
   * - ``apc_base_ua``, ``apc_bit_ua``, ``apc_tc1``, ``apc_tc2``
     - 8
     - 50 uA, 37.1 uA x 2^i, 0, 0
     - the monitor current target along the single bits of APCSET, and at APCSET 7 against temperature

The nominal compensation slope is the amplifier's 4.5 mV/C over R_START and the diode's VT/I, about 13.5 kohm,
and the nominal shaper is the square law of its 2/4 um pair at about 25 uA/V^2 with 858 ohm a ladder step. The
VCSEL's constants are parameters of the module and are not fitted.

Model bench
-----------

The bench ``model`` in ``signoff/vcsel_driver.toml`` runs ``benches/model/model_bench.py`` at each corner. It
simulates the blocks in four ngspice decks, each a body in ``benches/model/`` that the script places after the
corner's models and cells, fits the parameters, and runs the model in Icarus with ``benches/model/model_tb.sv``,
which reads a list of input points and writes the model's outputs for each.

.. list-table::
   :header-rows: 1
   :widths: 14 26 36 24

   * - Deck
     - Blocks
     - Sources and loads
     - Analyses
   * - ``ptat``
     - ptat_gen
     - each copy into a source near its load's voltage in the macro
     - -40 to 105 C in 5 C steps
   * - ``compensation``
     - tcc_core, loaded by slope_shaper
     - PTAT copies from bench sources that follow the fitted PTAT current, code pins through 1 kohm
     - start codes from 105 to 15 C, test taps from 105 to -40 C, in 5 C steps
   * - ``output_path``
     - slope_shaper, mod_dac, apc_amp, predriver, output_stage
     - PTAT copies as above, the compensation current and an extra sink at the DAC's output from bench sources,
       CAPC forced through 1 kohm, MPD held at the loop's reference, OUTP and OUTN on 1.5 V and 35 ohm
     - DAC along its single bits, clamp and shaper at -40, 27 and 105 C, the ceiling against temperature, the
       monitor target along the single bits of APCSET, the bias sink from zero to its ceiling
   * - ``driver``
     - the whole driver, as the knee bench drives it
     - data low, CAPC forced through 1 kohm, IMOD read at OUTN
     - TCSTART 0, 7 and 15 at TCSLOPE 0 and 15, 105 to -40 C in 5 C steps, at the model's MODSET

The code pins follow path variables whose whole values are the codes measured. The steps between them move the
switch gates gradually, because a dc step of a gate by the whole supply loses continuation, and the shaper's
compensation current runs a sawtooth from 1 to 40 uA for each slope code, which never rests at zero. Every
analysis records its temperature, and the script checks it. Each deck's log line gives how its points from zero
converged, its Newton iterations and its CPU time, and the value ``DECK_points_from_zero`` splits those points
into the first points of its analyses and lost continuations. Each analysis is announced by an echo of
``analysis NAME``, and ngspice's notes are written into the deck's log in order with its output.

The model then picks the codes as the tester sets them, at 27 C:

- CEILSET for 20.5 mA in all with the photodiode open, MODSET 127, TCSTART 0 and TCSLOPE 15;
- APCSET for the average power nearest 2 mW at 0.15 A/W;
- MODSET for IMOD nearest 10 mA at TCSTART 15, whose knee lies above 27 C, so the compensation is open.

Every pair of TCSTART and TCSLOPE is run from -40 to 105 C in 1 C steps. A pair counts only if IBIAS + IMOD
stays within the 20 mA rating and the light at zeros stays above zero at every temperature, and the figure
``model.er_variation_db`` is the least spread of the ER (highest less lowest, in dB) over those pairs. The run
fails if the ER at 27 C of the fitted pair is below 7 dB. ``model.imod_error_pct`` is the worst of
abs(model - transistors) / transistors over the driver deck's points, in percent, at the same MODSET and at the
fixture's CEILSET of 31.

The bench leaves in its run folder ``model_er.txt`` (temp_c er_db imod_ma ibias_ma at the fitted codes),
``model_imod.txt`` (tcstart tcslope temp_c imod_transistor_ma imod_model_ma) and ``model_parameters.txt``, the
fitted parameter file. The script's tests are ``tests/test_model_fits.py``, ``tests/test_model_figures.py`` and
``tests/test_model_sv.py``.

The model leaves out the shaper's pair leaving saturation, which at the slow corners stops imod_ref below the
clamp at high slope codes and large compensation currents (near 117 uA at 105 C and slope code 15, MODSET 8).
The shaper's fit stops where that begins, so the model overstates imod_ref there.

Results
-------

Single runs of ``signoff sim signoff/vcsel_driver.toml model --corner C --samples 0 -j 1``. CPU minutes are the
user time of the whole run with ``/usr/bin/time``, most of it in ngspice, with other work on the machine.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 16

   * - Figure (limit)
     - typical
     - slow_cold
     - fast_cold
     - slow_hot
   * - model.er_variation_db (1.5 dB)
     - 0.674
     - 0.522
     - 0.894
     - 0.522
   * - model.imod_error_pct (4 %)
     - 0.757
     - 1.43
     - 0.785
     - 1.43
   * - fitted TCSTART, TCSLOPE
     - 15, 0
     - 14, 0
     - 14, 0
     - 14, 0
   * - ER at 27 C (dB)
     - 7.90
     - 7.69
     - 8.29
     - 7.69
   * - worst IMOD case: TCSTART, TCSLOPE, C
     - 0, 0, 85
     - 0, 0, 95
     - 0, 15, 100
     - 0, 0, 95
   * - MODSET, APCSET, CEILSET
     - 57, 7, 17
     - 67, 8, 28
     - 46, 6, 4
     - 67, 8, 28
   * - CPU minutes
     - 2.1
     - 2.4
     - 2.1
     - 2.1

slow_hot repeats slow_cold's figures exactly, since the bench sweeps the temperature itself at the same process
and supplies. The driver deck takes about 60 % of a run and the output-path and compensation decks most of the
rest. The fits and the 37,376 points of the code search in Icarus take a few seconds.

With the planted fault ``fault_model_circuit`` (``tests/faults/shaper_sum_on_reference.patch``, the shaper's
summing pair drawing its current from imod_ref) a run at typical gave 2.154 dB at TCSTART 15 and TCSLOPE 0, so
the row misses. Its model error was 51.4 %, because the faulty shaper's collapse at large compensation currents
follows no square law.
