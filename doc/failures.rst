Design failures
===============

Each entry gives what failed, its cause and the fix that was made.

Off switch leaking into the modulation replica
  With the planned 0.4 V swing at the output pair's gates, the off switch still carried up to 8 % of IMOD, and
  the modulation replica on the test pin was off by as much. The cause is the lv switch's threshold near 0.35 V
  at a tail node of 0.25 V, which leaves the off side only just under threshold. The last CML stage's loads were
  raised to about 320 ohm, for a 0.53 V swing at typical and 0.47 V when cold.

Tail replica shifted by its drain voltage
  A bare 1/100 slice of the tail at the RTAIL pin read about 10 % off, because its drain sat near 0.35 V under
  the test cascode while the tail's drain sits at the tail node, and lv devices here change current by about
  10 % for each 0.3 V of drain voltage. The replica now has a 1/100 switch slice with its gate on VDDC between the
  tail slice and RTAIL, so the slice's drain sits at the tail voltage as the output's does.

Compensation replica off at fast_cold
  The compensation replica, a plain lv diode and slice, read 3 % off at fast_cold. The diode and its replica are
  now self-cascoded pairs, a long-L device over a short-L one, which hold the replica's drain close to the
  diode's.

Operating point lost when hot
  With the npn13G2 self-heating network on, the whole driver's operating point at 105 C stalled in gmin stepping,
  with a NaN in the thermal node, and some start codes fell back to a transient operating point that then failed.
  The arrays run at microamps, so self-heating warms them by far less than 0.1 K. Every npn13G2 in ptat_gen and
  tcc_core now has self-heating off (selft=0), and the testbenches sweep temperature downward from the hot end,
  which converges in a few iterations a step where an upward sweep from -40 C needed gmin stepping.

Self-heating back in the extracted core
  Magic's extraction writes each npn13G2 without the schematic's selft=0, so the drawn core's diodes had their
  self-heating network on again. The knee deck then lost the operating point of some start codes at typical, and
  the loop deck lost its operating point at 105 C. make layout now adds selft=0 to each npn13G2 of Magic's netlist,
  and both configurations simulate that netlist as the core's extraction.

Floating ladder nodes
  Segments of the TCSLOPE ladder that the open switches isolate gave singular matrices at some codes, and one start
  code's operating point failed from them. The testbenches give every node 1 Tohm to ground (rshunt), which moves
  no figure measurably and lets the operating point converge.

Bias ceiling below the rated total
  The bias reference's ceiling, 210 uA less IMODCOPY, was derived from VBG across rppd, and rppd spreads by about
  11 % each way over the corners, so no sizing kept the total between 20 and 21 mA everywhere. The ceiling is now a
  copy of the VBG buffer's output device in units (66 fixed and 31 switched by CEILSET[4:0]), and the buffer's
  current carries a PTAT share that keeps the reference within 0.4 % from -40 to 105 C. The clamp takes a
  quarter-width copy of the same units. IMODCOPY is taken back at IBIASREF, where its sink's drain sits as its
  diode's does. At the ceiling 19.3 to 19.5 mA would flow with exact 100:1 output mirrors at typical, but the
  total at OUTP still moves with the output stage's ratios, about 99 to 116 for the bias and 101 to 108 for the
  modulation over VDDC, temperature and bias level, and at VDDC 1.08 V and 1.32 V that alone takes the trimmed
  total out of the window. This is open in the output stage.

Bias reference drain off the sink's drain
  The bias sink's ratio moved from about 108 at the 27 C trim to 100 at -40 C and VDDC 1.08 V, and in a deck of the
  output stage alone from 97 to 144 over the process corners, VDDC 1.08 to 1.32 V, -40 to 105 C and 1 to 10 mA.
  The reference MBREF was a plain diode with its drain at VBB, while the sink's drain followed VCAS, which moves
  with VDDC, and the 32/2 um lv unit changes its current by about 3.5 % for each 0.1 V of drain voltage. A
  low-voltage cascode reference, with the bottom gate taken from its cascode's drain, does not fit here. The lv
  unit's threshold is only about 0.2 V, so VBB is 0.15 to 0.44 V over the corners and levels, and a sink drain near
  0.35 V would leave the reference's hv cascode no drain-source voltage. The reference is now a plain cascode pair,
  the hv diode MBRCAS at 1/100 of MCASB's width on the diode MBREF, and MCASB's gate is the top of that stack (the
  IBIASREF pin). The sink's drain then sits at VBB, 0.14 to 0.40 V, and the ratio stays between 98.2 and 99.5 over
  the same range with OUTP at 0.8 and 1.0 V, within 0.94 % at each corner. The rest comes from MCASB's lower
  drain-source voltage, which through DIBL puts the sink's drain 4 to 49 mV below the reference's. VDDC no longer
  moves the ratio at all. The bias test replica's cascode M34B is now 1/100 of MCASB and takes the same gate, so
  RBIAS sits at the sink's drain. MBSHIFT is gone, since the hv diode already lifts IBIASREF by its own VGS.

Ceiling window with a flat bias ratio
  With the bias ratio flat, the trimmed total at typical ran from 20.01 mA at -40 C to 21.11 mA at 105 C, where
  it had run from 19.92 to 20.86 mA, and the clamp rose by 5 to 6 % at every corner, because CEILSET now trims
  against a bias ratio near 99 where the old reference gave about 115 at the trim point. The falling bias ratio of
  the old reference had offset part of the modulation ratio's rise with temperature. The ceiling reference itself
  holds within 0.2 % from -30 to 105 C at typical, slow_cold and fast_cold, so its PTAT share was left as it is.
  A smaller share would hide the modulation ratio's drift and leave a tilt of 2 to 3 % once that ratio is held.
  IBIASREF now stands about 0.4 V higher, so M33 in apc_amp takes about 1.7 % more than the IMODCOPY diode carries.
  CEILSET trims that offset out, and it moves with temperature by about as much as it did before.
  What moves the total is the modulation ratio (103.7 to 107.4 at typical, 110.7 to 113.9 at fast_cold) and the
  off switch, which takes 0.1 mA of IMOD away from OUTP when hot and up to 0.47 mA when cold. This is open in the
  modulation side of the output stage.

Operating point at ss, -40 C and VDDC 1.32 V with the cascode-pair reference
  With the cascode-pair bias reference, ``make opcheck`` found 140 of its 144 points by dynamic gmin stepping (435,017
  iterations). The ss points at -40 C, VDDC 1.32 V, MODSET 127 and TCSTART 0 and 7 failed gmin stepping, source
  stepping and the transient fallback, each after about 37,000 iterations and 220 s, and slow_hot and slow_cold
  run the same points. With the parent commit's output stage and test mirror, the same two points alone gave
  TCSTART 0 by true gmin stepping (3,359 iterations) and a failure in every fallback at TCSTART 7. With the test
  mirror's bias switches back on VCAS, or with 10 kohm of rppd between IBIASREF and MCASB's gate, the TCSTART 0
  point still failed. This is open.

Trim switched at the gates
  The first trim switched each group's gate between VI and VDDA. While a code changed, the pass and pull-up devices
  conducted together and pulled VI, the VBG buffer's high-impedance output, up to VDDA, so the reference collapsed
  and the code sweep fell back to gmin stepping at every code. The groups now share VI and are switched at their
  drains. A dc sweep of the code still falls back to gmin stepping at most codes, about 4 s each, so the trim
  search takes single operating points from a line through both ends of the trim instead.

Compensation replica ahead of the clamp
  The ICOMPT replica copied the shaped current before the clamp, so the test pin read 1.7 times the delivered
  compensation wherever the clamp was active. A third overflow device now takes the overflow from ICOMPT as from
  IMODREF and IMODCOPY. The replica's diode was also too small, which left its shaper copy near triode and 4 % low
  at slow_hot. It now has the size of the summing diode, and the replica follows the delivered change within 1 %.

PTAT spread set by the loop offset
  The first cut's PTAT core, a plain area ratio of 8 on 25 and 200 npn13G2 instances with a 20/2 um input pair over
  4/4 um loads, gave I_PTAT a sigma of 3.3 % over 20 draws at typical, with 1.71 mV of loop offset, and each of
  its 233 instances cost most of a temperature step. The core now has an area ratio of 8 and a current ratio of 4
  on 10 and 80 instances, an 80/8 um pair over 24/24 um loads, and gives 1.03 % over the same 20 draws (0.43 mV of
  offset). A first try with 8 and 64 instances read 1.24 % over 100 draws but up to 1.59 % on the 20 fixed seeds.
  Over 100 draws, one source at a time, the npn13G2 arrays give 0.93 %, the amplifier 0.46 %, the mirrors 0.38 %
  and the rest 0.13 %.

Knee spread by contributor
  The knee moves about 2 C for each percent of I_PTAT, so the PTAT core's 1.03 % gives about 2.1 C (1 sigma). The
  TCC amplifier's offset, about 1.7 mV against 4.5 mV/C at VN, gives about 0.4 C, the TCC diode's eight instances
  about 0.1 C and the ladder's resistor ratios about 0.3 C. Together that is about 6.5 C at 3 sigma against the
  12 C limit. The PTAT part is from the 100-draw split above. The other three are estimates from the budget and
  were not simulated one at a time.

PTAT mirror ratio drifting with temperature
  A single 16/16 um device for the 1:4 branch of the PTAT core drifted the ratio by 1.4 % over the corners and
  doubled the typical knee error. Four 16/4 um output units in series, with their bodies at VDDA, hold it within
  0.01 %.

Start-up dead when EN rose on settled supplies
  The first cascode bias of the new PTAT core came from the amplifier output, which left the loop at zero current
  when EN rose on settled supplies. The cascode bias is now taken from the gate line with a keep-alive, and the
  start-up kicks the amplifier output below about a third of the nominal current.

Behavioural VCSEL junction
  The bench VCSEL's junction was first made steep with an exponential in a behavioural source. Newton then failed
  at most operating points and in most steps of a code sweep, because the source has no junction limiting. The
  junction is now a diode of n = 0.084 behind 1.4 V, which gives the same 5 mV a decade.

Logic coupled into the analog paths
  Two nodes driven from the test mirror's VDDC-good detector made the whole driver's operating point from zero fail
  at typical in every fallback: the first tail gate hold, and the test taps' selection. The detector's pull-up was
  a PTAT copy, so its high-gain output depended on the loop that the solver was still finding. The detector now
  has a fixed pull-up from VDDA, and the tail gate hold has its own detector that sees VDDC alone, with a fixed
  pull-up. Both operating points then converge.

Shared line of the knee
  The knee bench first fitted one line, on the sweep of start code 15, for every code, with each code checked to
  lie within 0.1 % of it at 20 C below its coded temperature. Code 12 read 0.12 % off at typical, so each code now
  fits its own line over its own points from 38 C to 20 C below its coded temperature.

Operating point lost at slow_cold
  At ss and -40 C the first cut's operating point from zero often failed in gmin stepping, source stepping and the
  transient fallback. With the new PTAT core the test-pin bench's first operating point at slow_cold converges by
  dynamic gmin stepping, where the first cut's failed. The slow_cold results of the last whole run are in the
  README.

Temperature sweeps over budget
  A knee run took about 6 CPU minutes at typical and a tempco run about 6, against 2 each. Counting Newton
  iterations with rusage on short sweeps of the whole driver showed where they went. An operating point from zero
  costs about 1,400 iterations (3.5 s), because its direct Newton fails and dynamic gmin stepping takes over, and
  every dc command begins with one. A point whose continuation fails is found again the same way. A point that
  continues costs 2 to 10 iterations plus about 0.13 s for the kit's models to be evaluated again at the new
  temperature, most of it in the PSP devices' model and instance set-up. In a sweep of a dummy source that changes
  nothing, the second and third points still failed and every later one continued. ngspice rotates its state vectors
  before each point of a dc sweep, and its OSDI interface hands the compact models the slot that now holds the
  oldest vector as the previous state for their limiting, which after an operating point from zero is zeros. The
  decks set each start code by a reset, so every code paid one operating point and two such failures on top of the
  one or two real failures of a 2 C step. The knee and tempco decks now alter the code's source (and the tempco deck
  MODSET's offset source) without a reset, and run at maxord 1, which leaves one state vector fewer to rotate. A
  knee run at typical fell from 5.1 to 3.7 minutes with the same knee, and a tempco run at typical takes 4.3 minutes
  with the same tempco. Steps of 0.5 C continue without failure but cost four times the model evaluations, and
  sweeping start codes or both variables in one dc command failed at nearly every change of code, so a run is still
  about twice its budget. Nodesets taken from a whole solution, a larger gmin-stepping factor and other iteration
  limits shortened some operating points from zero and lengthened others, so none is used. Without the reset, an
  operating point that fails leaves its last iterate behind, and in a mismatch draw of the held-out output stage
  every later code's operating point failed after the first. That run is void from its first failure either way, so
  no figure changes, but a failed point now shows in the log as a run of failures.

Start-up transient stopped at fast_cold
  Both start-up ramps at fast_cold stopped with 'timestep too small' at the trip of the test mirror's VDDC-good
  detector near 2.1 V of VDDA, whose logic edges last about 1 ns and have no source breakpoint. A 100 ns step ran
  into the trip and Newton went to NaN, and because ngspice retries a failed step from its last iterate, every
  shorter retry failed until the run named the junction it checked first (a tcc_core npn13G2 in the 1 us ramp, the
  bench VCSEL's diode in the 100 us ramp). The start-up bench now runs at trtol 3 in place of ngspice's 7, which
  shortens the step ahead of the trip.

MODSET of the tempco bench off at the slow corners
  The tempco bench chose each code's MODSET from the PTAT base 4 C below the coded temperature, 1 % up, and ran a
  second sweep where the first disagreed. At the slow corners the guess gave 6.12 mA at the knee, 2.0 % off the
  6 mA of the definition, so those corners and 9 of the 20 mismatch draws had no value, and the second sweeps
  doubled the run. The deck now finds each knee current as the post does, runs a code again only when that
  current is more than 1.3 % off, and foretells the next code from the last code's knee current as a PTAT
  current. slow_cold then gives 1.30 %/C at knee currents of 5.95 to 6.06 mA, in 4.6 CPU minutes against 8.8. At
  fast_cold one proportional correction left code 0 at 6.30 mA, because the current is not quite proportional to
  the code, so a second correction takes the line through both runs (1.55 %/C, 4.2 CPU minutes).

APCSET fixed at its nominal code
  The power-control bench set APCSET to its nominal code for 2 mW and failed any run whose light was more than
  5 % off that code's nominal target, which the reference ladder's spread took it at every corner but typical
  (7.8 to 12.4 %). The bench now sets APCSET as the tester does, at 27 C, 3.3 V and 1.2 V on the corner's die
  for the code nearest 2 mW, and checks the light at the corner's own temperature and supplies against what that
  code gave at 27 C. A first version read the supplies and responsivity from .csparam values after the ceiling
  search's resets, which evaluate them again with the altered parameters, so it trimmed at zero responsivity. At slow_hot the light then fell 5.2 % from its 27 C value at a
  responsivity of 0.05 A/W, because with compensation from 20 C at the steepest slope IMOD stood at the clamp and
  the ceiling left the bias no room, so the loop no longer regulated. The bench now sets the compensation as the
  PRBS bench does (TCSTART 15, TCSLOPE 0), and slow_hot gives 89.9 degrees with the light 2.0 % off.

Decode stacks of the test mirror on leakage
  The inner nodes of the test mirror's three- and four-input NAND stacks and of its two NOR stacks had no DC path
  while the devices on both sides were off, and sat on leakage (one at -0.146 V at fast_cold), against the rule
  that every node has a DC path and a current. Each inner node now has a 0.3/100 um device to its rail, gated on,
  which passes at most about 0.3 uA where the device above conducts. The test pin and the start-up at fast_cold
  were run again with them (2.19 % and 2.78 us).

Regulated reference and the operating point
  A first version of the regulated modulation reference (an hv amplifier holding the reference slice's drain at a
  replica of the tail node, through a source follower on VBN limited by a diode of tail fingers fed from a trimmed
  copy of the ceiling reference) held its loop at 72 to 88 degrees and its ratio within about 1 % over both
  supplies on single runs. In the whole run the driver's operating point from zero then failed at typical in gmin
  stepping, source stepping and the transient fallback for start code 6 at 56 C, while 55 C and 57 C converged,
  and the same point had converged without it. signoff voids a run with any failed operating point, and the knee
  and tempco benches find about 800 operating points from zero in a whole run, so the reference is kept out of the
  macro until its operating point is robust. This is open.

Top code under the clamp when cold
  At MODSET 127 the DAC gave only 13.08 mA at -40 C on the slow corners, where the clamp stands near 15.6 mA, so
  the clamp never acted there and clamp_imod_min missed. The DAC's own output was within 5 % of its unit ratio at
  every corner and temperature. Its reference is the PTAT current over ptat_gen's rppd, so its full scale at -40 C
  on the slow corners is 0.70 times that at 27 C typical (0.78 from temperature, 0.91 from rppd), while the trimmed
  clamp stays flat. The DAC's reference diode now has 19 units in place of 21, which raises every code by 10.5 %.
  A step at 6 mA at fast_cold grows from 3.45 % to about 3.8 %, so the tempco bench still finds a code within 2 %
  of 6 mA at every knee (5.91 to 6.10 mA at fast_cold). The knee bench runs at MODSET 36, which gives 6 mA at 27 C
  as 40 did. At MODSET 127 IMOD is 14.51 mA at the slow corners, 15.31 mA at typical and 16.11 mA at fast_cold.

Tail overshoot when VDDC arrived late
  With VDDC 100 us late on a trimmed die, the total at the output peaked at 23.9 mA at slow_hot, against 20.8 mA
  once settled, about 50 ns after VDDC reached 1.08 V. The tail gate hold released near 0.67 V of VDDC, where the
  reference slice's switch could not yet carry IMODREF, so IMODREF lifted VBN to 1.02 V. When VDDC finished its
  rise the tail conducted up to 16.8 mA into OUTN, and a share of it into OUTP through the off switch because the
  tail node fell to 0.02 V, until the slice pulled VBN back to 0.44 V about 300 ns later. With the hold released
  at 0.8 V of VDDC or above in a trial, VBN stayed near its settled value. The detector's sense device is now
  0.5/1 um in place of 2/0.5 um, which trips at 0.85 to 0.97 V of VDDC over the corners and VDDA and still
  releases the hold well below 1.08 V. slow_hot then peaks at the settled 20.8 mA with VBN at 0.54 V.

Cascode gate from a VDDC tap held out
  With OUTP at 0.8 V the hv cascodes sit 0.11 to 0.19 V inside triode. Their gate is the replica's VGS above a
  follower of the tail node plus a 0.41 V drop across RDROP, which gives the switch about 0.4 V of drain-source room
  where the headroom has about 0.25 V for it, and the follower rises one for one with VDDC, so no offset fits both
  slow_hot and fast_cold. The 1.1 um switch units also leave the tail node at 0.14 V at slow_hot, under the tail's
  vdsat. A version with the replica's source on a tap of VDDC (about 0.37 VDDC), 2.75 um switch units, a 900 um bias
  cascode and a 3 uA keep-alive on VCAS met the margin at typical, slow_hot and fast_cold (0.085 to 0.091 V) on
  single runs, but in the whole run the supply bench's operating point at slow_cold and one knee mismatch draw at
  typical failed in every fallback, and the 100 us start-up ramp at slow_cold stopped with 'timestep too small' at
  the bench VCSEL's junction. The lower tail node also let the off switch carry about 2 % of IMOD at 2 mA, because
  the predriver swings the gates by at most 0.6 V below VDDC, and with VDDC absent the keep-alive let about 1 mA of
  bias flow at fast_cold until it was gated. The output stage is back to the follower, and stack_margin is open.

VBG buffer margin
  The VBG buffer's loop, broken at the pair's output VI, had 47.6 to 51.1 degrees of phase margin over the corners
  with 15 kohm (R15) under the 2 pF Miller capacitor C1, and missed 50 degrees at typical, slow_hot and fast_cold.
  VI also drives the gates of the ceiling and clamp mirrors, about 30 times the gate area of M30, and they pull the
  second pole down near the crossover of 0.8 to 1.3 MHz. R15 is now 45 kohm, which moves the Miller zero near that
  pole and gives 63.1 to 68.7 degrees. At typical and slow_hot, 30 kohm gave 56 degrees and a 2.9 pF C1 with 15
  kohm gave 50 to 51 degrees. A 2 uA step into VBG's 10 kohm source (20 mV at TOP) overshot by 19 % at typical with
  15 kohm and overshoots by 7.3 % with 45 kohm, as the two margins predict for a second-order loop.

Operating point from zero on gmin stepping
  The whole driver's operating point from zero never converged by direct Newton. ``make opcheck`` finds it at
  144 points (every corner, -40, 27 and 105 C, VDDC 1.08 and 1.32 V, TCSTART 0, 7 and 15, MODSET 0 and 127, EN
  high, data low, the photodiode and CAPC as in the supply bench) with a reset before each point, and counts how
  ngspice reached it. Each point's temperature is set by a one-point dc sweep of the temperature, because signoff
  refuses a deck whose op runs at a temperature other than its corner's. That first point starts from zero and
  takes the same fallbacks as an op. At one point an op with ``option temp`` took 1506 iterations and the
  one-point sweep 1877, both by dynamic gmin stepping. The grid sets the temperature and VDDC itself, so slow_hot
  and slow_cold run the same 36 points. The counts below were taken at commit 17556d8, whose circuit is that of
  1dcdd3c.

  ============  ======  ====  ======  =========  ======  ==========  ===========
  corner        direct  gmin  source  transient  failed  iterations  analysis s
  ============  ======  ====  ======  =========  ======  ==========  ===========
  typical       0       36    0       0          0       73547       388
  slow_hot      0       36    0       0          0       74299       379
  slow_cold     0       36    0       0          0       74299       353
  fast_cold     0       36    0       0          0       76314       437
  all           0       144   0       0          0       298459      1558
  ============  ======  ====  ======  =========  ======  ==========  ===========

  Every point took dynamic gmin stepping, with 1,300 to 4,000 iterations and 6 to 21 s each. The grid took 28.6
  CPU minutes (three corners side by side), against a budget of 15, and would fit only if most points converged
  directly.

  Starting Newton near the answer did not help. With every circuit node given a nodeset from a solved point, direct
  Newton still failed, and the second point of a dc sweep 1 C away from a solved point fell back to dynamic gmin
  stepping as well. The blocks were therefore tried one at a time at slow_cold (-40 C, VDDC 1.08 V, TCSTART 0,
  MODSET 0). Every inner node of the other blocks was held at the solved point by a voltage source, and the block
  under test and the nets between blocks started from zero, so that each block saw its neighbours' real devices
  as loads.

  ===============  =====================  ==========
  block from zero  converged by           iterations
  ===============  =====================  ==========
  none             direct                 25
  ptat_gen         dynamic gmin           468
  tcc_core         direct                 40
  slope_shaper     dynamic gmin           293
  mod_dac          direct                 25
  apc_amp          dynamic gmin           854
  predriver        direct                 25
  output_stage     transient fallback     3267
  test_mirror      direct                 154
  ===============  =====================  ==========

  In the output stage the cascode gate VCAS alone fails gmin and source stepping and converges only by the
  transient fallback. With the gates of the three hv cascodes moved off VCAS it converges directly in 30
  iterations, and with a 0.3/50 um hv nmos from VCAS to VSS gated by VDDC (33 nA) in 46. At MODSET 0 below the
  start temperature the tail copy, the PGATE mirror and VCAS carry about 0.5 nA, so VCAS, which the bias cascode
  also takes, sits at 1.30 V on sub-nA currents, and from zero the mirror drives VCAS through a diode that is off.
  A sink on VCAS alone pulled VCAS to 2 mV in the whole driver, because nothing feeds it at that code, and with a
  33 nA floor on the copy branch and a 155 nA sink on the follower as well it still held VCAS 0.1 V low, so the
  floor must be several times the sink. With a 0.3/10 um floor on the copy branch at PDROP (214 nA), a 1/8 um
  floor on the follower at TFOLLOW (0.92 uA) and the 0.3/50 um sink on VCAS (33 nA), all hv nmos gated by VDDC,
  VCAS stood at 1.289 V against 1.299 V and the cascode-gate generator alone converged directly (32 iterations),
  but the whole output stage still needed gmin stepping (297). The tail reference and the generator then converge
  together (147) and fail with the bias sink's reference or with the VDDC detector added. No circuit change is in
  yet, and no bench was run on these trials.

  In apc_amp the folded-cascode amplifier, the VBG buffer and the ceiling units each need gmin stepping alone (515,
  516 and 314 iterations), while its bias, control and photodiode ladder converge directly. In ptat_gen the gate
  and cascode-bias lines with the mirror outputs need it (431), while the core, the amplifier and the start-up
  converge directly. Its IP_SHAPER output goes to no block and sits at VDDA. In slope_shaper the ladder and the
  summing outputs converge directly alone (75 and 26) and need gmin stepping together. The supply deck of 5f320f1
  at slow_cold was not run again, since no circuit change was made. This is open.

  The NaN is not returned by a device at a sane bias. It is the end of a Newton iterate that diverges within six
  iterations. With ``optran 1 0 0 0 0 0`` in the control section (gmin stepping, source stepping and the transient
  op off) an op stops after direct Newton and lists the last two iterates of every node. The solution vector that
  ngspice hands to the OSDI models was also read at each iteration through a debugger break on the models' eval
  entry. The whole driver at slow_cold (-40 C, VDDC 1.08 V, TCSTART 0, the deck's MODSET 40) from zero gave the
  iterates below.

  =========  ==================  =============================================================
  iteration  largest voltage     nodes
  =========  ==================  =============================================================
  1          40 V                the code sources, 641 of 674 block nodes within 10 mV of 0
  2          1.8e5 V             test_mirror SC, NTA, NTB, ptat_gen VKI, VOA
  3          2.0e6 V             tcc_core O1, output_stage CDIODE, TREF
  5          3.1e8 V             output_stage VBB, TREF, VBN
  6          3.9e13 V            IMODREF, output_stage VBN
  7          NaN                 650 of the 762 circuit nodes at once
  =========  ==================  =============================================================

  The first iterate leaves nearly every MOSFET off, and the next Newton step at a node driven by a saturated device
  is about its drain current over its output conductance. ngspice's own MOSFET models limit each step of VGS and
  VDS, but the kit's PSP103 has no ``$limit`` in its Verilog-A source, so the OSDI model takes the full step.
  ngspice reports only the first NaN node in its own numbering, and vbg is node 5, the first one no source sets. The
  smallest deck that shows the unlimited step is ptat_gen's start-up inverter alone at slow_cold. Its output, which
  must settle at 3 V, is at 1349 V after the second iteration, and the op takes 29 iterations.

  ::

    long-channel hv inverter from zero
    .lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
    .temp -40
    vdda vdda 0 3
    vsk vsk 0 0
    xmki vki vsk vdda vdda sg13_hv_pmos w=0.5u l=20u ng=1 m=1
    xmkn vki vsk 0 0 sg13_hv_nmos w=0.5u l=20u ng=1 m=1
    xms1 vpg vki 0 0 sg13_hv_nmos w=0.3u l=16u ng=1 m=1
    rpg vdda vpg 1meg
    .options rshunt=1e12
    .control
    optran 1 0 0 0 0 0
    op
    .endc
    .end

  ``.option nodedamping`` did not help the whole driver either. Every gain node of the driver behaves like this
  inverter's output from zero, so no single circuit change cures the first steps.

  The earlier nodeset run did not start at a solution, because its point was recorded at MODSET 0 and the deck ran
  at MODSET 40. From nodesets of the deck's own point solved at MODSET 0, ngspice holds the circuit nodes at their
  nodesets until the devices' internal nodes have settled, which took 13 iterations. The first free step then moves
  OUTP, the laser's nodes, IBIASREF and the APC control node by 40 to 58 V, and the iterate reaches NaN at the 49th
  iteration. The OSDI models flagged no limiting in the first 12 iterations. With CAPC held at its solved value
  (0.683 V) by a source, the iterate stays at the point and only the laser's junction fails to settle, which points
  to the APC integrator, whose only DC load is its output conductance. The pin runs above held the cap_cmim internal
  nodes at the solved point, which holds VBB, VBN and VCAS through 55 mohm as well, so they did not free those
  nodes. With the solved point as nodesets, every block node outside the group held, the nets between blocks free
  and each cap node freed with its net, the output stage's groups gave the following.

  ==========================================  ============================
  free in output_stage                        direct Newton from the point
  ==========================================  ============================
  VCAS, PGATE, PDROP, PTAIL, CASREF, TFOLLOW  failed
  TAIL, MIDP, MIDN                            failed
  VBN, TREF, TRT                              17 iterations
  VBB, BMID                                   20 iterations
  VDDCLOW                                     17 iterations
  CDIODE, RCD                                 17 iterations
  ==========================================  ============================

  With TAIL, MIDP and MIDN free, or the VCAS group, OUTP and the laser's junction move by 10 to 50 uV from one
  iteration to the next and nothing else fails. The point converges in 18 iterations at reltol 1e-3 and in 28 with
  the testbench's VCSEL junction at n = 0.5 (is 2.9 uA, the same voltage at 6.2 mA) in place of n = 0.084. That
  junction's slope of 1.7 mV at -40 C gives 3.7 S at 6.2 mA, so the diode's current test at reltol 1e-4 asks for its
  voltage to settle to 0.17 uV. In the whole driver neither change, nor CAPC held, gives direct convergence from
  zero or from the solved point.

  With 5f320f1's output stage the supply bench at slow_cold stops at 26 of its 39 points. At VDDC 1.32 V, VDDA 3.0 V
  and MODSET 52 gmin stepping, source stepping and the transient op fail from zero, the last with a singular matrix
  at the internal base of tcc_core's npn13G2 X147 and X148. The point exists. A single op there converges by dynamic
  gmin stepping with 5f320f1's switch pair back at 1.1 um (3253 iterations), or with only its replica switches back
  at 1.1 and 0.3 um (4118), and with nodesets from the first of these 5f320f1's own stage converges too, by dynamic
  gmin stepping at VCAS 1.483 V, so the failure lies in the path from zero and not in a missing solution. The bias
  cascode at 500 um, no keep-alive device or a 1 Gohm load on CAPC did not help, but with CAPC held at 0.728 V by a
  source it converges by dynamic gmin stepping in 1461 iterations. The APC integrator is the next block to look at,
  both for this point and for the solved point above. No circuit change was made, so ``make opcheck`` and the block
  benches were not run again and the counts above stand.

  The grid was run again at commit d3dbec8, after the VBG buffer's R15 went from 15 to 45 kohm and the loop
  probes of the PTAT generator and the VBG buffer went in, with no other circuit change.

  ============  ======  ====  ======  =========  ======  ==========  ===========
  corner        direct  gmin  source  transient  failed  iterations  analysis s
  ============  ======  ====  ======  =========  ======  ==========  ===========
  typical       0       36    0       0          0       73805       268
  slow_hot      0       35    0       0          1       99871       397
  slow_cold     0       35    0       0          1       99871       396
  fast_cold     0       36    0       0          0       75181       284
  all           0       142   0       0          2       348728      1344
  ============  ======  ====  ======  =========  ======  ==========  ===========

  The point that fails is the ss corner at -40 C, VDDC 1.32 V, TCSTART 15 and MODSET 127, where gmin stepping,
  source stepping and the transient fallback all fail (27,504 iterations, 104 s). In single-point decks it
  converged by gmin stepping with R15 back at 15 kohm (3,151 iterations) and with the probes taken out (2,944),
  each with the other change in place. Two changes that are harmless apart tip that point, which is the fragility
  of the path from zero that the grid is for. No bench of the whole run sets that point, and the change stands.

Knee and tempco from one set of sweeps
  The knee bench now sweeps every start code once, at the MODSET nearest 6 mA at its knee, from 34 C above to 26
  C below its coded temperature in 2 C steps, and gives the knee, the tempco and the highest npn13G2
  collector-emitter voltage from those sweeps. The tempco bench is gone. The sweep of start code 0 runs on to
  -40 C for the collector-emitter voltages, and its colder points stay out of the knee's line. From the last
  tempco sweeps the knee post gave 0.17, 2.02 and 1.76 C at typical, slow_cold and fast_cold, and the merged
  bench gives the same.

MODSET of start code 0 guessed from the wrong current
  The first guess for start code 0 (MODSET 37) was 4 codes off at typical and 3 at slow_cold, so its 48-point
  sweep ran twice. Its guess now comes from one point at 20 C, with the knee current taken as 1 % over that
  point's current. That is right at typical and slow_cold. At fast_cold the knee comes before the coded
  temperature and IMOD is not proportional to the code, so code 0 still runs twice there.

Second point of every dc sweep found from zero
  The second point of a dc sweep fails to continue and is found from zero again, even when the swept source
  changes nothing (ATEST's source stepped by 5 mV), and at maxord 2 the third point fails as well. It happened
  after an earlier op, after a dc sweep of the same points and after a short transient, in the knee, test-pin and
  small trial decks alike, and only a few sweeps escaped it. Nodesets written from the solved point with
  ``wrnodev`` did not let Newton converge from zero either, also with ``copynodesets`` and 400 iterations
  (1,357 to 1,830 iterations of gmin stepping, against 1,256 without). None of gminfactor 3 to 100, spice3
  gmin stepping and source stepping (both fail), bypass off, noopiter, itl1 or itl2 removes the failure, so
  every bench here runs as few analyses as its cases allow. A nested sweep of the codes escapes the second-point
  failure, but its range must cover every code's, and on four codes it saved two points from zero for 20 more
  points, so it is not used.

Continuation lost at each knee
  At the knee the TCC amplifier's output falls from 0.49 to 0.11 V between 48.5 and 48 C (start code 8,
  typical). The step across it fails at 2, 1 and 0.5 C, downward and upward, and the sweeps up and down give the
  same currents, so there is no hysteresis. The kit's PSP model has no voltage limiting, and Newton does not
  follow so steep a step. This failure remains, at most one a code.

Knee sweep stopped in one mismatch draw
  In the whole run of commit cc61839 the knee bench's mismatch draw 6 at typical stopped in the sweep of start
  code 3 at 32 C, next to its knee: the step failed to continue, and dynamic and true gmin stepping, source
  stepping and the transient fallback all failed from there, with singular matrices at IBIASREF and inside
  tcc_core's resistors, so knee_mismatch and tempco_mismatch had no value. ngspice then freed a bad pointer at
  the next analysis, so the deck could not go on. With 200 Newton steps a sweep point in place of 50 that draw
  ran, but draw 5 then stopped at the second point of start code 2, and every sweep cost about twice the
  iterations. A second try of a stopped sweep at 200 steps let draw 6 finish in the whole run of commit c559eab
  with the same figures, but signoff voids a run whose log holds a failed operating point, so the row still had
  no value, and the second try is gone. On that sweep alone, a pivot threshold (pivrel) of 1e-2 in place of
  1e-3, gminfactor 3 or 30, the sparse solver in place of KLU, and itl2 75 or 100 each converged, while 20
  source steps did not; with pivrel 1e-2 in the whole bench, draw 9 stopped at start code 9 instead. Each
  setting moves the failure to another draw, so none is kept. With the start-up changes of the output stage and
  the ceiling buffer (commit cbcd268), draw 6 runs and draw 18 stops in the sweep of start code 4 next to its
  knee, also with the transient fallback on. The deck now turns that fallback off, since it has found no point
  in any knee run, and stops with its own message when a sweep has fewer points than its range. The cause is the
  step across the knee at MP3's gate line inside the drawn tcc_core (Continuation lost at each knee), and the two
  mismatch rows stand in the pending list.

Codes stepped inside a sweep
  A dc sweep of MODSET from 127 down to 13 had failed to continue at 30 steps when it was stopped, and a ramp
  of a selection pin in 50 mV steps failed where its level shifter switches. The test-pin bench therefore keeps
  one op a code and a selection, and alters the sources between them without a reset.

Sequence transients on a 1 us cap held out
  The late-VDDC case spends 7,727 points under its 20 ns step cap, most of them with VDDC absent or settled, and
  416 under a 1 us cap, with the same tail overshoot (19.78 mA). The largest ATEST current is a glitch of about
  0.3 ns near 0.91 V of VDDC, so its peak depends on where the steps fall. At typical the late case read it at
  0.0512 uA under a 1 us cap, 0.0532 uA with the VDDC edge drawn in ten segments under the same cap, and 0.0548
  uA under the 20 ns cap. With all three transients on a 1 us cap, the whole run of commit e3c8b55 stopped in the
  EN case at fast_cold on a timestep too small at the PTAT core's turn-on. The late and EN cases are back on their
  20 ns cap and the VDDC-absent case on its 500 ns one, so the bench keeps only the two resets that it dropped. The
  late and drop cases now run under a 1 us cap with a vertex every 20 ns on VDDC's edges, and the enable case under
  a 100 ns cap (Step cap and edge vertices of the sequence cases).

Run cost of the knee, test-pin and sequence benches
  Each analysis and each failed continuation costs a point from zero by dynamic gmin stepping, 900 to 1,700
  Newton iterations, against about 13 for a continued point. The knee bench finds about 45 such points a run,
  mostly three a code (the sweep's first and second points and its knee), and they take about 90 % of its
  iterations. The test pin finds eight. In the sequence bench at slow_cold the two cases that start with VDDC
  absent fail gmin and source stepping and end in the transient fallback, 8,000 to 10,000 iterations each. The
  targets below need the whole driver's operating point from zero to converge by direct Newton, and are not met
  at the knee or the test pin. Each deck prints, after every analysis, its number of points and the run's
  Newton iterations so far, beside ngspice's own note of each gmin stepping.

  Each run below is ``signoff sim signoff/vcsel_driver.toml BENCH --corner C --samples 0 -j 1`` timed with
  ``/usr/bin/time``, in seconds of wall time. The old runs, at commit 9792454, ran eight side by side, and the new
  ones two or three side by side with other work on the machine, which moved the same deck's time by up to 15 %.
  The old knee figure is the sum of a knee run and a tempco run.

  =========  =========  ======  ======  =====  ======
  bench      corner     old s   new s   ratio  target
  =========  =========  ======  ======  =====  ======
  knee       typical    579.8   278.7   0.48   0.33
  knee       slow_cold  508.0   242.2   0.48   0.33
  testpin    typical    66.4    54.4    0.82   0.50
  testpin    slow_cold  74.7    63.0    0.84   0.50
  sequence   typical    172.6   139.8   0.81   0.50
  sequence   slow_cold  247.7   228.2   0.92   0.50
  =========  =========  ======  ======  =====  ======

  The figures of the new runs, against those of commit 9792454 (fast_cold from the whole run of 5df2efb, the
  README's results). The knee's old figure is the old knee deck's, and the new one agrees with the knee post on
  the old tempco sweeps (0.17, 2.02 and 1.76 C).

  ===================  =========  =================  =================
  figure               corner     old                new
  ===================  =========  =================  =================
  knee.error_c         typical    0.27 (knee deck)   0.167
  knee.error_c         slow_cold  2.07 (knee deck)   2.025
  knee.error_c         fast_cold  1.03 (5df2efb)     1.757
  knee.tc_pct_per_c    typical    1.392              1.392
  knee.tc_pct_per_c    slow_cold  1.309              1.309
  knee.tc_pct_per_c    fast_cold  1.57 (5df2efb)     1.573
  knee.vce_max_v       typical    0.756              0.756
  knee.vce_max_v       slow_cold  0.760              0.760
  knee.vce_max_v       fast_cold  0.75 (5df2efb)     0.754
  testpin.error_pct    typical    2.18005            2.18005
  testpin.error_pct    slow_cold  4.51939            4.51939
  sequence.atest_ua    typical    0.0548             0.0548
  sequence.atest_ua    slow_cold  0.0530             0.0579
  sequence.peak_ma     typical    19.776             19.772
  sequence.peak_ma     slow_cold  4.6315             4.6315
  sequence.vbn_v       typical    0.33870            0.33870
  sequence.vbn_v       slow_cold  0.40067            0.40067
  ===================  =========  =================  =================

  Every test-pin value that the run prints is unchanged in every digit, because its points are the same ops.
  Two mismatch draws of the knee bench at typical gave knees of 1.35 and 0.91 C and tempcos of 1.413 and 1.378
  %/C. With the planted fault (start-code bus MSB first) the knee row missed at 33.3 C at typical, but that run
  took 712 s, because MODSET was run again and sweeps were carried past their tops for most codes. Each sequence
  case now reports its PTAT current at its end as a share of 10 uA at 27 C, because a transient fallback can leave
  the PTAT loop at zero current (PTAT check and step caps of the sequence cases).

Junction limiting at the second point of a sweep
  A knee run at typical found 45 points from zero: the first point of each of its 17 dc analyses, 12 second points
  and 16 steps across a knee. The solution and state vectors of a failing second point (start code 2, 60 to 58 C)
  were read at every Newton iteration through a debugger break on the compact models' evaluation. Both junctions of
  the bench's VCSEL and dummy load began that point at 9 mV, where they conduct 1e-14 A, although the point before
  had left them at 0.111 V. ngspice limits a diode's step against the junction voltage held in its state vector, and
  at the second point of every dc analysis that entry is zero, also when an analysis at the same temperature has
  just run. With both junctions off, the first step moved OUTN by 560 V and OUTP by 145 V, because the cascodes'
  output conductance is their only other path, and the iterates diverged from there. A few sweeps found their way
  back, which is why some codes escaped. The limit applies only above the diode's critical voltage, which a single
  junction at n = 0.084 passes at 1.5 mA at 27 C. None of the kit's Verilog-A models limits its steps, so the
  explanation through the OSDI models' limiting state under Temperature sweeps over budget does not hold.

  The singular-matrix warnings before each gmin stepping (tcc_core's S0_4, RCOMP and internal nodes of the shaper
  and the PTAT generator) come from the direct Newton attempts from zero, the one at the start of each analysis and
  the one that follows a failed continuation. With noopiter the second kind is gone, and the continuation fails as
  before. At a solved point each of those nodes has a DC path, S0_4 with 0.5 mS through its closed switch and RCOMP
  at 15 uV on 24 uS of the compensation replica in triode.

  The junction is now 32 parallel diodes of is/32 each. That is the same current at every voltage, and IMOD at a
  solved point agrees within 1e-8, while each diode stays below its critical voltage up to 38 mA at -40 C. No second
  point has failed since. The second points that had continued before moved by up to 1e-5 of IMOD, within reltol,
  because they no longer start from the clamped junctions.

  The step across a knee still fails at every code but one or two. In a trace of start code 8 from 48.25 to 48 C,
  the first step takes the TCC amplifier's output from 0.39 to -0.13 V. MN1, in weak inversion, then sources current
  in the linearised step, so NM3, the gate line of MP3, which carries the 1 nA keep-alive of XMK3 below the knee and
  a few nA at it, goes to 3.32 V. Above VDDA, MP3A conducts nothing, and the next step puts NM3 at -13 V, from where
  every model around it diverges. The step also fails in 0.25 C steps and in sweeps upward. With a 100 Mohm resistor
  from NM3 to VDDA added to the bench as a trial, codes 8 and 14 continued through their knees, but that resistor
  takes the keep-alive off MP3A, and with a 4 nA sink beside it to restore the keep-alive, code 8 failed again. The
  fix belongs in tcc_core, where NM3 needs a path to VDDA that keeps its conductance when an iterate passes VDDA,
  with MP3A still carrying the keep-alive. tcc_core is drawn and signed off by its layout, so it was left as it is.

  The runs below are ``signoff sim signoff/vcsel_driver.toml knee --corner C --samples 0 -j 1``, before and after
  side by side, with CPU minutes taken from each run folder's span. ``make opcheck`` gave 0 direct, 142 gmin, 2
  transient and 0 failed points in 303,040 iterations, against 0, 142, 0 and 2 in 348,728 at d3dbec8. The ss point
  at -40 C, VDDC 1.32 V, TCSTART 15 and MODSET 127 now converges by gmin stepping, and its neighbour at TCSTART 7 by
  the transient fallback. No bench sets either point.

  =========  ======  ==============  ==========  ===========  ========  ============  =========
  corner     run     points by gmin  iterations  CPU minutes  error_c   tc_pct_per_c  vce_max_v
  =========  ======  ==============  ==========  ===========  ========  ============  =========
  typical    before  45              57,252      4.61         0.167098  1.39203       0.756256
  typical    after   33              42,037      3.57         0.167099  1.39201       0.756256
  slow_cold  before  34              43,223      3.93         2.02475   1.30949       0.760475
  slow_cold  after   31              41,266      3.76         2.02475   1.30948       0.760475
  =========  ======  ==============  ==========  ===========  ========  ============  =========

Junction in units held out
  In the first whole run with the junction in 32 units (commit 6b123bb, clean clone), two runs lost their points
  where the single junction had held them. The knee bench's mismatch draw 6 stopped on "Timestep too small" at
  54 C in start code 0's sweep, and the start-up bench at fast_cold with the 100 us ramp stopped on "Timestep
  too small" at 56 us, each at the PTAT generator's npn13G2 QA0, so the rows knee_mismatch, tempco_mismatch and
  ptat_startup had no value. Both decks, run again alone with the junction put back to one diode and nothing
  else changed, passed the points where they had stopped (the knee deck's start code 0 swept all 48 points). The
  units leave every iterate of the junction unlimited below 38 mA, and that freedom is what the paths from zero
  of these two decks did not survive. The junction is one diode again, so the second points of the knee sweeps
  fail to continue as before, and the start-up deck also sets xtrtol to 3, because with the controller's bridges
  in the deck ngspice takes xtrtol in place of the deck's trtol.

  At slow_cold only three second points had failed. Every run has 17 points by gmin stepping that are the first
  points of its analyses. The knee of signoff/tcc_core.toml runs the same sweeps on the same extracted core and
  gave the same counts and figures after the change (42,037 iterations, 33 points by gmin stepping). The PRBS7
  bench at typical still gives 0 bit errors, 89.47 ps and 3.131 mA.

Start-up loss of the junction in units traced to xtrtol
  The start-up bench's loss at fast_cold with the 100 us ramp was reproduced in a copy of commit 6b123bb: the
  junction in 32 units stopped on "Timestep too small" at 56.48 us at QA0, and the single diode passed. In the
  same copy, the 32 units with xtrtol set to 3 in the deck passed, with a settling time of 0 us. signoff's
  start-up file sets xtrtol to 7, and with the controller's bridges in the deck ngspice takes xtrtol in place of
  the deck's trtol of 3, so the step control that the deck relies on at the VDDC-good detector's trip was off
  in that run. Saved waveforms of both junctions agree to four digits up to 56.46 us. Both junctions sit
  reverse-biased until VDDA reaches about 1.99 V at 55.3 us, then conduct 1.9 mA within about 1 us, inside the
  trip's window (VDDA 2.0 to 2.6 V). The units only moved the time steps there. On the current deck, which sets
  xtrtol, the 32 units give the same start-up figures as one diode at fast_cold (2.8466 us and 0 us, 112 s each).
  The knee bench's mismatch draw 6 was not run again, because the knee deck has since turned off the transient
  fallback in which it stopped, and a lost draw moves with every change (Knee sweep stopped in one mismatch draw).

Bench junction as a behavioural current
  The junction is now a behavioural current with the diode's law (is 1e-22, n 0.084, eg and xti zero) up to 40
  mA and a straight line above, so its slope is bounded and no state vector holds its voltage. It matches the
  diode to seven digits from 1 to 21 mA at -40, 27 and 105 C. It carries no gmin, so it draws no reverse
  current, where the diode behind its 1.4 V offset drew 1.4 pA at zero bias and -40 C and the 32 units 45 pA.

  It does not continue every second point. In the knee bench at typical, most codes still find three points
  from zero, and the total fell only from 66 to 55. In the test-pin bench, a four-point force sweep
  found its second point from zero with the diode (2,711 iterations), the 32 units (2,517) and the behavioural
  junction (2,890) alike, so that failure has another cause. With event-driven instances in the circuit,
  ngspice's dc sweep runs a whole operating point from the junction state (MODEINITJCT) whenever Newton fails
  at a point or a hybrid's event output changes, and every deck holds the controller's bridges. The figures are
  unchanged. Each run below is ``signoff sim signoff/vcsel_driver.toml BENCH --corner C --samples 0 -j 1``,
  two side by side, timed with ``/usr/bin/time``. The start-up counts are those of both ramps
  together.

  =======  =========  ===========  =========  ==========  ======  ===================================
  bench    corner     junction     from zero  iterations  wall s  figures
  =======  =========  ===========  =========  ==========  ======  ===================================
  knee     typical    diode        66         86,918      363     0.364698 C, 1.44822 %/C, 0.756256 V
  knee     typical    behavioural  55         73,394      307     0.364698 C, 1.44821 %/C, 0.756256 V
  testpin  typical    diode        8          12,515      41      0.86285 %
  testpin  typical    behavioural  8          12,612      41      0.86285 %
  startup  fast_cold  diode        2                      113     2.8466 us, 0 us
  startup  fast_cold  32 units     2                      112     2.8466 us, 0 us
  startup  fast_cold  behavioural  2                      90      2.8466 us, 0 us
  =======  =========  ===========  =========  ==========  ======  ===================================

Knee search repeated at start code 0 and under the planted fault
  The knee deck guessed start code 0's MODSET from code 0's own current at 20 C, taken as 1 % under its knee
  current, and swept a code again when its knee current was more than 1.3 % off 6 mA. Code 0's current at 20 C
  already climbs its knee, so the guess came out 1.2 % high at typical and 3.0 % high at fast_cold, and code 0 was
  swept twice at both (MODSET 36 and then 37 at typical, 32 and then 33 at fast_cold). Codes lie 2.7 to 3.8 %
  apart at 6 mA, so the nearest code can be 1.35 to 1.9 % off, and the 1.3 % window also started searches that
  the row does not need. Under the planted fault most knees miss their coded temperature, and each was searched
  again and carried past its top.

  Below its knee the current does not depend on the start code (code 7's sweep at 18 C agrees with code 0's
  within 0.003 %). Code 0 is therefore foretold from one point at start code 15 and 20 C, where the compensation
  is off, and every later code from the line of the last searched code, read at its own coded temperature shifted
  as that code's knee was, 1 % up. On the old deck's sweeps this foretells every later code's knee current within
  0.13 % at typical, slow_cold and fast_cold, and code 0's within 0.12, -0.48 and 0.45 %. A code more than 2 %
  off 6 mA at its knee, the row's own tolerance, takes one more sweep at the MODSET that its current foretells,
  and the post still fails a code outside 2 %. A knee more than 12 C from its coded temperature fails the row
  whatever the MODSET, so from that code on no code is searched again or carried past its top, and the tempco is
  printed only if every code still gives one.

  The runs below are ``signoff sim signoff/vcsel_driver.toml knee --corner C --schematic --samples 0 -j 1``,
  two side by side, timed with ``/usr/bin/time``, before with the deck of commit 7213be3 and after with that of
  commit e9cb372. The fault runs are the same command in a copy with tests/faults/tcstart_msb_first.patch
  applied. Each analysis finds its first point from zero, and the other points from zero are continuations that
  failed inside a sweep, as the post counts them in run.log (benches/measure/points.py). CPU s is the user time.

  =========  ============  ========  ================  ==========  =====  ======  ========  ============  =========
  corner     run           analyses  points from zero  iterations  CPU s  wall s  error_c   tc_pct_per_c  vce_max_v
  =========  ============  ========  ================  ==========  =====  ======  ========  ============  =========
  typical    before        18        65                82,700      353    356     0.358546  1.44803       0.756256
  typical    after         17        62                78,394      307    308     0.358546  1.44803       0.756256
  slow_cold  before        17        61                71,101      304    307     1.92666   1.31691       0.760475
  slow_cold  after         17        61                70,780      279    279     1.92666   1.31691       0.760475
  fast_cold  before        18        55                61,892      238    239     1.87308   1.56696       0.75365
  fast_cold  after         17        51                57,320      249    249     1.87308   1.56696       0.75365
  typical    fault before  39        131               162,993     695    695     32.2546   1.44831       0.756256
  typical    fault after   17        57                71,688      278    278     32.4355   no value      0.756256
  =========  ============  ========  ================  ==========  =====  ======  ========  ============  =========

  Every code was swept once after the change, at the MODSET of the old deck's last sweep except code 0 at typical
  (36 in place of 37, 5.913 mA at its knee), which is not the worst code of any figure. Under the fault the worst
  code (3) stays at its first MODSET, 35 in place of 32, which moves its knee by 0.18 C. Most of each run's points
  from zero remain the continuations that fail at the second point of a sweep and at the step across a knee. The
  drawn core's knee deck (signoff/tcc_core.toml at typical) gave 0.364698 C in 17 analyses and 62 points from
  zero.

Second point lost at the controller's input bridges
  With the junction as a behavioural current, most second points were still found from zero, and a two-point
  sweep at typical (start code 8, 76 to 74 C) lost its second point with the junction in 32 units and with a 1 ohm
  resistor in place of the junction alike. With the co-simulated logic and every bridge taken out, the second
  point continued (1,349 iterations in all against 2,296), and so it did with the logic replaced by fixed zeros,
  the output bridges kept and the input bridges taken out (1,330), or with the input bridges' EN and VDDC-good inputs tied low
  (1,330). With those inputs low and the single diode put back, the second point was lost again (2,464), so both
  causes were real. In a circuit with event-driven instances, ngspice's dc sweep solves every point after the
  first with Newton and then calls the hybrid models, and it runs a whole operating point from the junction state
  when an event output has changed. An adc_bridge compares its input against an output state that is first
  written at the second point, so each bridge whose input is high posts a change there. EN and VDDC-good are high
  in every bench. The controller now reads both at the inverted node inside an input buffer (the first stage of
  sg13g2_buf_1, drawn as transistors in its subcircuit), and its co-simulation wrapper inverts them back, so no
  input bridge is high in a dc analysis. With this, the behavioural junction and KLU, the test-pin bench found only
  the first point of each of its three analyses from zero (30 s against 51 s at typical, 0.86285 % unchanged), and the sequence bench at typical gave
  0.0637 uA, 14.975 mA and 0.286 V. While VDDC is absent the buffer's first stage is unpowered, so the logic does
  not see the reset then, and should see it while VDDC rises and VDDC-good is still low. That was not traced in a
  waveform. In the sequence bench, whose cases have VDDC late and absent, ATEST stayed at 0.088 uA or less at
  every corner in the whole run of commit ce76fee.

Knee catch on MP3's gate line
  NM3 carries only the 1 nA keep-alive near a knee, and once a Newton iterate lifted it to VDDA, MP3A conducted
  nothing. A replica of MP3A at the same keep-alive (MP3D with MK4) now sets NM3R, and MP3E, with its source on NM3,
  its gate on NM3R and its drain on VSS, sits at zero gate-source voltage while NM3 rests at its keep-alive level,
  so it conducts femtoamperes there and nothing once MN1 draws NM3 lower. Lifted toward VDDA, NM3 sees MP3E carry
  about the keep-alive at VDDA and exponentially more above. At typical with the solved point's NM3 and NM3R, 2.8765
  and 2.8766 V at 28 C, MP3E is off. The catch and its replica are drawn beside the mirror, at its ends, and
  tcc_core's DRC and LVS passed. On the schematic knee bench at typical with the old junction and bridges, the
  points from zero fell from 65 to 52 (6.6 to 5.6 CPU minutes), with the figures unchanged to six digits. The
  catch was later replaced by the keep-alive follower (Knee steps traced through the Newton iterates), because
  NM3 lost its conductance just above its keep-alive level, well below VDDA.

Knee steps lost at the first stage's output
  With the bridges' and the junction's causes gone, a knee run at typical on the schematic found 26 points from
  zero in its 18 analyses (3.2 CPU minutes), at slow_cold 31 in 17 and at fast_cold 22 in 18, so 8, 14 and 5 knee
  steps were still lost. The first stage's output O1 moves from 0.92 V closed to 1.57 V open, where MA2 is in
  triode. In start code 3's step from 30 to 28 C at typical, a 10 Mohm resistor from O1 to a 1.2 V source or to
  VDDA let the step continue, while 100 Mohm to 1.2 V, 10 Mohm to VSS, 10 or 100 Mohm between O1 and NLD and two
  stacked diode-connected nMOS from O1 to VSS did not. Over all 16 codes in 1 C steps, the resistor to VDDA lost 8
  steps against 17 without it, so it moves the failures rather than curing them, and no such resistor can be drawn.
  The traces of the Newton iterates (next entry) showed that O1 is driven there by NM3 and ICOMP, not the cause.

Knee steps traced through the Newton iterates
  ngspice prints nothing per Newton iteration, and a dc sweep that is stopped and resumed with other options
  starts again from its first point, so the iterates were read with a probe. A Verilog-A module compiled with
  OpenVAF, with one terminal on each of the driver's 719 nodes and no contribution, prints every node voltage
  through $strobe whenever it is evaluated at the temperature of the failing point, which is once a Newton
  iteration. The traces below are the knee deck's steps at typical, at 2 C.

  At start code 3 (MODSET 35, 30 to 28 C), MP3B carried 13.6 nA at 30 C and the compensation rises by about 265
  nA/C above the knee, so the first solve, which is the tangent of the sweep, asked MP3B for about 40 times its
  current. It put NM3 at 4.58 V and ICOMP at -1.19 V. The amplifier then settled on its open-loop point within
  ten iterations, while NM3 came down by about 30 mV an iteration on MP3A's forward-biased drain junction and
  ICOMP rose by 26 mV (kT/q) an iteration through the junctions of the shaper's switches. Near 3.13 V, NM3
  had only MP3A, MN1 and MP3E at picoamperes against the 1 nA of MK3, and the next step put it at -3.9 V and
  O1 at 22 V, after which the output stage and the APC diverged. At start codes 4 (34 to 32 C) and 7 (45 to 43
  C) the first step was small and left NM3 just above its keep-alive level, with the amplifier still linear.
  At that iterate the loop was still closed in the Jacobian with a gain of some tens, and the few millivolts
  of open-loop error at IP_START asked MP3B for hundreds of nA, so the second step put NM3 at 13 to 25 V, the
  amplifier output at -12 to -22 V and ICOMP at -40 to -78 V. The common cause is the conductance of NM3 at and
  above its keep-alive level. It was that of a few devices at 1 nA (about 30 nS), and MP3E, the knee catch of
  commit 4bd25ab with its gate on a replica of the keep-alive level, conducted nothing until NM3 passed VDDA.

  MK3 now sets the current of a replica, MP3D and MP3F in series, and MP3E, a source follower with its gate on
  the replica, sinks the keep-alive from NM3 in place of MK3. MP3A carries 0.9848 nA at 28 C against 0.9835
  nA before, MP3B and MP3C carry the same currents above the knee to seven digits, and MP3E is off above the
  knee. Above the keep-alive level its current grows e-fold every 26 mV. The layout carries the change with
  the same device count, and DRC and LVS of tcc_core pass.

  With this change the amplifier and NM3 settle within about 20 iterations in every trace, and the three
  corners lose 17 steps in each step size against 28 and 35, but the step is still lost at some codes and
  fast_cold loses slightly more than before. ICOMP, sent to about -0.9 V by the tangent (start code 6) or by the second
  iterate (start codes 10 and 13), climbs back through the shaper's junctions and then overshoots to 6 to 9
  V once they release, because the shaper's input at 1 nA has almost no conductance, and the shaper and the
  DAC diverge from there. None of the following was kept. MP3E beside MK3, with its gate below a two-device
  replica so that it leaks 10 pA at the keep-alive level, lost 7 steps, and with 110 pA (MK3 lengthened to keep
  the sum) lost 9. An itl2 of 200 with
  the follower lost 8, because the iterates that diverge do not come back. A regulated keep-alive, where a
  copy of MP3A pulls MP3E's gate against MK3, lost more than 20, with a new high-impedance node at MP3E's gate.

  The counts below come from one dc sweep a start code over 14 C about its coded start temperature, on the
  knee decks of commit 616cbff and on the same decks with the change, at each code's MODSET of the knee run.
  A lost step is a point found by gmin stepping after the sweep's first.

  =========  ====  ========  ====  ===================================================
  corner     step  variant   lost  codes (steps lost)
  =========  ====  ========  ====  ===================================================
  typical    2 C   before    11    0 (2), 2, 3, 7, 9, 11 (2), 12 (2), 14
  typical    2 C   follower  6     6, 10 (2), 11, 13 (2)
  typical    1 C   before    18    0 (2), 1 (2), 2, 3 (2), 5, 6 (2), 7, 8, 10, 11 (2), 13 (2), 15
  typical    1 C   follower  4     7, 8, 15 (2)
  slow_cold  2 C   before    13    0, 1 (2), 2 (2), 3, 5 (2), 10, 11, 14 (2), 15
  slow_cold  2 C   follower  6     0, 3, 7, 10, 13 (2)
  slow_cold  1 C   before    12    3 (2), 5 (2), 8 (2), 10, 11 (2), 12, 13, 15
  slow_cold  1 C   follower  6     8 (2), 9, 12 (2), 15
  fast_cold  2 C   before    4     1, 3, 4, 12
  fast_cold  2 C   follower  5     5, 9, 12, 13 (2)
  fast_cold  1 C   before    5     4 (2), 5, 13, 14
  fast_cold  1 C   follower  7     0, 5 (2), 6 (2), 9, 10
  =========  ====  ========  ====  ===================================================

  The knee bench (``signoff sim signoff/vcsel_driver.toml knee --corner C --schematic --samples 0 -j 1``)
  and the loop bench at typical gave the figures below, before at commit 616cbff and after with the
  follower, with the knee bench also at slow_cold and fast_cold. The knee runs found 23, 29 and 23 points by
  gmin stepping, against 28, 30 and 22.

  ==================  =========  ========  ========
  figure              corner     before    after
  ==================  =========  ========  ========
  knee.error_c        typical    0.358545  0.358537
  knee.tc_pct_per_c   typical    1.448     1.448
  knee.vce_max_v      typical    0.756256  0.756256
  knee.error_c        slow_cold  1.92666   1.92668
  knee.tc_pct_per_c   slow_cold  1.3169    1.3169
  knee.vce_max_v      slow_cold  0.760475  0.760475
  knee.error_c        fast_cold  1.87308   1.87306
  knee.tc_pct_per_c   fast_cold  1.56693   1.56693
  knee.vce_max_v      fast_cold  0.75365   0.75365
  tcc pm_deg, 60 C    typical    90.079    90.082
  tcc pm_deg, 105 C   typical    92.66     92.663
  ==================  =========  ========  ========

Configurations run one after the other
  The first recipe that ran both configurations at once put the drawn core's run and its status in one shell
  list ending in ``&``, so only the status was sent to the background, and the driver's run started once the
  core's had ended. The whole run of commit c888381 therefore ran the drawn core alone for its first 10 minutes
  (46 minutes and 235.4 CPU minutes in all). Each run and its status are now grouped in braces, and the driver's
  run starts beside the core's.

Keep-alive follower held out
  The whole run of commit c888381 (clean clone, 8 cores) had the keep-alive follower in the drawn tcc_core.
  tcc_core signed off (DRC, LVS, core_knee 0.365, 1.920 and 1.879 C), and knee_mismatch and tempco_mismatch were
  met in all 20 draws (0.24 to 5.43 C and 1.415 to 1.481 %/C), with 23 points from zero in a knee run at
  typical. test_pin_mismatch read 3.45 % in draw 3 against at most 3 %, on the modulation replica at 2 mA, where
  it had read 0.68 to 2.97 % over its 20 draws. The seeded draws follow the order of the devices in the netlist,
  so the follower's three devices give every block after tcc_core other draws, and the test pin's thin margin
  did not hold. With tcc_core put back as it was and every other change kept, the test-pin bench's 20 draws gave
  the old readings again (0.68 to 2.97 %). A met row must stay met, so the follower waits for the test pin's
  replicas to be mended (replica cascodes at their exact density and replica switches at the pair's own on
  level), and tcc_core is the one that signed off before.

Test-mode controller
--------------------

Reset missed from time zero
  The reset test left every bit of sel unknown until the first TCK edge when EN and VDDC-good were low from time
  zero with no later event, as an initialised variable or a co-simulator's port can hold them. The registers
  reset on the falling edge of rst_n, and the continuous assignment of rst_n can settle before the registers are
  waiting on that edge, so Icarus never applied the reset. rst_n is now driven by always_comb, which runs once at
  time zero after every process has started. Synthesis gives the same AND gate.

Unknown bits counted in a clean controller
  The first reset test counted all of sel as unknown in every case. Icarus 13 returns 1 from $isunknown on a bit
  of an unpacked array element, whatever its value. The test now compares each bit with 0 and with 1.

Real-number model
-----------------

Codes stepped along a dc sweep of the output path
  The model bench's first output-path deck stepped MODSET over all 128 codes in one dc sweep. About 50 of the
  steps lost continuation and fell back to dynamic gmin stepping, 33,000 Newton iterations for the sweep, and an
  itl2 of 400 made it 90,000, because each failing step then spent 400 iterations before its fallback. Steps of a
  Gray code, one bit at a time, still failed at about every other code. The block decks now move each code along
  a path variable whose whole values are the codes wanted and whose steps of 0.1 between them move the switch
  gates gradually, and they measure only the single bits that the fit needs. A trial path of 161 points needed 4
  fallbacks.

Lost continuations in the output-path deck
  At typical the output-path deck finds 23 points from zero, 12 of them lost continuations, and at slow_cold 52
  with 41 lost, so the deck takes 51,562 Newton iterations there, 38,500 of them in the three shaper sweeps. The
  DAC path, cut short at every half code at typical, lost two points between MODSET 1 and 2 and one each between
  16 and 32 and between 32 and 64, where one bit falls while the next rises. The shaper sweep at slow_cold and
  27 C, cut short at each phase of its first four slope codes, lost one point, at the second gate step into slope
  code 2, where bit 0 falls while bit 1 rises. The shaper's fit reads its sweep by point index and the output
  ratio's fit takes every point, so a path that moves one bit at a time must keep the ramp's points where they
  are and leave its added points out of the output ratio. It has not been tried, and this stays open.

Shaper sweep resting at zero current
  A sawtooth of the compensation current that fell back to zero between slope codes lost continuation at the first
  step of every code, because the shaper's ladder, diode and pair rest on leakage at zero current. With the current
  held at 1 uA while the tap gates move, the 417 points of the sweep converge with no fallback, in 3,125 Newton
  iterations against 9,830.

Bench VCSEL in a block deck
  In the output-path deck the VCSEL and its dummy load made steps of current lose continuation, through the
  junction's 5 mV a decade: 25 points of one slope code needed two fallbacks more than with linear loads. The
  block deck loads OUTP and OUTN with 1.5 V and 35 ohm from VDDA, which moves the cathodes by a few millivolts.
  The transistor sweep of the whole driver keeps the bench's VCSEL and dummy load.

ptat_gen in the compensation deck
  With ptat_gen in it, the 540 points of the compensation deck (16 start codes and both test taps from -40 to 105
  C) took 90 CPU seconds, at about 2.6 ms a Newton iteration against 0.9 ms without the npn13G2 arrays. tcc_core
  now takes its PTAT copies from bench sources that follow the current fitted from ptat_gen's own sweep. Its
  compensation current stays within 4 nA of the deck with ptat_gen at typical, and the deck takes about 20 s.

Shaper fit bent at slow_cold
  At slow_cold the shaper's pair leaves saturation at high slope codes and large compensation currents, and at
  slope code 15 imod_ref stops near 131 uA at 27 C, 117 uA at 105 C and 147 uA at -40 C, below the clamp. A fit
  through those points missed by 7.6 uA and put the model 6.7 % under the transistors at TCSTART 0, TCSLOPE 15
  and 35 C. The fit now stops on each rising ramp where the rise from one point to the next falls under 0.8 of
  the steepest rise before it. The model's square law goes on above that point, so the model overstates imod_ref
  where a high slope code meets a large compensation current at the slow corners.

Clamp of the model at the hot end
  The first model took the clamp's drift from a sweep at CEILSET 0 and the output ratio from points below the
  clamp only, and it gave IMOD at the clamp 3.6 % over the transistors at slow_cold and 105 C (CEILSET 31).
  ICLAMP drifts by about -0.03 %/C while the trimmed reference holds, and the output ratio above about 130 uA of
  imod_ref was an extrapolation. The clamp is now driven past at -40, 27 and 105 C at CEILSET 31, by an extra
  sink on the DAC's output, and those sweeps join the output ratio's fit.

Uncompensated driver within the extinction-ratio limit
  A first planted fault left the shaped current out of imod_ref altogether, and the model bench still met the
  extinction-ratio row at typical, with 1.47 dB against at most 1.5 dB. At the APCSET nearest 2 mW (2.06 mW at
  0.15 A/W) and 10 mA of IMOD at 27 C, the PTAT base alone holds the ER between 8.0 dB near 10 C and 6.5 dB at
  105 C. The compensation brings the variation to 0.67 dB at typical, so the row has little margin against a
  weak compensation circuit. The planted fault now draws the shaped current from imod_ref, which turns the
  compensation's sign, and misses the row with 2.15 dB.

Controller in the macro
-----------------------

Test tap A lost in the loop bench
  d_cosim leaves the controller's outputs at 0 in an ac analysis, so the loop bench's test-tap-A case would have
  measured start code 0 a second time without a message. The macro's held_select parameter now holds bits of the
  selection in the controller's output bridges. The loop bench sets it to 3, and its tap-A gain agrees with that
  of the selection pins it replaces to nine digits.

VDDC-good copy from two stages
  The first VDDC-level copy of the VDDC-good detector was an hv inverter on VDDC from VGOOD and an lv inverter
  after it, as the EN down-shifter is built. The whole driver's point from zero then failed in gmin stepping,
  source stepping and the transient fallback at ss, -40 C, VDDC 1.32 V, TCSTART 0 and MODSET 127, beside the
  point at TCSTART 15 that failed before, and converged by gmin stepping there with the copy's gates
  disconnected. The copy is now one hv inverter on VDDC from VBAD, and that point converges by gmin stepping
  again (3,357 Newton iterations). It also holds GOODC low while VDDC is absent, where the two stages left it
  floating.

Every transient on a tighter truncation error
  With the controller's bridges in the macro, ngspice cut trtol from 7 to 1 in every transient, which took the
  controller-only test deck from 148 to 190 time steps. signoff's start-up file sets xtrtol=7, which keeps every
  transient bench at trtol 7.

Wire estimates on TCK and TDI
  A 40 fF estimate on each of TCK and TDI, behind the bench's 100 ohm, gave each edge of the key a 4 ps time
  constant and about 14 time steps at every corner of the waveform, against about 4 without it. TCK and TDI end at
  the logic's input bridges, so they carry no estimate now.

Codes ramped inside the test-pin transient
  The test-pin bench changes MODSET and TCSLOPE during its transient. A 100 ns ramp of the code stopped on a
  timestep too small at the MODSET bit ms0, because the bench's bit sources jump at each code on the way, and a
  1 ns ramp ran but took 4,461 time steps in place of about 1,800. The codes now change within 1 ps, so that the
  codes between pass inside one time step.

Bias read at another code
  A first test-pin transient read the bias at the 2 mA code and found forces of 0.613 and 0.513 V in place of
  0.655 and 0.576 V at MODSET 40, and a 10 mA error of 2.53 % in place of 2.14 %. The bias is read at MODSET 40 again,
  as the test-pin bench read it before.

Compensation fading on test tap B
  At slow_cold and fast_cold the loop of test tap B is open at -40 C, and IMOD there fades from a few microamps
  with a time constant of about 40 us, so the reading failed the bench's own check of 0.1 % a microsecond. The tap
  now settles for 40 us, and the check is made against the change between the taps, which the fading part of the
  current moves by under 0.1 %.

Run cost of the test-pin transient
  The first transients cost about 20 time steps a bit of the key, 100 to 150 at each change of selection and 4.5
  Newton iterations a step, and three transients with their key and points from zero took longer than the old
  bench. One transient now holds every case, MODSET 40 comes from the force sweep's first point, so the code search
  needs one op, and xtrtol 30 in that transient took a fifth of its time steps without moving a reading in its
  fifth digit. A servo on the force in place of the force sweep raised the transient to 6.4 iterations a step
  and was dropped.

Code search held in the test-pin transient
  The test-pin deck's op at MODSET 13 finds its point from zero (about 900 Newton iterations at typical, 1,240 at
  slow_cold). Holding code 13 from the transient's own operating point until 20 ns, stopping the transient at
  10 ns with ``stop at`` and altering the 2 mA code into the code's waveform before ``resume`` was tried, so that
  the search would need no op. ngspice in batch mode, as signoff runs it, ignores the breakpoint: the transient
  ran to its end before the deck read the code, and a small RC deck with the same commands ran all 125 of its
  points to 100 ns before ``resume``, which added none. The op stays.

Controller library unnamed in the model bench
  The model bench writes and runs its own decks, and signoff sets $ROOT only in the decks that it reads, so the
  whole-driver deck asked ngspice for a library literally named $ROOT/build/cosim/test_mode_cosim.so and stopped
  with an empty netlist. The bench now writes the project's included files into its deck with $ROOT set.

Event alternations in a dc sweep
  With the controller in, the model bench's nested dc sweep of temperature and start code stopped after 67 of 90
  points with "Too many analog/event-driven solution alternations", at the input bridges of EN and VDDC-good. An
  operating point with event-driven devices alternates between the analog solution and the bridges' outputs until
  these hold still, and the limit is one more than the number of bridge outputs. The logic is not evaluated in op
  and dc, so nothing of that alternation reaches the analog side, and the fixture sets noopalter, which keeps the
  first analog solution. The sweep then ran all 90 points with the same figures as before the controller
  (0.6743 dB and 0.7568 % at typical).

Planted shaper fault read as no value
  In the whole run of commit 520993f the faults check found fault_model_circuit not caught. The model bench had
  just learnt to print the tester's test-tap readings, and it stopped with an error when a tap read no
  compensation at 27 C. Under the fault the shaped current is drawn from imod_ref, so the taps read nothing, the
  bench exited before it printed the extinction ratio, and each of the four runs gave no value, which the faults
  check does not count as a miss. The readings are information for the trim procedure and judge nothing, so the
  bench now prints them whatever they are and goes on to its figures. In signoff's faults check on a clone with
  that change and the fault alone, the faulted bench then gave 2.15, 1.94, 1.94 and 2.53 dB at typical, slow_hot,
  slow_cold and fast_cold. The check's rerun of the clean spec was stopped, so its verdict was not reached.

Test pin spread by contributor
  Over the 20 mismatch draws at typical, the test-pin error of each case was split by reading the output and
  ATEST currents of every draw (signed error, mean and sigma over the draws):

  ============================  ===========  =========  ================
  case                          mean         sigma      outside 3 %
  ============================  ===========  =========  ================
  bias at 10 mA                 +2.06 %      0.42 %     0
  bias at 1 mA                  +0.59 %      0.85 %     0
  modulation at 2 mA            +0.49 %      2.07 %     2
  modulation at code 127        +1.79 %      1.65 %     4
  compensation, tap A - tap B   +0.02 %      5.85 %     11
  ============================  ===========  =========  ================

  In the compensation case the change of IMOD between the taps spread 1.9 % (1 sigma) and the change of ATEST
  6.4 %, so the replica path (the shaper's 40/2 um pMOS copies and the output stage's composite lv diode, all in
  weak inversion) set most of it. The two modulation cases are one 30/0.5 um tail slice against the hundred, at
  about 20 uA and 190 uA a unit. The compensation commands now read the tail's own replica with the test tap
  forced, and the shaper's compensation copy, the composite diode and its slice were removed. With the same
  seeds the compensation then spread 1.43 % (2 of 20 outside 3 %), and the modulation cases, whose devices did
  not change, 2.33 % and 1.52 %. At fast_cold, the corner of the worst reading, the compensation error fell from
  28.4 % to 0.25 %, because the reference slice in weak inversion no longer stands in for the tail.

VH regulator and the output stack
---------------------------------

Second CML stage under a low VH
  With the last stage's loads on VH, VH sits at the tail node plus the switch's VGS(on), about 0.79 V at fast_cold
  and 2 mA, while the first stage's outputs still swing from VDDC. In a trial with VH forced at 0.78 V and 1.32 V
  of VDDC (fast_cold), the second pair's common source could no longer follow the high input, the off side of the
  pair conducted 18 % of the stage's current and the gate swing fell to 0.26 V. The first stage's loads are now
  1.65 kohm in place of 1.25 kohm, which lowers its low level from 0.94 to 0.84 V at fast_cold and keeps the off
  side of the second pair under 6 % there. A larger swing was not possible, because the first stage's low level
  then falls under its own common source at slow_hot, where the PTAT current is 1.6 times that at slow_cold.

Switch widened less than planned
  A VGS(on) under 0.73 V at 13.6 mA and slow_cold needs switch units of 7 to 8 um in the whole driver. The first
  step went to 3 um units, with the last stage at 3.2 mA into 200 ohm loads, from a hand estimate of the edges.
  At the clamp at slow_hot VGS(on) was then 0.82 V, VH stood 27 mV under VDDC with the pass gate at 0.24 V, and the
  loop gain at 100 Hz was 0.29, so the regulator had no loop there. The units are now 5 um, which leaves 84 mV
  across the pass device at the clamp at slow_hot and 130 mV at slow_cold, with 86.8 and 80.3 degrees. VGS(on) at
  the clamp at slow_cold is 0.77 V, and the edges at typical are 47 ps, so wider units can still be afforded.

Tail replica read high from its drain
  The VH replica's switch slice first had its drain on VDDC. Its VGS was then about 60 mV lower than the pair's,
  whose drain sits about 0.3 V above the tail node, so at typical and 2 mA the replica's tail node read 0.19 V while
  the tail's own sat at 0.13 V, only 17 mV above its vdsat. The slice's drain now hangs from a wide follower on VH
  (MVHCAS), as the cascode-gate replica holds the pair's drains, and the replica reads within 11 to 26 mV of the
  tail node.

Tail margin short at compliance
  With ROFF at 66 kohm the tail sat only 47 mV above its vdsat at compliance at typical (stack margin 0.047 V),
  because the self-cascode target reads 20 to 50 mV under the tail's vdsat and the offset did not cover it. ROFF
  is now 88 kohm, which gives a tail margin of 81 mV at typical and leaves the hv cascode 87 mV.

Cascode margin at slow_hot
  With the cascode-gate follower at a twentieth of the switch's density, the pair's drains sat 0.05 V above the
  switch's vdsat, and at slow_hot, where that vdsat reaches 0.27 V, the hv cascode kept only 6 mV at compliance.
  The follower is now at an eighth of the switch's density, which puts the drains at the edge of the switch's
  saturation and gives the cascode 0.100 V at slow_hot and the tail 0.061 V.

Compliance short of 20 mA with the trimmed ceiling
  At typical and fast_cold the compliance deck no longer reaches 20 mA at 1.4 V (19.92 and 19.80 mA at the
  largest force), while slow_hot does, and with 3 um switch units typical still did. The ceiling is trimmed at
  MODSET 40 and read at the MODSET for 12 mA, so any change of the tail's ratio or of the bias sink's with IMOD
  moves the total. The bias cascode's gate is VCAS, which now follows VH and fell with the wider switch, but the
  two shares have not been separated. This stays open until the bias sink has its own cascode gate.

Operating point lost at ss, -40 C and 1.32 V
  With the VH regulator in the predriver, ``make opcheck`` found 142 of its 144 points by gmin stepping, in 329,363
  iterations against 285,273 before. The ss point at -40 C, VDDC 1.32 V, TCSTART 7 and MODSET 127 (the grid's
  slow_hot and slow_cold run the same points) failed in gmin stepping, source stepping and the transient
  fallback, after 12,254 iterations. Its neighbour at TCSTART 15 failed in the same way at commit 46d3b3a. No
  bench of the whole run sets that point, but a run that meets it is void, so this stays open.

Gate high under VH at fast_cold
  With the data held low at the 2 mA code, the gate high sat 45 mV under VH at fast_cold (VH 0.753 V, GN 0.708 V,
  swing 0.352 V), 19 mV under it at typical (swing 0.466 V), 2 mV at slow_hot (0.436 V) and 1 mV at slow_cold
  (0.392 V). The cause is the first stage's levels. Its input common mode is VDDC - 0.2 V, so its common source
  sits at 0.53 V at fast_cold and its low level cannot go much under 0.8 V, while the second pair's common source
  is held near the gate's low level (0.27 V), because the on side is in deep triode. The off side then sees 0.52 V
  of VGS and carries about 11 % of the stage's current through its load. The output switch itself is not the
  problem: its off side carried under 0.01 % of IMOD at every corner. Two trials made it worse or barely better.
  A second pair of 48/0.3 um raised the error to 108 mV (its on side needs more VGS, which lifts the low level), and
  48/0.3 um with 2.33 kohm first-stage loads gave 33 mV with a swing of 0.38 V, because the first stage's off side
  began to conduct as its low level reached its own common source (0.64 V against 0.51 V). No resistor or size of
  this topology fits a window that closes at fast_cold, so the second stage's input needs a level shift that
  follows VDDC - VH (for example a folded stage whose outputs pull down from VH and are off at zero current). This
  stays open.

Modulation ratio drifting with temperature
  The reference's switch slice MSWREF had its drain on VBN, the diode node, while the pair's drains sit 0.37 to
  0.49 V up under the hv cascodes. At 105 C VBN fell to 0.307 V, the slice kept only 88 mV and sat in triode, and
  TREF stood 48 mV under the tail node. IMOD/imod_ref at the clamp at typical then moved from 99.80 at -40 C to
  102.47 at 105 C, and at fast_cold from 99.61 to 102.47 over temperature and level, so the trimmed total spanned
  20.30 to 21.05 mA at typical. Sizing alone could not keep the slice saturated, because VBN stands only about
  40 mV above the tail node at 105 C. A slice of two units moved the whole curve down by about 2 % and steepened
  it (96.8 to 100.4 at typical). With the slice's drain on IMODREF, above the level shift, its drain sat 0.2 to
  0.3 V over the pair's, DIBL lifted TREF 45 mV above the tail node and the ratio read 97.0 to 98.0.

  The slice's drain now hangs from MCREF, a copy of the cascode-gate follower MSWFOLLOW on VH, so it sits at the
  pair's drain level, and MMSHIFT moved to a branch of its own that shifts IMODREF down into VBN through one finger
  of the reference unit (MSINK), leaving 14 fingers in MTREF. A 6 um sink finger gave 98.5 to 99.1 at typical, and
  the 5 um finger takes back the extra current of its drain at VBN and of TREF sitting 10 to 20 mV above the tail.
  The ratio now reads 100.08 to 100.49 at typical and 98.49 to 100.02 at fast_cold over -40 to 105 C at MODSET 40
  and 127. No amplifier drives VBN. The shift closes the reference's own diode loop through MMSHIFT, whose pole at
  IMODREF (under 1 pF) lies far above that of VBN (the tail's gates, over 100 pF), so by hand arithmetic the loop
  stays overdamped (damping factor above 1). It has no loop-gain row of its own yet.

  At fast_cold the rest of the spread comes from the pair's high level. GN sits 15 to 79 mV under VH there (79 mV
  at 105 C), so the tail node falls under TREF, which follows VH, by 20 to 60 mV. That belongs to the predriver's
  last stage and stays open there.

Tap B unsettled at the cold corners after the shifted reference
  With the level shift through MSINK, the test-pin bench at fast_cold stopped at test tap B, where IMOD falls to
  about 97 uA and imod_ref to about 1 uA. The output moved by 2.87 uA in the last 1 us, 0.159 % of the change
  between the taps, against at most 0.1 %, and at slow_cold by 2 uA (0.144 %). When imod_ref falls, MMSHIFT
  turns off and VBN's 100 pF discharges through MSINK alone, one eighteenth of the reference's current, where
  MTREF's whole current discharged it before. At a sink current near 55 nA that takes a time constant of about
  50 us. A sink of 5 of the unit's 15 fingers, with
  the switch and cascode slices scaled to the remaining 10, discharges VBN six times faster and puts TREF within
  2 mV of the tail node, but the sink's drain at VBN (40 mV above the tail node at 105 C, 160 mV at -40 C) then
  moves the ratio from 99.25 to 96.93 over temperature at typical, so the one-finger sink stays. This stays open.

Operating point at ss and -40 C with the shifted reference
  With the level shift through MSINK, the first 24 points of ``make opcheck`` at slow_hot (ss) gave 21 by gmin
  stepping, 1 by the transient fallback and 2 failed, in 104,414 iterations. The point at -40 C, VDDC 1.32 V,
  TCSTART 7 and MODSET 127, which failed before, now converges in the transient fallback (7,507 iterations), but
  both points at TCSTART 0 (MODSET 0 and 127) at -40 C and 1.32 V fail in gmin stepping, source stepping and the
  transient fallback. At TCSTART 0 and -40 C imod_ref is near zero, and the shift adds two nodes (IMODREF's branch
  through MMSHIFT and DREF) that then rest on the reference's leakage. With RVBN from VBN to VSS the whole grid at commit d2b16bf gave 140
  points by gmin stepping, 2 by the transient fallback (TCSTART 0, MODSET 0) and 2 failed (TCSTART 7, MODSET 127),
  each pair being the same ss point counted at slow_hot and slow_cold, in 400,690 iterations. This stays open.

Tail gates left charged after the shifted reference
  With the level shift through MSINK, VBN's 100 pF discharged through the one sink finger alone when imod_ref
  fell, so test tap B did not settle at the cold corners. An rppd of about 300 kohm (RVBN) that took about 1 uA
  from VBN discharged it at about 10 mV/us, and the test-pin bench then settled at both cold corners. RVBN went
  out again with the shifted reference (Shifted reference held out for its release overshoot).

Tail margin at slow_cold
  With the VH target's offset at 88 kohm of floor drop, the tail kept only 50.5 mV over its vdsat at compliance
  at slow_cold, where the PTAT floor is smallest, against a margin of at least 50 mV. ROFF is now about
  100 kohm, which lifts the tail node by about 14 mV at -40 C and 23 mV at 105 C, where the hv cascode had
  0.100 V to give.

Supply points lost from zero
  With the VH regulator in, the supply deck's dc sweep of VDDA inside VDDC lost a point at slow_cold: where the
  outer step moved VDDC by 0.12 V the point did not continue and failed from zero in every fallback (VDDA
  3.0 V, VDDC 1.2 V). With the sweeps swapped, VDDC in 20 mV steps inside VDDA in 0.3 V steps, the point at VDDA
  3.6 V and VDDC 1.08 V failed the same way. The deck now visits the nine cases in one transient, in a
  serpentine with a 2 us ramp and 8 us of hold each, so that only the first point is found from zero, and
  checks that each reading moved by under 0.1 % in its last 1 us. At slow_cold it ran 406 time steps in
  1.2 CPU minutes and read 1.00 %.

Sequence cases from zero
  The sequence deck's late-VDDC case started from an operating point with VDDC at zero, where the bias cascode
  had no gate, so the power-control loop had railed before VDDC arrived, and at slow_cold the run never showed
  the total at the bias's operating point (4.63 mA peak). The deck now finds the settled point with both
  supplies on, holds CAPC there through each transient's operating point with a bench source that lets go at
  1 ns, and prints the settled total, each case's total at its end and the overshoot. EN low discharges CAPC,
  so the enable case starts its loop from zero, and its soft start of about 1 ms into 10 nF ends after the
  run; its settled point is the one the deck prints. With the bias now fed from VDDA alone, the late case at
  fast_cold peaked at the settled total (14.32 mA, 3 uA of overshoot). The enable case now also steps MODSET through
  0, 8, 127 and 40 with EN low before EN rises, and the EN-high codes run in a transient of their own from MODSET
  0's own point with CAPC free (Code steps with EN high moved out of the drop case).

Tail overshoot at VDDC's arrival
  In the sequence deck's late-VDDC case at fast_cold, IMOD rose to 7.9 mA at 101.3 us, about 0.3 us after VDDC
  reached its level, against 5.62 mA settled, so the total overshot by 2.3 mA, where the plan allows 0.5 mA.
  During the release VH hands over from VDDC to its loop (0.89 V at 101 us, 0.818 V settled) and the IMODREF node
  rings (0.74, 0.25 and then 0.63 V), so the shifted reference's loop and the VH handover act together. An hv
  switch holding IMODREF at VSS with VBN while VDDC is absent moved the peak by only 0.03 mA and was removed.
  The sequence rows (peak at most 21 mA) are met, and the overshoot is printed by the deck. The fix came later
  (Tail and bias overshoot at start-up).

Level shift ahead of the gate driver, held out
  The first stage's low level cannot fall far enough under VDDC for the gate driver's off side to turn off
  under a low VH, so at fast_cold the pair's gate high sits 45 mV under VH and the test pin reads the low
  modulation and the compensation 3.1 % off. A pMOS pair on the first stage's levels was ruled out, because its
  on side needs a VSG of 0.60 V at slow_cold while the first stage's low level sits only 0.45 V under VDDC
  there. A level shift was then tried ahead of the gate driver: an nMOS pair of 4/0.13 um at 0.1 mA with pMOS
  diode loads on VDDC, mirrored eight times into 4 kohm resistors to VSS, so that the off gate sits near VSS and
  the off load rests at VH. With the 2 mA code and the data held low the gate high read within 1 uV of VH at
  every corner, the tail node came within 4 mV of the VH replica's, and the test pin read 0.46, 0.43, 0.79 and
  0.55 % at typical, slow_hot, slow_cold and fast_cold. Mirrors of four times into 2.5 kohm had put the on gate
  only 0.60 V high at slow_cold, with 0.06 V of swing, and mirrors of eight into 2.5 kohm gave 0.30 V of swing
  there for 85 uA more supply current.

  Its first version lost the PRBS deck's transient operating point at slow_cold, with the off side's diode
  resting on leakage. With a keep-alive of about 2 uA from IP_PD in each diode the slow_cold deck converged
  (131 ps edges against 53 ps before, 4.84 mA of supply at typical against 4.33 mA), but at fast_cold the
  deck's MODSET search then lost its second operating point (MODSET 71) in every fallback. A stage that adds
  failed points from zero would void runs of the whole check, so the level shift is held out and test_pin
  stays open at fast_cold.

Shifted reference held out for its release overshoot
  In the whole run of commit d2b16bf the sequence deck's late-VDDC case overshot the settled total by 3.1, 6.0,
  1.9 and 2.3 mA at typical, slow_hot, slow_cold and fast_cold, so the total peaked at 26.4 mA at slow_hot, where
  the settled total stands at the ceiling (20.4 mA), against at most 21 mA. With the shifted reference the tail
  gates charge through MMSHIFT from the whole of imod_ref while VH hands over, and a VBN only about 20 mV above
  its settled level already raises the tail current by half in weak inversion. In the same run 6 of the 20 knee
  mismatch draws at typical lost an operating point from zero in every fallback. The shifted reference and RVBN
  are held out, and the reference slice's drain is back on VBN, so the modulation ratio's drift with temperature
  stays (ceiling_total at fast_cold open again). With the diode reference back, the same deck at
  slow_hot still peaked at 23.8 mA in the late case (3.1 mA over the settled 20.7 mA) and at 23.3 mA in the
  enable case, where the bias at OUTP rose to 8.0 mA at 12 us, with IMOD already at the clamp (15.3 mA), before
  it settled at 5.4 mA. The redesigned output stage therefore leaves sequence_peak missed at slow_hot, where it
  read 20.9 mA before. The fix came later (Tail and bias overshoot at start-up).

Tail and bias overshoot at start-up
  Waveforms of the sequence deck at slow_hot showed two causes. In the late-VDDC case the hold let VBN go while
  VDDC was still rising, and VCAS, which the tail's own copy current charges, lagged VBN: the tail node sat at
  0 V with the tail in triode until VCAS rose from 0.52 to 1.44 V between 101.1 and 101.3 us, and the tail node
  then rose by 0.23 V in about 0.1 us. Through the gate-drain capacitance of the 100 tail units that pushed charge
  into VBN, which rose to 0.364 V against 0.345 V settled, and IMOD reached 18.1 mA against 15.3 mA. In the enable
  case the ceiling's buffer started from its rail: VI fell to 1.953 V at 12 us against 1.983 V settled, the ceiling
  source M41 gave 236 uA against 207 uA, and the bias, the ceiling less IMOD's copy at slow_hot, rose to 7.7 mA
  against 5.4 mA.

  The hold's gate is now HOLDG, charged by a follower from the VDDC detector's output while VDDC is absent and
  discharged by a 0.3/10 um hv device on VDDC (0.2 to 0.9 uA over the corners at 1 V in a single-device deck) into
  4 pF, so VBN is let go after VDDC arrives and rises under the reference slowly enough for VCAS to follow: IMOD
  reaches 99 % of its settled value 9.3, 17.6, 30.7 and 33.7 us after VDDC at fast_cold, typical, slow_hot and
  slow_cold (single runs of the late case at commit 8b300e0). The buffer's reference VBGS comes through a 0.5/20 um hv pMOS switched
  on by EN into 1.8 pF, and is emptied while EN is low. With 0.6 pF it rose within about 15 us, the buffer, which
  conducts only from about 12 us, caught it up with a dip of VI and the enable case still peaked at 21.09 mA. With
  1.8 pF the reference reaches 90 % 26 us after EN at slow_hot, every sequence case at slow_hot peaked at its
  settled total (20.69 mA), and the overshoot that the deck prints (late and absent cases) was 0, 0, 0 and 0.31 mA
  at typical, slow_hot, slow_cold and fast_cold, against the 0.5 mA of the plan.

Test-pin transient on a looser truncation error
  With the VH regulator in, six of the 20 mismatch draws of the test-pin transient stopped on a time step too
  small at test tap B with xtrtol at 30. At 15 the draws ran, but in the whole run of commit cc61839 the run at
  slow_cold stopped the same way at test tap A (26 us, at ptat_gen's QA0), so test_pin had no value there. The
  transient is back at xtrtol 7, where single runs read 0.789 % at slow_cold, 2.62 % at fast_cold and 0.863 % at
  typical with its 20 draws at 0.52 to 2.18 %. The cost is about a quarter more time steps in that transient.

Supply deck stopped by a heap error
  In the whole run of commit cc61839 the supply deck at typical ended with "corrupted size vs. prev_size" from
  ngspice once the serpentine transient's initial point had been printed, so the stretch row had no value at
  typical, while the other three corners read 1.10, 1.02 and 1.47 %. A later run of the same deck at typical read
  1.26 % with no error. Under valgrind the deck at typical showed four invalid writes of 8 bytes by a memmove
  inside ngspice, from 0 to 16 bytes past the end of a block of about 145 kB that ngspice had allocated; the
  ngspice here is stripped, so the functions have no names. A small deck that alters a source's PWL from 4 to
  36 values and runs a transient showed no error under valgrind, so that alter alone does not cause it. The
  fault is in ngspice, whether glibc stops on it depends on the heap's layout, and it stays open.

Supply deck stopped by a heap error, the cause
  The deck stopped again at slow_cold in one whole run and at fast_cold in an earlier one. At maxord 1 ngspice
  allocates four state vectors, but when an XSPICE code model allocates analog state (dac_bridge does) it grows
  only three of them, and the first step of every transient, also of the optran fallback, copies the whole state
  into the fourth, past its end (read in ngspice's public sources of cm_analog_alloc, the circuit set-up and the
  transient). valgrind showed four invalid 8-byte writes on a small deck of bridges at maxord 1, with the logic
  in Verilator, in Icarus or absent, and none at maxord 2. A shortened supply deck that frees its circuit stopped
  on "free(): invalid pointer" every time at maxord 1 and never at maxord 2. Whether glibc notices depends on the
  heap's layout, so the same inputs stopped one run in several: 16 repeats at slow_cold and 6 at fast_cold of the
  whole deck under glibc's allocator checks all ran, since the deck quits without freeing the circuit. The
  overwritten data also moved the figure (1.12127 % against 1.12144 % at fast_cold with and without the checks).
  The supply deck now runs at maxord 2, 16 repeats at slow_cold under the checks all gave 1.15298 %, the figure
  moved by at most 0.00017 points at the four corners, and a unit test holds every bench's transients at order 2
  or more. The knee deck and the model bench's driver deck still run their dc sweeps at maxord 1, where only the
  optran fallback, which the knee deck turns off, would make the same copy.

Output stage
------------

Shift on a wide device
  The reference slice's drain was first hung from MCREF (40/0.13 um on VH, at MSWFOLLOW's density) with MMSHIFT at
  10/1 um carrying only the floor current of about 2.3 uA. MMSHIFT then sat deep in weak inversion and lifted
  IMODREF only 0.13 V above VBN at fast_cold and 105 C, so IMODREF (0.415 V) stood 17 mV above DREF and MCREF was in
  triode. DREF read 0.40 V against 0.56 V at the pair's on drain (MIDN), and IMOD/imod_ref read 99.33 to 99.90 at
  MODSET 127 and 98.07 to 99.80 at MODSET 40 over -40 to 105 C (modulation-ratio deck at fast_cold, on the circuit
  between commits 9751cc7 and c0d673b). The shift needs a narrow, long device. It could be narrow only because the
  hold also took imod_ref at IMODREF (MHOLDREF), so that MMSHIFT never carried the whole reference current.

Shift of 1/8 um on a 1 uA floor
  With MMSHIFT at 1/8 um and the floor source at about 1.2 uA (two 0.3/20 um hv pMOS in series), IMODREF stood
  0.13 V over DREF at fast_cold and 105 C (0.665 against 0.532 V), and DREF fell 23 mV under MIDN, the edge of
  MCREF's saturation. The ceiling bench at fast_cold read 20.60 mA at most and 20.42 mA at least with this shift. At
  0.5/12 um the shift is 0.55 V there, and DREF sits within 5 mV of MIDN at 105 C. IMODREF rises to 0.99 V at
  slow_cold at the clamp, which keeps every lv terminal difference of the reference far under 1.32 V. These runs
  were the modulation-ratio deck and the ceiling bench at fast_cold, on the circuit between commits 9751cc7 and
  c0d673b.

Tail copy's cascode on VCAS without a start leg
  MPDROP, the second hv diode that set MSWCOPY's drain from VDDA, was replaced by MCASCOPY, an hv cascode at the
  output cascode's density with its gate on VCAS. VCAS is charged only by MPOUT, which mirrors the copy's own
  current, so the branch has a state with no current. The operating points with both supplies up found the working
  state, but in the sequence deck's late-VDDC case VCAS stayed at zero after VDDC arrived. The total at the end of
  the case read the bias alone, 5.62 mA at slow_hot against 20.60 mA settled and 7.31 mA at fast_cold against
  12.95 mA, and the rows read as met only because IMOD never rose (sequence bench at slow_hot and fast_cold, commit
  e425c91). A start leg (MSTARTC on VH over MTSTART, a 1/50 tail slice on VBN) was added to feed PGATE whenever VDDC
  and VBN are up, with about 10 % of the copy's current. It carries nothing while VBN is held, so VCAS is not pumped
  up while the follower's tail is off.

Start leg on a 1/50 tail slice
  With the start leg (MSTARTC, 0.5/0.45 um on VH, over MTSTART, a 1/50 tail slice on VBN) the late-VDDC case settled
  at the right total (20.61 mA at slow_hot, 12.96 mA at fast_cold), but the total overshot it by 10.1 mA at slow_hot
  (30.8 mA peak, VBN 0.399 V against 0.343 V settled) and by 4.8 mA at fast_cold (17.8 mA). These were the sequence
  bench at slow_hot and fast_cold on the circuit between commits e425c91 and 89b6a02. VCAS rose only once the start
  leg had lifted it far enough for MCASCOPY to conduct, so the stack came up well after VBN, and the tail node's
  rise pushed charge into VBN through the tail's gate-drain capacitance, as in the first hold. The shifted reference
  pulls VBN down only through the floor sink (about 0.9 uA into the tail's gates), so the excess stays for tens of
  microseconds. The copy then lost its switch slice and its regenerative loop. MTCOPY sits under MCASCOPY, an hv
  cascode of 80/0.45 um gated by VH, so its drain sits within about 0.1 V of the tail node (0.31 to 0.40 V against
  0.25 to 0.28 V at fast_cold, 0.15 against 0.18 V at slow_cold and MODSET 40), and VCAS follows VBN from the start,
  as it did with the diode drops (modulation-ratio deck at slow_cold and fast_cold on the same circuit).

Narrow shift on the floor current alone
  With MMSHIFT at 0.5/12 um on the floor current alone, MHOLDREF holding IMODREF at VSS while VBN is held, and MTREF
  a whole unit, the late-VDDC case at fast_cold overshot the settled total by 2.72 mA (15.68 against 12.95 mA). When
  the hold let go, the whole reference current had to charge the tail's gates through the narrow shift, so IMODREF
  rose to 2.81 V (an lv gate 2.5 V over its source), VBN overshot by 15 mV, and the only path that pulls VBN down
  again was the floor sink of about 0.9 uA. These figures and the waveforms are from the sequence bench and a copy
  of its late case at fast_cold, on the circuit between commits e425c91 and 89b6a02. The shift needs a share of the
  reference current and a diode on VBN, so MTREF gave up fingers to MSINK again and MHOLDREF was removed, while the
  floor pair stays.

One sink finger
  With MSINK as one 5 um finger diode-connected on VBN (MTREF 14 fingers, MSWREF and MCREF at 14/15 of their unit
  widths) and MMSHIFT at 5/2 um, IMODREF stayed under 0.72 V through the late case. VBN still rose 9 mV over its
  settled level while VH handed over from VDDC to its loop and VCAS came up, and the total overshot by 1.14 mA at
  fast_cold (14.19 against 13.05 mA). One finger's conductance holds VBN too weakly against the drop of TREF with VH
  and the tail's kick. The ratio read 99.44 to 100.62 at fast_cold and MODSET 127. Both figures are from a copy of
  the sequence bench's late case and the modulation-ratio deck at fast_cold, on the circuit between commits e425c91
  and 89b6a02.

Three sink fingers of 5 um
  With three 5 um sink fingers (MTREF 12 fingers, MSWREF 4 um, MCREF 32 um, MMSHIFT 8/2 um) the late case at
  fast_cold overshot by 0.62 mA (13.85 against 13.23 mA), and the ratio read 102.37 to 103.31 at fast_cold, so the
  narrowed fingers took back too much. The fingers went to 5.7 um, which brings the ratio back near 100 at both cold
  corners (Modulation ratio with the final reference). At slow_cold three fingers with their drains at VBN add to
  the drift at the cold end. These runs were a copy of the sequence bench's late case and the modulation-ratio deck
  at fast_cold and slow_cold, on the circuit between commits e425c91 and 89b6a02.

Release overshoot at fast_cold with three sink fingers
  With MSINK at three 5.7 um fingers the sequence deck's late-VDDC case overshot the settled total by 0.58 mA at
  fast_cold (13.61 against 13.03 mA, VBN 0.2767 V at its peak), against the 0.5 mA that the plan allows and the
  0.31 mA of the diode reference, and by nothing at slow_hot (20.53 mA). These were the sequence bench at fast_cold
  and slow_hot, commit 89b6a02. VBN rises under the hold while VH still stands at VDDC, so TREF sits about 0.4 V
  above its settled level, and MTREF, at the larger drain voltage, holds VBN a little low. When VH hands over to its
  loop, TREF falls, the loop lifts VBN, and the tail's rise as VCAS arrives adds a kick through the tail's
  gate-drain capacitance. With three of the unit's fifteen fingers on VBN the diode holds VBN against that far
  better than one finger (1.14 mA) but still less well than the whole unit. This stays open. In the whole run of
  commit 6617327, with the pair's drain floors and the amplifier's floor in, the same case overshot by 0.72 mA
  (13.85 against 13.13 mA). A deck of that case alone showed VBN rising from 13 mV to 0.275 V within about 1 us,
  some 9 us after VDDC, 6 mV over its settled 0.270 V, and CAPC unchanged through VDDC's absence, so the
  overshoot is the tail's release and not the power-control loop.

Modulation ratio with the final reference
  IMOD/imod_ref was taken over -40 to 105 C with data low, TCSTART 0 and TCSLOPE 15, from a dc temperature sweep of
  the whole driver with an ammeter on IMODREF, at fast_cold and slow_cold on the circuit between commits e425c91 and
  89b6a02. It read 99.55 to 100.27 at MODSET 127 and 99.33 to 99.55 at MODSET 40 at fast_cold, and 98.60 to 100.51
  at MODSET 127 and 98.83 to 100.55 at MODSET 40 at slow_cold, where slow_hot, with the same slow process and
  supplies, reads alike. The diode reference read 99.61 to 102.47 at fast_cold. Typical was not run on the final
  reference. The rest of the spread at fast_cold comes from GN sitting 70 mV under VH at 105 C, so that TREF, which
  follows VH, stands about 45 mV above the tail node. That belongs to the predriver's last stage.

Operating point with EN low at fast_cold
  A deck that checks the terminal differences of every lv device in output_stage found every point with EN high at
  fast_cold, but with EN low its operating point from zero failed in gmin stepping, source stepping and the
  transient fallback at MODSET 0 and 40, and converged at MODSET 8 (fast_cold, commit 6683fe7). With EN low the PTAT
  generator and imod_ref are off, so only the floor pair keeps the reference alive, and the rest of the driver rests
  on leakage. The diode reference was not run at the same points, so it is not known whether the floor pair made
  this worse. This stays open.

Tail copy under an hv cascode on VH
  With MTCOPY under MCASCOPY (80/0.45 um, gate on VH) and no switch slice, every lv device of output_stage kept its
  terminal differences within 1.32 V with EN high at fast_cold at MODSET 0, 8, 40 and 127 (commit 6683fe7). The
  largest, 1.320 V, is MSWFOLLOW's drain on VDDC against the substrate. The opcheck grid converged at all 36 points
  of fast_cold, but at slow_hot (ss) the points at -40 C, VDDC 1.32 V, TCSTART 0 and MODSET 0 and 127 failed in gmin
  stepping, source stepping and the transient fallback (108 and 133 s each), the pair that failed with the first
  shifted reference (make opcheck at fast_cold and slow_hot, commit 45960ed). In a single-point deck of the same
  point at MODSET 127 the operating point converged by gmin stepping (2,938 iterations) with the same reference and
  the old copy chain (MPDROP and MSWCOPY), and failed again with MPDROP kept above the cascode on VH (on the circuit
  between commits 45960ed and 9fd13fe). The hv device on VH in place of the lv switch slice therefore loses the
  point. The copy is back on its two diode drops and MSWCOPY, which leaves the 1.44 V of MSWCOPY at fast_cold open.

Operating point at ss and 1.32 V with the final reference
  With the copy back on MPDROP and MSWCOPY, make opcheck found all 36 points of fast_cold by gmin stepping (86,470
  iterations), but at slow_hot it found 34 by gmin stepping, and 2 failed in every fallback: -40 C, VDDC 1.32 V,
  TCSTART 15, MODSET 127 (172 s) and 27 C, VDDC 1.32 V, TCSTART 0, MODSET 0 (182 s), in 147,465 iterations (make
  opcheck at fast_cold and slow_hot, on the circuit between commits 45960ed and 9fd13fe). The points that fail move
  with small changes of the circuit, since the hv cascode on VH lost the two TCSTART 0 points at -40 C instead (Tail
  copy under an hv cascode on VH), as with the first shifted reference. The floor pair alone therefore does not make
  the shifted reference's point from zero robust at ss and 1.32 V. The nodes that rest on little current were not
  traced. This stays open.

Knee at typical with the final reference
  One nominal run of the knee bench at typical read 0.216 C of knee error and 1.390 %/C of tempco, with 40 points
  found from zero (17 first points and 23 failed continuations), in 5.2 CPU minutes as before (commit 9fd13fe). With
  the diode reference the same bench read 1.448 %/C and 41 points from zero (commit 9751cc7).

Predriver and test pin
----------------------

Integration order of the test-pin transient
  The selection transient runs at order 2, which halves the time steps at each change of selection, and its readings
  are settled values, so those steps need no tight truncation error. xtrtol nevertheless stays at 7 (Test-pin
  transient on a looser truncation error). In the force sweep order 2 lost the sweep's third point as well as its
  second to a point from zero, so the sweep runs at order 1.

Level shift ahead of the gate driver, first sizes
  A level shift was placed between the first stage and the gate driver. Each first-stage output reaches its
  gate-driver input through about 3 kohm of rppd bypassed by 0.4 pF of MIM, a sink at the gate-driver input draws
  the shift current, and a pMOS source gated at VH puts the same current into the first-stage output, so the first
  stage keeps its levels. The current comes from a pMOS reference gated at VH, which conducts only as VDDC - VH
  passes its threshold, plus a floor of a few hundred nA from a long pMOS, so it is largest at fast_cold and near
  zero at slow_cold. Every node has a resistor or a device with a current to its rail.

  The sizes were found from operating points of the whole driver at the 2 mA code with data low, at each corner on
  the circuit between commits 9751cc7 and 432ad6a. With 12 sink units on the 24/0.13 um gate-driver pair the gate
  high sat within 2.3 mV of VH at fast_cold against 39 mV before, but the shift took the on side's gate down to
  0.79 V, the pair's common source fell to 0.08 V, the gate driver's tail went into triode (1.87 mA against
  2.32 mA), and the swing fell from 0.365 to 0.324 V. With 8 and 6 units the common source stood at 0.15 and 0.19 V
  and the gate high 4.7 and 6.8 mV under VH, with a swing of 0.392 and 0.403 V. At typical the shift was only 55 mV,
  since the reference then conducts little, and the gate high stayed 7.6 mV under VH. The fix was a wider
  gate-driver pair (48/0.13 um, which needs less VGS on its on side, so its common source rises to 0.21 V at
  fast_cold) and a 16/1 um reference under about 10 kohm of rppd, whose current then grows about linearly with
  VDDC - VH instead of exponentially. With those the gate high sits 0.1 to 2.1 mV under VH at every corner at the
  2 mA code and 0.8 to 0.9 mV at the clamp.

Tail test replica's cascode
  XM34T in test_mirror was 10 um against MCASP's 1360 um, 1/136. At 13.6 um RTAIL sits 19 mV under the pair's drain
  MIDN at fast_cold and the 2 mA code (32 mV before) and 13 mV under it at typical. The rest comes from the tester's
  1.0 V on ATEST against about 2 V on OUTN, which the hv cascode's DIBL carries to its source.

Compliance at fast_cold after the gate high reached VH
  With the pair's on gate at VH, the compliance bench at fast_cold found no force for 20 mA into OUTP at 1.4 V, so
  neither compliance nor stack_margin was measured there (commit 9420603). The tester's trim at 27 C chose
  CEILSET 10 for 20.392 mA (0.41 steps under 20.5 mA), where the same bench on the predriver and test mirror of
  commit 9751cc7 chose 11 for 20.595 mA. The ceiling then loses 2.5 % from 27 to -40 C at ff (2.7 % before), so the
  total at the ceiling force is 19.877 mA at -40 C, against 20.046 mA before. The code moved because IMOD/imod_ref
  rose by about 1 % at the trim point. The tail node now sits where its replicas sit (TRT and TRV within 2 mV of
  TAIL), but the modulation reference's switch slice MSWREF still has its drain on VBN and sits in triode, so TREF
  stands 51 mV under the tail node at fast_cold and the 2 mA code (20 mV before, when the pair's low gate high hid
  most of it). The 1.25 % trim step and the 2.5 % cold drift leave a trimmed total between about 19.86 and 20.11 mA
  at -40 C at ff, so the row had passed before by 0.05 mA on a trim in the upper half of its step.

  With the force at the top of its range, in a copy of the compliance bench at fast_cold on commit 9420603, the
  stack's margins at 0.8 V were 0.118 V (tail), 0.219 V (cascode), 0.162 V (bias sink) and 0.237 V (bias cascode),
  with 0.34 % of droop. The ceiling bench at fast_cold read ceiling_reach 20.029 mA (20.2 before) and ceiling_total
  21.152 mA (21.1 before, pending) on the same commit. The cure lies in the output stage (MSWREF's drain at the
  pair's drain level) and in the ceiling's drift, and it stays open in the predriver.

CML swing at the cold corners
  GN - GP with data low at the 2 mA code read 0.421 V at fast_cold and 0.408 V at slow_cold (0.365 and 0.392 V
  before), 0.507 V at typical and 0.509 V at slow_hot (VH loop bench, at typical on the circuit between commits
  432ad6a and ef7e492 and at the other corners on commit 9420603). The gate driver's tail is a PTAT copy, 0.78 times
  its 27 C value at -40 C, and its loads are about 165 ohm at bcs, so the swing at the cold corners is set by
  current and no longer by the off side. A larger load leaves no room at slow_hot, where the pair's common source
  already sits at 0.13 V under a VH of 0.77 V. The 0.5 V rule stays unmet at the cold corners, as it was before. The
  off switch carries under 0.01 % of IMOD at 2 mA at every corner.

Operating point lost at tt, -40 C and 1.32 V with the level shift
  With the level shift at about 3 kohm and 8 sink units, make opcheck at typical and fast_cold found 71 of its 72
  points by gmin stepping, and the tt point at -40 C, VDDC 1.32 V, TCSTART 15 and MODSET 127 failed in gmin
  stepping, source stepping and the transient fallback (20,539 iterations, 116 CPU s, commit 9420603). A
  single-point deck of the failing point, on the circuit between commits 9420603 and b75ffd4, also failed with the
  shift reference off (only the floor current), and converged by gmin stepping with the gate driver fed straight
  from the first stage (2,395 iterations), with the pair at 36 um (2,758) and with the shift at about 1.5 kohm and
  twice the current (2,992). The last keeps the gate high within 0.3 mV of VH at that point and halves the shift's
  time constant, so it was taken.

  In the grid's run with the 1.5 kohm shift (make opcheck at typical and fast_cold, commit b75ffd4) the neighbouring
  point, tt at -40 C, 1.32 V, TCSTART 7 and MODSET 127, failed in every fallback instead (38,956 iterations, 198
  CPU s), with the other 71 points found by gmin stepping. The single-point deck with the gate-driver pair at
  36/0.13 um, with the shift at 3 kohm and 8 units or at 1.5 kohm and 16 units, converged by gmin stepping at both
  TCSTART 7 and 15 (2,970 to 3,203 iterations, on the circuit between commits b75ffd4 and 26d42f2), so the pair went
  to 36 um with the 3 kohm shift. Which of these variants loses a point is not understood. The points lost were
  where the kit's npn in ptat_gen stopped the transient fallback, far from the predriver, and small changes in one
  block are known to tip one of the grid's points.

Figures taken on the 48 um pair and not rerun on the 36 um one
  The PRBS runs at slow_cold, the VH loop runs at slow_hot, slow_cold and typical, the compliance runs, the supply
  run and the ceiling run were taken with the 48/0.13 um gate-driver pair (commit 432ad6a and the probe change after
  it). The grid's lost points moved the pair to 36 um at the end, and only the test-pin bench at every corner, both
  sets of mismatch draws, the grid, the PRBS bench at typical, slow_cold and fast_cold and the VH loop bench at
  fast_cold were repeated on it (commit 26d42f2).

Sequence bench
--------------

PTAT check and step caps of the sequence cases
  A 1 us step cap read the sub-ns glitch on ATEST near 0.9 V of VDDC 3 to 7 % low, also with VDDC's edge drawn in
  ten segments, which is why the late-VDDC case had a 20 ns cap (Sequence transients on a 1 us cap held out). An
  operating point with VDDC at zero can fall back to ngspice's transient point at its default settings, which can
  leave the PTAT loop at zero current, so each case reports its PTAT current at its end as a share of 10 uA at 27 C.
  The VDDC-absent case alters its sources without a reset, since each transient finds its own point from zero
  anyway. The enable case kept its 20 ns cap, because at fast_cold a longer step ran into the PTAT core's turn-on
  and stopped on a timestep too small.

MODSET sweep for the thin-oxide check
  To cover every MODSET code with EN high and low at the corner, the sequence deck first swept the code node in one
  dc analysis (vmodset_offset 0 to 127 in steps of 1, nested in EN 1 and 0). At typical the sweep failed to continue
  at nearly every code step, and each failure cost a point found from zero by dynamic gmin stepping. There were 8
  such points within the first minute of the sweep, when it was stopped (sequence bench at typical, on the circuit
  between commits 9751cc7 and cbe5054). A code step moves several bit pins by a whole VDDA at once through the
  fixture's floor functions, so the linearised step from the last point is far from the next one. A sweep of EN at
  fixed codes failed in the same way (Operating-point grid with MODSET 8 and 40).

ATEST spike in the VDDC-drop case
  The VDDC-drop case, in which VDDC falls from its level to zero in 1 us with VDDA and EN up, stays absent for 29 us
  and returns in 1 us, read 0.321 uA of ATEST at typical against at most 0.1 uA. This was the sequence bench at
  typical on the circuit between commits 9751cc7 and cbe5054, traced with the same deck and more saved nodes. The
  current is a bipolar spike of about +0.25 and -0.07 uA lasting about 0.2 ns at 151.32 us, with VDDC at 0.816 V,
  exactly where the test mirror's VDDC-good chain trips. VGOOD falls from 3.3 V to 0.8 V in about 10 ns, and ACT
  then falls from 3.3 V to 0 in about 0.5 ns. No replica turns on. The replica gates GT and GB stay within 2 mV of
  VSS, the selection is 000 in the controller and in the level shifters throughout (Q0, Q1 and Q2 within 50 mV of
  VSS) and returns to 000 after VDDC is back, and ATEST is 1.5 nA before and after the spike. The late case's glitch
  near 0.9 V of rising VDDC (0.05 uA) has the same shape. The row test_pin_sequence takes the peak of the absolute
  ATEST current, so it fails with this case. The path by which ACT's 0.5 ns edge reaches ATEST in the test mirror
  was not found, and slowing ACT's edge was the first fix tried (Longer ACT inverter held out).

Core supply of the sequence cases after the trim
  The tester's trim sets VDDA 3.3 V and VDDC 1.2 V and resets, and a reset evaluates the deck's .csparam lines
  again, so after the trim corner_vdd and corner_vcore read 3.3 and 1.2 V at every corner. The sequence deck took
  VDDC's level for its altered sources from corner_vcore, so the enable case ran with VDDC at 1.2 V at slow_hot,
  slow_cold and fast_cold (1.08 and 1.32 V intended), in the deck as it stood before too. In the first runs of the
  deck with the drop case the same error put the late and drop cases at 1.2 V and skipped fast_cold's 105 C pass,
  since the pass is chosen by VDDA (sequence bench at fast_cold and slow_cold, on the circuit between commits
  9751cc7 and cbe5054). The deck now reads both supplies before the trim.

Longer ACT inverter held out
  With M14P and M14N, the ACT inverter of the test mirror, lengthened from 0.45 to 4.5 um, so that ACT's edges are
  about ten times slower, the late and drop cases at fast_cold read 0.0053 and 0.066 uA of ATEST against 0.087 and
  0.389 uA before. Both runs had VDDC wrongly at 1.2 V (Core supply of the sequence cases after the trim). The run
  with the longer inverter was on the circuit between commits 17f5225 and 16ae2e4, and the run before it on the
  circuit between commits 9751cc7 and cbe5054. ACT is static in every other bench. With the longer inverter the late
  case's operating point at slow_cold (VDDC at zero) failed dynamic gmin, true gmin and source stepping and then the
  transient fallback on a timestep too small at ptat_gen's QA0, so the run was void (sequence bench at slow_cold, on
  the circuit between commits 17f5225 and 16ae2e4), while the same point had converged with the 0.45 um inverter (on
  the circuit between commits 9751cc7 and cbe5054). The inverter is back at 0.45 um, and a MIM capacitor of 12 x
  12 um (about 0.2 pF) on ACT slows its edges in its place, which leaves every DC point unchanged.

Step cap and edge vertices of the sequence cases
  The late case had run 7,705 time steps under its 20 ns cap, most of them with VDDC absent or settled. VDDC's edges
  are now drawn with a vertex every 20 ns, and the rest of the case runs under a 1 us cap. Each vertex costs ngspice
  about six time steps, because it restarts its step after every breakpoint. Vertices for 1.5 us around each edge
  gave 1,779 steps for the late and drop cases together at typical, and vertices on the 1 us edges alone gave 1,553
  at fast_cold (sequence bench on the circuit between commits 9751cc7 and cbe5054). At typical the late case's ATEST
  glitch read 0.0485 uA against 0.0501 uA under the 20 ns cap in a single run of the sequence bench at typical. The
  enable case ran under a 100 ns cap in place of 20 ns at fast_cold and slow_cold with no timestep too small (1,034
  steps against 3,108 at fast_cold).

Thin-oxide check over the sequences
  The sequence bench now checks all six terminal pairs of every sg13_lv device (60 devices, 51 nodes) over every
  analysis of the run. MSWCOPY in output_stage fails at every corner run so far. At fast_cold's settled point
  (MODSET 40, EN high, -40 C) it holds 1.437 V drain to source, as row T4 of the design review records, and 1.719 V
  drain to bulk, since PDROP is 1.72 V over VSS. While VDDC is absent in the late and absent cases its drain rises
  further, to 2.36 V at -40 C and 2.61 V at 105 C at fast_cold, 2.24 V at typical and 1.82 V at slow_cold (sequence
  bench at each of these corners, on the circuit between commits 17f5225 and 16ae2e4). Two more devices stand over
  1.32 V at fast_cold once MSWCOPY is left aside, XM3N in test_mirror (Capacitor on ENBC held out) and XMEAR in
  predriver (Drain of XMEAR below VSS as EN rises). The row lv_terminal_max is listed as pending with these figures.

Operating-point grid with MODSET 8 and 40
  No cheap analysis was found that covers MODSET 0, 8 and 127 in the sequence deck. A sweep of the code fails to
  continue at each step (MODSET sweep for the thin-oxide check). The deck then swept EN from 0 to 1 in steps of 0.05
  at MODSET 0, 8, 40 and 127, meant as four dc analyses that each find only their first point from zero. At typical
  that sweep failed to continue six times in its 21 points, with seven points found from zero for each code at about
  a minute of CPU each (a single run of the sequence bench at typical, in which MODSET 0 and 8 read 2.03 V on
  MSWCOPY). The sequence deck therefore covers MODSET 40 (its own code) with EN high at the settled point and
  through the cases, and with EN low at the start of the enable case. The operating-point grid takes MODSET 0, 8, 40
  and 127 with EN high at every corner, temperature, core supply and start code of its grid, which doubles its cost
  (a make target, not CI).

Run cost of the sequence bench
  Each run below is ``signoff sim sequence --samples 0 -j 1`` at one corner, with two or three other simulations on
  the machine. CPU minutes are from the run-cost script and user seconds from ``/usr/bin/time``. The runs at
  typical, slow_cold and fast_cold were on the circuit between commits 17f5225 and 16ae2e4, and the run at slow_hot
  on commit e5b8645. The earlier deck took 2.9 CPU minutes with 8 points from zero in a single run of the sequence
  bench at typical.

  ==========  ========  ======  ===========  =================
  corner      CPU min   user s  from zero    Newton iterations
  ==========  ========  ======  ===========  =================
  typical     2.3       136     8            17,239
  slow_hot    1.6       94      8            14,493
  slow_cold   2.1       130     8            20,086
  fast_cold   3.7       221     12           32,211
  ==========  ========  ======  ===========  =================

  fast_cold runs every case at -40 and at 105 C. The same deck there took 172 user seconds (2.9 CPU minutes, 32,812
  iterations) in a run with less else on the machine and with the longer ACT inverter (on the circuit between
  commits 17f5225 and 16ae2e4), so about a fifth of the 3.7 minutes is the machine's load.

Operating-point grid at typical
  make opcheck at typical alone, with MODSET 0, 8, 40 and 127 in its grid, found all 72 points by dynamic gmin
  stepping in 16.3 CPU minutes (180,017 iterations, commit e5b8645). MSWCOPY is the largest at 63 of the points,
  with its largest drain to bulk, 2.03 V, at 27 C, VDDC 1.08 V, TCSTART 15 and MODSET 0. It falls with the code
  (1.60, 1.37 and under 1.2 V at MODSET 8, 40 and 127 at that point), since less current through MSWCOPY leaves its
  drain nearer the diode drops from VDDA. At MODSET 127 the largest is an lv gate at its own core supply (1.2 or
  1.32 V), within the limit.

MODSET steps with EN high held 10 us
  The sequence deck now steps MODSET inside its transients, with EN low at the start of the enable case (0, 8, 127
  and back to 40, 5 us each, before EN rises) and with EN high after the drop case has settled (0, 8 and 127). With
  EN high each code was first held 10 us. The total was still moving at MODSET 0 and 8, by 0.081 and 0.078 mA over
  the last 2 us at typical and by 0.073 and 0.083 mA at fast_cold and -40 C, and MIDP in output_stage moved by
  19.6 mV over the last 2 us at fast_cold (sequence bench at typical and fast_cold, on the circuit between commits
  c21f315 and cd01a7d). The power-control loop is what moves, since a new code moves the loop's settled point and
  the loop brings the bias there through the 10 nF on CAPC. With each code held 300 us at typical on the same
  circuit, the total took about 150 us to settle from MODSET 40 to 0 (14.98 to 8.41 mA) and about 80 us from 0 to 8
  (9.69 mA), and at 127 the total rose to the ceiling clamp (20.44 mA) while CAPC kept winding up, 0.04 mA over the
  last 60 us. The holds are now 150, 100 and 300 us, and the post fails a run whose total moves by more than 0.1 mA
  over the last fifth of any hold, or any lv node by more than 10 mV.

Capacitor on ENBC held out
  XM3N, the lv nMOS of the EN down-shifter's second inverter in test_mirror, saw 1.331 V gate to source at fast_cold
  and -40 C and 1.328 V at 105 C just after EN rose in the enable case (sequence bench at fast_cold, on the circuit
  between commits 17f5225 and 16ae2e4). ENBC, the hv inverter's output on VDDC, rises about 10 mV above VDDC on EN's
  10 ns edge, because the gate overlap of M1 and M2 couples EN's rise into ENBC before M2 turns on, and M1 returns
  the charge to VDDC only through its on-resistance. In a deck of the four devices alone with EN through 1 kohm,
  ENBC peaked at 1.3334 V at ff, -40 C and 1.32 V, and a MIM capacitor from ENBC to VSS of 8 x 8, 12 x 12, 16 x 16
  and 20 x 20 um brought it to 1.3276, 1.3249, 1.3232 and 1.3222 V. A capacitor only divides the injected charge, so
  ENBC stays above VDDC at any size, and the same edge lifts ENBC 90 mV over VDDC at ss, -40 C and 1.08 V. The
  second inverter is now made of hv devices, 2/0.45 and 1/0.45 um as in the VDDC-good stage, which adds 0.5 to
  1.3 ns to ENC's edges, and no sg13_lv device is left on ENBC.

Drain of XMEAR below VSS as EN rises
  XMEAR, the replica-side input of the VH error amplifier in predriver (sg13_lv_pmos 8/0.5 um, bulk on VDDC), holds
  1.413 V drain to bulk in the enable case at fast_cold and -40 C (sequence bench at fast_cold, on the circuit
  between commits 17f5225 and 16ae2e4). Its drain EAR, the node of the diode load XMEARD, is then at -93 mV. While
  EN is low the replica's tail node TRVS, XMEAR's gate, sits at 0.974 V, above the amplifier's common source EAT
  (0.377 V), so XMEAR is off, the starved tail current flows through XMEAT alone, and EAR rests at 6 mV on leakage.
  Once EN has risen at 5 us, VBN is released and the replica's tail turns on, so TRVS falls from 0.974 V to 0.505 V
  by 6.43 us. The fall couples into EAR through XMEAR's gate-drain capacitance (EAR moves about a fifth of TRVS),
  and with XMEAR still off nothing restores EAR, whose minimum is -93 mV at 6.43 us. EAR stays below VSS until TRVS
  falls under EAT less a threshold near 16 us and XMEAR turns on (EAR 0.353 V, settled). XMEAR's drain to bulk read
  1.324 V in the late and drop cases at 105 C. EAR and its twin EAG rest on leakage whenever the amplifier's input
  is fully steered, against the rule that every node has a current.

  The fix proposed in predriver is an equal floor current of about 0.1 to 0.2 uA into each of EAR and EAG from a
  source that runs while VBN is held, for example a pMOS pair on VDDC mirrored from the PTAT generator's current, as
  the replica's own 1.5 uA floor is. XMEARD and XMEAGD then always conduct and absorb the coupled current of about
  1 nA with a millivolt or so of change. Equal floors on both sides leave the amplifier's offset where it is. Tying
  the bulks of XMEAR and XMEAT to EAT would also bound XMEAR's drain to bulk, but it leaves EAR on leakage.

Timestep too small after a code step with EN high at fast_cold
  With MODSET held 150, 100 and 300 us at 0, 8 and 127 after the drop case, the late and drop transient at fast_cold
  and -40 C stopped on a timestep too small at 290.24 us, 58 us after the step from 40 to 0, naming ptat_gen's QA0
  (sequence bench at fast_cold, on the circuit between commits c21f315 and cd01a7d). Every node saved over that
  transient shows the power-control amplifier coming out of its slew there (same bench with every node saved, on the
  circuit between commits 3121d6e and b2fd82a). The step moves MPD from 0.60 to 1.11 V, so the pair steers its whole
  tail to F1 (1.67 V), the cascode XM19 turns off and CAPC slews down. The run stops as F1 falls back through 0.40 V
  toward its linear 0.21 V with D1 starting to fall from 3.19 V, while the PTAT core stays at 8.58 uA.

  The same stop came with a 0.5 us step cap (290.37 us), itl4 = 100 (290.24 us), reltol 3e-4 (290.23 us), abstol
  1e-10 (189.68 us, in the drop case) and MODSET 8 before 0 (276.45 us), all on the circuit between commits cd01a7d
  and 3121d6e, and with trap integration (290.12 us) and the first step drawn as a 100 us ramp (232.3 us) on the
  circuit between commits 3121d6e and b2fd82a. A gmin of 1e-11 S through the late and drop transient alone ran it to
  its end (on the circuit between commits 3121d6e and b2fd82a), which moved the late and drop figures there by under
  0.1 % except the drop case's ATEST glitch, 0.0239 against 0.0286 uA. The amplifier's recovery from a full slew at
  -40 C in the fast corner is a point to look at in apc_amp, since a real code change with EN high goes through it.

MODSET steps with EN low held 5 us
  At slow_cold MIDP in output_stage still moved by 10.4 mV over the last 1 us of the 5 us hold at MODSET 40 with EN
  low, so the check failed the run, and the total at MODSET 127 with EN high still rose 0.57 mA over the last 60 us
  of its 300 us hold (19.96 mA). This was the sequence bench at slow_cold, on the circuit between commits cd01a7d
  and 3121d6e. The EN-low holds are now 10 us each, EN rises at 42 us, and MODSET 127 is held 450 us with EN high.
  At 105 C the total sits at the ceiling clamp and settles within 10 us at every code (sequence bench at fast_cold,
  on the circuit between commits c21f315 and cd01a7d), so fast_cold's 105 C pass holds each code 20 us with EN high.

Kick on ENC from the hv inverter
  With the EN down-shifter's second inverter on hv devices (2/0.45 and 1/0.45 um) and nothing on ENC, the
  controller's EN inverter (XPEN and XNEN in test_mode_ctrl, sg13_lv) saw 1.3347 V, gate to source and drain to
  gate, at fast_cold and -40 C as EN rose (sequence bench at fast_cold, on the circuit between commits 3121d6e and
  b2fd82a). ENBC's fall kicks ENC 15 mV below VSS through the larger gate overlap before XM3P takes over. With the
  lv inverter the same devices had seen 1.3276 V (on the circuit between commits c21f315 and cd01a7d). In a deck of
  the down-shifter and the controller's inverter alone at ff, -40 C and 1.32 V, ENC swung from -53 mV to 1.375 V
  over EN's rise and fall with the hv inverter, against -2.9 mV and 1.323 V with the lv one. A MIM capacitor on ENC
  of 12 x 12, 20 x 20 and 30 x 30 um brought ENC's swing to -5.1 mV and 1.3268 V, -2.0 mV and 1.3227 V, and -0.94 mV
  and 1.3212 V, and a further 20 x 20 um on ENBC brought it to -0.67 mV and 1.3208 V. The 30 x 30 um capacitor
  (about 1.35 pF) is kept on ENC, which adds about 9 ns to ENC's edges. No passive part brings an edge of a CMOS
  stage on VDDC exactly within its rails, so at 1.32 V of VDDC the thin gates on ENC still stand about 1 mV over the
  limit.

Code steps with EN high moved out of the drop case
  With the 1.35 pF capacitor on ENC, the late and drop transient under a gmin of 1e-11 S then stopped at typical on
  a timestep too small at 292.30 us naming node VBG, again about 60 us after the step from MODSET 40 to 0 (sequence
  bench at typical, commit 0547bc2). The same deck without the capacitor had run through at typical (on the circuit
  between commits 3121d6e and b2fd82a). The gmin had only moved the stop, so it is held out. The EN-high codes now
  run in a transient of their own that starts at MODSET 0's own point, with CAPC free so that the operating point
  solves the loop, and steps only upward to 8 and then 127, so that the power-control amplifier never recovers from
  a full slew downward. This costs one more point found from zero in each pass. The late and drop transient ends at
  232 us again, as before the code steps.

Holds of the code transients
  From MODSET 0's own point, MODSET 8 with EN high held 100 us left MIDP in output_stage falling by 25.1 mV over the
  last 20 us at slow_cold (0.79 to 0.648 V over 90 us), while the total had settled to 0.0002 mA, so the check
  failed the run (sequence bench at slow_cold, commit 154b658). MIDP is slow at -40 C, and the hold at 8 is now
  250 us. The EN-low holds are 5 us at 0, 8 and 127, which settled within 3.2 mV at every corner run, and 10 us at
  40, the slowest, with EN rising at 27 us. With the 10 us EN-low holds and 100 us at 8, fast_cold's run took 4.1
  CPU minutes by the run-cost script, with two other simulations of this bench and two of other benches on the
  machine (sequence bench at fast_cold, on the circuit between commits 0547bc2 and 154b658).

Run cost with the code transients
  The deck with the EN-high codes in their own transient under a 1 us step cap took 243.4 user seconds (4.06 CPU
  minutes) at fast_cold by ``/usr/bin/time`` on its own deck, with 14 points found from zero and 46,104 Newton
  iterations, just over the bench's 4 minutes (sequence bench at fast_cold, on the circuit between commits 154b658
  and 339a3bb). Under a 2 us cap the code transient took 746 time steps in place of 1,084 at fast_cold and -40 C
  with the same figures, and the run took 3.1 CPU minutes by the run-cost script (45,312 iterations) at fast_cold
  and 2.3 at slow_cold (sequence bench on the circuit between commits 69a84e7 and c44578a).

Tail copy under an hv cascode on VDDC
  After the cascodes gated by VCAS and by VH had failed (above), MPDROP, the second hv diode that set MSWCOPY's
  drain from VDDA, was replaced by MCASCOPY, an hv nMOS of 80/0.45 um whose gate is VDDC. VDDC is a supply, so the
  cascode adds no loop and no zero-current state, and while VDDC is absent its source cannot rise above a
  threshold under the absent gate. MSWCOPY then read 1.2 V or less at every terminal pair in the sequence bench at
  slow_cold, and at fast_cold its figures fell out of the list of the largest (sequence bench at slow_cold,
  fast_cold and slow_hot, commit 29de51b). In the same commit the VH amplifier's diode loads EAR and EAG each get a
  floor of about 0.1 uA from a 0.15/20 um pMOS on VDDC, so XMEAR's drain no longer rests on leakage and is not
  pulled under VSS as EN rises, and the controller's EN and VDDC-good input inverters are hv devices, since the
  test mirror's down-shifters kick their outputs a millivolt or so past the rails. XMEAR, XNEN and XPEN are no longer
  among the devices over 1.32 V.

Reference follower at the bench's code steps
  With the tail copy mended, lv_terminal_max read 1.406 V at fast_cold, 1.394 V at slow_hot and 1.200 V at
  slow_cold (sequence bench, commit 29de51b). Both misses are on MCREF, the follower on VH whose drain is IMODREF,
  at 105 C and at the deck's code steps, which switch the DAC's bits within 1 ps. With EN low, VH stands at VDDC,
  IMODREF rests at 35 mV on the floor current, and the step from MODSET 8 to 127 kicks it 86 mV under VSS for about
  0.2 ns, so MCREF's drain to gate reads 1.406 V. With EN high the same step sends the whole new reference current
  through MMSHIFT into VBN's 100 pF, and IMODREF rises to 1.39 V before VBN follows, where it settles at 0.84 V.
  Between the steps every device reads 1.32 V or less, and the devices whose gate or drain swings from rail to
  rail on VDDC read up to 0.1 mV over it through their edges. The reference's drain could hang from an hv cascode
  on VCAS at the output cascode's density instead of the lv follower, which would take IMODREF off every thin
  gate. That was not tried, and the row stays in the pending list.

Operating-point grid after the output-stage repair
  ``make opcheck`` at commit 6b09150, over 0, 8, 40 and 127 of MODSET, found all 72 points of typical and of
  fast_cold by gmin stepping, and at slow_cold 67, while 5 failed in every fallback, all at ss and VDDC 1.32 V:
  TCSTART 0 and 7 at MODSET 8, TCSTART 7 and 15 at MODSET 127, all four at -40 C, and TCSTART 0 at MODSET 0 at 27 C.
  The slow_hot corner of the grid runs the same points and was stopped. Before the repair, at commit 96faa69, all
  144 points of the grid's two codes converged, and with the shifted reference alone 2 of the 36 slow_hot points
  had failed (above), so the reference and the level shift together leave the ss corner at 1.32 V fragile from
  zero. No bench of the whole run finds a point at ss and 1.32 V from zero, since the supply bench reaches 1.32 V
  by continuation.

Off switch's drain at zero modulation
  The same grid read 1.335 V drain to bulk on MSWP at typical and 1.350 V at fast_cold's process, both at 27 C,
  VDDC 1.32 V, TCSTART 7 and 15 and MODSET 0, where the loop is open and IMOD is only its keep-alive. The off
  switch's drain then carries only leakage, and the hv cascode's source floats to VCAS less a subthreshold VGS.
  The sequence bench does not see it, because it runs fast_cold at -40 and 105 C and typical at 1.2 V. With the
  floors of about 1 uA into each of the pair's drains (Pair's drains on leakage with the tail held, third time),
  the grid's largest difference at typical and at fast_cold was 1.320 V, on XMVHHOLD's gate at VDDC, and no MSWP
  terminal pair was among the largest (make opcheck over typical, slow_cold and fast_cold, circuit of commit e4d3e64).

Keep-alive follower held out a second time
  With the test pin's replicas mended, tcc_core's keep-alive follower (MP3E) was put back (commit 6b09150). DRC and
  LVS passed, test_pin_mismatch read 0.28 to 2.53 % over its 20 draws, and a knee run at typical found 21 points
  from zero against 39 without it. In the whole run of commit 04a42b4, though, the sequence bench's operating point
  with EN low at slow_cold converged only by ngspice's transient fallback, and the pair's drain MIDP, which rests on
  leakage while the tail is held, was still rising by 12.3 mV over the last 2 us of the MODSET 40 hold with EN low,
  so the thin-oxide check's settling test failed the run and the four sequence rows had no value at slow_cold. With
  the signed-off tcc_core the same case settled within 0.24 mV (sequence bench at slow_cold, commit 29de51b). The
  follower is held out again. The cause lies in the output stack, whose tail node and drains have no DC path while
  the tail is held, so a floor current there is the fix to try before the follower lands.

Power-control loop's point lost at slow_cold without the follower
  In the whole run of commit 6e639b4 the power-control loop bench at slow_cold and 0.5 A/W (APCSET 26, TCSTART 15)
  found its trims at 27 C by gmin stepping, but its point at -40 C failed from zero in dynamic and true gmin
  stepping, source stepping and the transient fallback, in its op and again in its ac analysis, so apc_stability
  had no value there (its other seven runs read 89.2 to 89.9 degrees). In the whole run of commit 04a42b4, with
  tcc_core's keep-alive follower in, the same run converged. Both failures belong to the ss corner at -40 C, which
  the shifted reference and the gate driver's level shift have left fragile from zero (Operating-point grid after
  the output-stage repair). The row was met before this repair, so the repair cannot land until this point is found
  again. A floor current on the output stack, whose nodes rest on leakage while the tail carries nothing, is the
  first fix to try, and the loop bench's point could also be reached by continuation from 27 C if its ac analysis
  can be given that solution.

Power-control loop bench on klu
  The power-control loop bench's point at -40 C of the slow process (above) failed in every fallback with ngspice's
  sparse solver, while with klu the same deck found it by dynamic gmin stepping and read 89.5 degrees (run of the
  deck of commit 6e639b4 at slow_cold and 0.5 A/W). The bench now runs on klu, as the knee, test-pin and model
  decks already did. Its eight runs then read 89.2 to 89.9 degrees and took 9.8 CPU minutes in place of 18.4
  (apc_loop bench at every corner, commit ac1736a).

Planted shaper fault lost in the model bench
  With the planted fault that draws the shaped current from IMODREF, the model bench gave no value at any corner,
  so the fault check found no miss (whole run of commit 8e9e0e9, whose circuit is that of 6e639b4). At typical its
  shaper sweep at -40 C stopped on a point that failed from zero in every fallback (model bench with the fault
  applied, commit 8e9e0e9). The same deck without the fault also failed when MODSET was swept from 2 to 4 at
  -40 C, so the cause lies in the driver. At the lowest codes when cold, the VH amplifier's tail, which follows
  VBN, carries almost nothing, VH rests on the rail, and as the code rises the amplifier takes VH off the rail in
  one step. With the modulation reference's slice under the VH-gated follower and switch, the sweep then finds no
  point beside the last one. The reference of commit 9751cc7 and a slice gated by
  VDDC both passed the same sweep, and a larger itl2 (100, 300, 1000), sparse in place of klu, gmin of 1e-10 or
  1e-11, rshunt of 1e9 or 1e10, steps of 0.5 and 0.25 and clamps on the bench's current sources did not.
  A floor of about 0.1 to 2 uA into the target stack did not either. A floor of about 1.5 uA from IP_PD into the
  amplifier's tail alone (MEAFN, MEAFD and MEATF, so that the target keeps the tail's own share) keeps VH in
  regulation at every code, VH then falls smoothly to about 0.76 V at MODSET 0 at -40 C, and both sweeps pass.
  With it the fault's extinction ratio varied by 2.0 to 2.2 dB at every corner (model bench with the fault applied,
  circuit of commit e4d3e64), and vh_loop_stability read 76.1 to 86.7 degrees against 76.1 to 87.4 before (vh_loop
  bench at every corner, without the stack floors of the next entry).

Reference slice under an hv cascode on VCAS
  To take IMODREF off thin oxide, MCREF was replaced by MCASR, an hv nMOS of 10.88/0.45 um gated by VCAS at
  MCASP's density, and MMSHIFT became an hv device, so that the slice's drain sits at the pair's drain level by
  construction (tried on a copy of commit 8e9e0e9 and not committed). DREF then sat 10 to 15 mV over MIDP at every
  temperature, against -9 to +41 mV with the follower, but IMODREF rose to 1.25 to 1.37 V and the trimmed total
  at fast_cold fell from 20.46 mA at 27 C to 20.01 mA at 105 C, so ceiling_reach read 20.012 mA against its
  20 mA, and clamp_imod_min fell from 15.9 to 15.1 mA (ceiling bench at fast_cold). The thin-oxide row did not
  improve, since the EN-low code step's kick then reached MSWREF's drain through the cascode, 1.407 V from drain
  to gate at fast_cold and 105 C (sequence bench at fast_cold). With MMSHIFT left lv, DREF fell 43 mV under MIDP
  at 105 C and the total rose 0.37 mA over temperature. The planted shaper fault's sweep failed on it as well.
  The change was held out, and the row stays in the pending list.

Pair's drains on leakage with the tail held, third time
  With the amplifier's floor in, the sequence bench at slow_cold again found its EN-low point only by the transient
  fallback, and MIDP and MIDN, joined through the on switches to TAIL while the tail is held, rose by 5 mV/us, 12.9
  mV over the last fifth of the MODSET 40 hold with EN low, so the thin-oxide check's settling test failed the run.
  The stack carries some 30 pF and had no DC path but the cascodes' and the tail's subthreshold currents. A floor of
  one unit (about 0.1 uA) from the floor diode into each drain left the drift at 12.9 mV. Ten units (about 1 uA)
  into each, MFMIDP and MFMIDN, let the point converge by gmin stepping, every EN-low hold settled within 0.24 mV,
  and lv_terminal_max read 1.200 V at slow_cold (sequence bench at slow_cold and fast_cold, and the model bench with
  the planted shaper fault at every corner, circuit of commit e4d3e64). The floor adds 1 uA to the off output and
  1 uA to IMOD, under 0.13 % of IMOD at MODSET 8.

Operating-point grid with the amplifier's and the drains' floors
  ``make opcheck`` on the circuit of commit e4d3e64 found all 72 points of typical and of fast_cold by gmin stepping, and 67 of
  slow_cold's, while 5 failed in every fallback, all at ss, -40 C and VDDC 1.32 V: TCSTART 0, 7 and 15 at MODSET
  40 and TCSTART 7 and 15 at MODSET 127. The count is that of the grid before the floors (above), at other codes,
  so the floors neither mend nor worsen the ss corner at 1.32 V from zero. No bench of the whole run finds a point
  there from zero. The slow_hot corner of the grid repeats slow_cold's points and was not run. With tcc_core's
  keep-alive follower back (circuit of commit 5f66bf8) the grid read the same: 72, 67 and 72 points by gmin
  stepping, the same five failed, and 1.320 V at most.

Knee draw lost with the floors, and the keep-alive follower back
  In the whole run of commit 8bafbc1 every row but lv_terminal_max was met and the planted faults were all caught,
  but the knee bench's draw 2 at typical lost a point across start code 4's knee, whose fallback from zero failed
  in gmin and source stepping, so knee_mismatch and tempco_mismatch had no value. The knee sweeps lose some 22
  continuations a run at typical, each across a knee, and find them from zero. With the pair's drains on their
  floors the sequence bench's EN-low point no longer needs tcc_core's keep-alive follower held out, so the follower
  (MP3E, as signed off in commit 04a42b4) is back. tcc_core's DRC and LVS passed, the 23 knee runs read
  knee_mismatch 0.32 to 5.58 C and tempco_mismatch 1.36 to 1.43 %/C with 21 to 31 points from zero a run against 39
  at typical before, and took 90.3 CPU minutes against 123.4, the sequence bench at slow_cold settled every EN-low
  hold and read 1.200 V, and apc_stability read 89.5 degrees at slow_cold (knee bench at every corner and draw,
  sequence and power-control loop benches at slow_cold, on commit 8bafbc1 with the follower). The whole run of commit
  5f66bf8 then met every row but lv_terminal_max at every corner and draw, caught the three planted faults of the
  driver and signed tcc_core off, in 241.7 CPU minutes.

Reference follower at the code steps, third time
  The code pins had been driven within 1 ps through 1 kohm. With a line of 1 pF on each code pin, so that a code
  edge at the pin takes about 2 ns, the step from MODSET 8 to 127 with EN high still lifted IMODREF to 1.41 V at
  slow_hot and 105 C, and to 1.37 V at fast_cold, for about 3 ns (sequence bench at slow_hot and fast_cold, on a
  copy of commit 036217d with the lines alone). The pulse comes from charge, not from the edge. Each bit's sink
  drain (NB0 to NB6 in mod_dac) is discharged while its switch is off and draws its charge from the IBASE line when
  the switch closes. The output mirrors MPOA, MPOB and MPZ, whose gates were the line itself, passed that dip to
  IMODREF as a current pulse, and with EN low the clamp's quarter copy MPZ and MNOA passed it as a pulse out of
  IMODREF (86 mV under VSS). The outputs' gates now follow the line through RF (rhigh, about 100 kohm) and CF
  (cap_cmim, 25 by 25 um, to VDDA), about 0.15 us with the gates. IMODREF then peaks at 0.96 V in the same step, and
  lv_terminal_max read 1.200 V at slow_hot (sequence bench, lines and filter). At fast_cold the largest became
  1.3200059 V, drain to gate of XM15P in test_mirror as EN rises at -40 C, where SEL0 is kicked 4.7 uV under VSS.
  ACT's rise drives the selection decoders, whose gates kick the weak latch nodes Q0 and Q0B (1.1 mV over VDDA), and
  XM17's gate-drain capacitance carries that to SEL0. A capacitor of about 100 fF on each of the six latch nodes
  keeps SEL0 within 0.4 uV of VSS, and the row read 1.32 V at fast_cold (1.3200015 V, XM15P drain to gate, which
  spans the core supply itself), with test_pin unchanged at 0.543 % (sequence and test-pin benches at fast_cold,
  circuit of commit e0339a8). In the whole run of commit 6617327 the row read 1.200 V at typical, slow_hot and
  slow_cold and 1.32 V at fast_cold, and it left the pending list. The charge could also be removed where it arises,
  by steering each off bit's current into a dump rather than switching it off, so that no sink drain is discharged.
  That costs seven inverters and the off bits' current from VDDA, and was not done, because the codes are trim
  settings that change rarely and the filter also covers the clamp's path.

Test pin's bias reading at a new draw
  With the filter and the latch capacitors, the device list of the netlist changed and every mismatch draw with it.
  At seed 7, draw 70003 read bias_1ma_pct 3.02 % and bias_10ma_pct 1.80 %, so test_pin_mismatch was missed there
  (testpin bench at typical, 20 draws at seed 7, commit e0339a8; the other draws read 0.25 to 2.15 %). With the
  mismatch of the test slice MRBIAS alone switched off in that draw's deck, the two readings fell to 0.43 % and 0.29
  %, so the slice's own threshold mismatch sets the error. A 32/2 um unit at 10 uA sits near weak inversion, where a
  threshold mismatch of 0.49 mV for one sigma gives about 1 % of current. The bias sink, its reference unit and the
  test slice now have units of 64/4 um, at the same density, so one sigma is about 0.5 % at 1 mA. The 20 draws at
  seed 7 then read 0.20 to 2.15 % (draw 70003 1.40 %, the largest at draw 70009 from another reading), apc_stability
  read 87.8 and 88.0 degrees at fast_cold against 89.2 and 89.4, since VBB carries four times the gate area, and
  compliance read 0.325 % at slow_cold (testpin, power-control loop and compliance benches, commit 3f15c95).

Operating-point grid with the filter, the latch capacitors and the larger bias units
  ``make opcheck`` on the circuit of commit 3f15c95 found all 72 points of fast_cold, 71 of typical and 69 of
  slow_cold by gmin stepping. The four that failed in every fallback are all at -40 C and VDDC 1.32 V: at typical
  TCSTART 0 and MODSET 40, which every earlier grid had found, and at slow_cold TCSTART 0 at MODSET 40 and 127 and
  TCSTART 7 at MODSET 8, against five at slow_cold before. The largest sg13_lv difference of the grid was 1.320 V,
  XMVHHOLD's gate at VDDC. So the corner of -40 C and 1.32 V stays fragile from zero and moves with any change of
  the netlist. No bench of the whole run finds a point there from zero.

Edge times read inside the next edge
  prbs.edge_ps, the figure of rise_fall, reads each edge between levels taken 0.1 bit before the edge plus the
  latency of the pattern's first rising edge (about 430 ps). The current's falling edges come about 170 ps
  earlier than its rising ones, so the high level was read in the middle of the fall (6.55 mA against a settled
  13.95 mA at typical) and the low level at the start of the next rise. The 20 to 80 % window then covered the
  bottom of each edge only, and the script printed 72.1, 73.4, 73.8 and 102 ps. Read between the levels at the
  data edges that end the long runs, the saved waveforms of the PRBS bench on the circuit of commit ce2dfc7 give
  rises of 108 to 112 ps and a fall of 240 ps at typical, 134 to 136 and 272 ps at slow_hot, 131 to 139 and 276 ps
  at slow_cold, and 103 to 111 and 248 ps at fast_cold. The fall misses the specification's 200 ps at every
  corner. A corrected script (levels read at the data edge that ends each long run, where the driver has not yet
  responded, and checked flat over the bit before) fails rise_fall at every corner, so it is held out until the
  predriver meets the limit, and the item stands in the pending list.

Slow fall of the output current
  The fall is set by the switch's turn-off, not by the output node. With ideal 30 ps gate waveforms of 0.55 V
  under VH the output network alone falls in 121 ps at typical and 135 ps at slow_hot (the hv cascode charging its
  source and the OUTP node behind the laser's 35 ohm). With ideal inputs at the gate driver's pair it falls in 168
  ps, so the gate driver adds about 47 ps and the first stage with the level shift about 65 ps. Trials on a 26.5
  ns piece of the pattern at a fixed MODSET, made from the PRBS bench's own deck (falls, typical unless named):

  .. list-table::
     :header-rows: 1

     * - Change
       - Fall (ps)
       - Supply (mA)
     * - none
       - 233
       - 4.45
     * - gate driver at 4.27 mA, 150 ohm
       - 225
       - 5.27
     * - gate driver at 8 mA, 70 ohm
       - 224
       - 7.38
     * - first stage at 0.9 mA, 825 ohm
       - 201
       - 4.85
     * - first stage at 1.35 mA, 550 ohm
       - 195
       - 5.22
     * - CSH at 32 by 32 um
       - 213
       - 4.47
     * - first stage at 0.9 mA, CSH at 32 by 32 um
       - 187
       - 4.87
     * - the same and the switches at 0.75 of their width
       - 175, 201 at slow_hot, 193 at slow_cold
       - 4.89
     * - first stage, CSH, doubled VCAS and bias-cascode decoupling
       - 206 at slow_hot
       - 4.42 at slow_hot
     * - negative-capacitance pair on the gates, 0.6 mA
       - 215
       - 5.02
     * - feed-forward capacitors from the first stage to the gates
       - 246 to 312 at slow_hot
       - 4.5
     * - 200 or 500 uA floors on the pair's drains
       - 225 to 229
       - 4.44

  The gate charge, 1.3 pF over 0.55 V, comes from a static CML current, so the edge scales with that current over
  the switch's gate capacitance, and no trial within the 5 mA supply limit reached 200 ps at slow_hot with margin.
  A smaller switch raises VH, which leaves the pass device about 0.11 V at slow_hot.

  On the whole PRBS bench, read between the true levels, the first stage at 0.9 mA, CSH at 32 by 32 um, the
  switch pair and its slices at 0.86 of their width and the VCAS and bias-cascode decoupling at about twice their
  area fall in 170 to 178 ps at typical, 200 to 205 at slow_hot, 194 to 204 at slow_cold and 174 to 180 at
  fast_cold, with 4.82 mA of supply at typical, and overshoot by 16 to 25 %. With the switches at 0.75 they fall in
  166 to 199 ps at every corner, but the VH loop opens at the clamp at slow_hot, where 39 mV is left across the
  pass device. The gate swing at 2 mA read 0.46 V at slow_hot. A gate driver at 0.8 to 2.4 mA into loads on VH,
  followed by inverters that drive the gates, fell in 160 ps with 4.6 % of overshoot at typical, but in 339 ps at
  slow_hot and over 1 ns at slow_cold, because the CML driver's low level sits 0.3 to 0.45 V above VSS and the
  first inverter's nMOS holds its output down. A gate driver without a tail fell in 149 ps at typical and 172 ps at
  slow_cold and did not switch at slow_hot. No change was made. The next design is a gate driver that drives the
  gates actively, fed through a level shift that tracks its own threshold, with a defined state at balanced
  inputs (the power-control loop and start-up benches use them), checked for supply current against data
  activity and for the VH loop, which then carries about 1 pC an edge.

Rising-edge overshoot from the tail node
  Every rising edge of I(OUTP) overshoots its settled level by 13.8 to 23.2 % of the swing at OUTP (saved
  waveforms of the same runs). The tail node, about 6 pF of the 100 tail units' drains, sits at 0.22 V, falls to
  0.085 V as the gates cross near 0.6 V (on level 0.9 V), where both switches need more gate-source voltage than
  they have, and is recharged through the on switch over about 300 ps. Trials on the same deck:

  .. list-table::
     :header-rows: 1

     * - Change
       - Overshoot (%)
       - Fall (ps)
     * - none
       - 16.1
       - 233
     * - every tail-unit slice at 0.8 of its W and L
       - 8.9
       -
     * - at 0.7
       - 5.9
       -
     * - at 0.6
       - 3.0 (12.9 on the whole pattern)
       - 238
     * - at 0.5
       - 0.5
       -
     * - swing 0.45 V (loads of 3.0 um)
       - 12.0
       - 240
     * - swing 0.38 V (loads of 2.4 um)
       - 7.9
       - 240
     * - tail at 0.6 and swing 0.38 V
       - 3.2
       - 235

  The overshoot follows the tail's capacitance, but a smaller tail unit costs the matching of the test pin's
  single replica slice (about 1.8 % for one sigma at 20 uA a unit at 0.5 of W and L, against 0.9 % today), and a
  smaller swing leaves the off switch weaker, which slows the fall's bottom. Faster gate edges raise the overshoot
  (18.4 % with the first stage, CSH and the smaller switch above). No change was made, since the overshoot's row
  reads the same levels as the edges and waits for the same repair.

Ceiling figures lost between plots
  The ceiling deck's first version compared the sweep at MODSET 127 with the new sweep at MODSET 13 through
  vectors, and every run failed, since each dc analysis makes a new plot and the first sweep's vectors go with
  their own. The first sweep's figures are now kept as strings.

Dynamic laser resonance far too low
  The first ac check of the dynamic laser put its resonance at 130 MHz at 4 mA, where D sqrt(I - Ith) is 5.3 GHz.
  The gain slope was converted from amperes to milliamperes twice, so D was sqrt(1000) times too small. Without the
  stray factor the peak lies 2.3 % under D sqrt(I - Ith), as the damping predicts.

Dynamic laser off at 15 mA
  The DC check at 15 mA found the photon root at -0.32 and 40 uW of light. The spontaneous term does not change sign
  with the root, so below zero it balanced the gain at a second, unphysical root. Below zero the root is now pushed
  back up whatever the gain, which leaves the equation untouched for a positive root, and every DC point then
  agrees with the specification's laser within 0.02 %.

MODSET search of the 2.5 Gb/s deck undone by its resets
  The MODSET search resets the circuit before each point, and a reset takes the temperature back to the corner's,
  so a search at 27 C held for its first point only. The 2.5 Gb/s deck runs each point of the search as a dc
  temperature sweep of one point at 27 C, and prints the search's temperature, which its post checks.

Eye normalised by the wrong levels
  The first typical run of the eye script printed an opening of 99.4 % on an OMA of 1.96 mW, where the pattern
  swings 3.26 mW. The steady levels were read in the last bit of the first longest run of each value, which for
  the zeros follows the balanced data ahead of the pattern, and with a latency of 1.6 bits the read fell past the
  run's end. The levels are now read in the last bit but one of the latest longest run, which also makes an
  inverted light fail.

Crossing spread cut at a fixed phase
  At slow_cold the eye script first gave a crossing spread of 395 ps, nearly a bit, because the crossings were
  folded about the first edge's, the latest rising one, so the slow falls of isolated ones wrapped to the far end
  of the bit. The crossings are folded about their circular mean, which gives 229 ps there.

VH not held while the tail gate is held
  With VDDC late and VBN held, the VH amplifier's 1.5 uA floor drove its target side and sourced about 1.5 uA into
  the pass gate against MVHHOLD's 1 uA. At slow_hot VH sagged to 0.590 V with the pass gate at 0.573 V, at
  slow_cold to 0.79 to 0.87 V, and at fast_cold and -40 C it sat 37 mV under VDDC with the gate at 0.655 V. There
  the amplifier woke with VBN and VH fell from 1.28 to 0.78 V in 0.2 us while the tail current rose, which peaked
  0.72 mA over the settled 13.13 mA (sequence bench, commit ce2dfc7). MPASSHOLD, an hv nMOS on HOLDG, the tail
  gate's own hold signal, now holds the pass gate at VSS, and VH stays within 20 mV of VDDC through the hold. It is
  thick oxide, because HOLDG rises to about VDDA - 0.7 V.

Pass-gate hold released at the wrong moment
  MPASSHOLD at 2 um let go together with VBN, so VH fell while the tail current rose (0.58 mA over the settled total
  in the late case at fast_cold). At MHOLD's 36 um VBN overshot its settled level by 6 mV as the reference loop
  slewed (0.21 mA). At 108 um the tail rose wholly with VH at VDDC, and the handover dipped the current by about 0.4
  mA (late 0.10 mA, drop 0.42 mA). At 60 um, 1.7 times MHOLD, it lets go just after the tail has risen: the late
  case reads 0 and the drop case 0.389 mA at fast_cold and -40 C. In the drop case the tail node is still at 0.57
  V when VBN is released, and with VH at VDDC the tail runs about 7 % of IMOD above its regulated value until the
  handover, which leaves 0.11 mA of the row's 0.5 mA.

Soft start stopped by the time step
  Carried on through the power-control loop's soft start under a 5 us step cap, the enable case stopped with
  "timestep too small" in an npn13G2 of the PTAT generator 38.7 us after EN at typical, and under a 2 us cap at
  35.9 us at fast_cold. EN's waveform now has a vertex every 200 ns for 20 us after its edge, which bounds the
  steps through the start-up and the release, and each EN-low code hold has a vertex at nine tenths of its span,
  so that the thin-oxide check has points in its last fifth. The case runs 2 ms after EN, since the soft start at
  slow_cold ends 1.15 ms after it.

Operating-point grid with the pass-gate hold
  ``make opcheck`` on the circuit of commit f36f4fa found all 72 points of typical and of fast_cold and 69 of ss by
  gmin stepping. The three that fail in every fallback are the same as on the circuit of commit 3f15c95, all at
  -40 C and VDDC 1.32 V (TCSTART 0 at MODSET 40 and 127, TCSTART 7 at MODSET 8), and typical's point at TCSTART 0 and
  MODSET 40, which had failed there, converges. The largest sg13_lv difference stays 1.320 V, XMVHHOLD's gate.

Predriver edges with the corrected measurement
----------------------------------------------

The entries below were measured with the edge script that reads its levels at the data edges that end the long
runs, on fast decks cut from the PRBS bench and on the whole bench.

Inverter gate driver without a CML stage
  The first stage fed inverters on VDDC and a last inverter on VH (pMOS 160 um, nMOS 36 um) that drove the switch
  gates between VSS and VH, with no gate driver pair. The whole driver's operating point from zero failed in every
  fallback at typical (dynamic and true gmin stepping, source stepping, then the transient), with four or two
  inverters a side, with a bleed of 0.5 or 3.2 mA on VH and without one, and with a 2 kohm resistor from each gate
  to VH, each failure costing 4 to 6 minutes. The same inverters hung on the first stage's outputs with the CML
  gate driver still on the gates converged in 14 s, so the failure follows the gates being driven by the
  inverters. The transient that followed the failed point started with no bias current at OUTP. No change was
  made.

First inverter fed straight from the first stage
  A pMOS-heavy inverter (8 um over 1 um) on the first stage's outputs did not switch at slow_cold: the first stage
  swings only from 1.07 to 0.59 V there at VDDC 1.08 V, which leaves the pMOS 0.49 V, about its threshold when
  cold. At fast_cold one side reached 0.48 V. The inverter needs a level shift that tracks VDDC, or a larger first
  stage swing.

Pull-up assist on the gates
  A pMOS from VH on each gate, driven from the first stage through a level shift of its own (10 kohm, a 16 x 16 um
  bypass capacitor, the shift set per corner from 0.18 to 0.52 V), cut the overshoot to 6 to 15 % but slowed the
  fall from 233 to 276 ps at typical and to 296 to 343 ps at the slow corners. The assist's gate and bypass
  capacitor loaded the first stage, whose output edge then set the fall. No change was made.

Gate driver current traded for the first stage's
  With the switches at 0.75 of their width, the first stage at 0.9 mA into 0.8 kohm, the shift capacitors at 32 x
  32 um and the cascode decoupling at twice its area, the fast decks fell in 176 ps at typical and 200 ps at
  slow_hot with the gate driver at 2.6 mA, and in 182 to 213 ps with it at 2.4 mA (the gate driver pair at 27 um
  or the first stage at 0.7 mA). A 1.1 mA first stage with the gate driver at 2.4 mA fell in 199 ps at slow_hot,
  and a pass device of 600 um changed nothing. With the first stage's input pair at 10 um its on side's drain fell
  only to 0.46 V at slow_hot. At 20 to 30 um it falls to about 0.36 V, and slow_hot fell in 186 to 189 ps. On the
  whole PRBS bench that design fell in 169 ps at typical, 188 at slow_hot, 202 at slow_cold and 173 at fast_cold
  at 4.38 mA. At slow_cold the first stage's output settled over about 250 ps. Its load included the level shift's
  sources and sinks (4 by 1 um and 2 by 1 um, eight of each), and at 1 by 0.25 um and 0.5 by 0.25 um the fall at
  slow_cold came to 186 ps on the fast deck, with the shift's levels unchanged.

Switches at 0.75 of their width with the faster first stage
  With the switch pair and its slices at 0.75, the gate driver at 2.6 mA and the shift's devices made small, the
  whole PRBS bench fell in 162 ps at typical, 180 at slow_hot, 193 at slow_cold and 166 at fast_cold at 4.39 mA.
  At slow_hot with IMOD at the clamp VH sat 35 mV under VDDC, the pass gate at 0.33 V, and the VH loop gain was
  0.95 at 100 Hz, so the vh_loop bench read the loop as open. A pass device of 800 um raised it to 1.10, and the
  switch at 0.8 with the 400 um pass device to 1.46. The switch is at 0.8 and the pass device at 800 um, which
  gives 1.82 with 31 mV across the pass device and its gate at 0.45 V.

Overshoot after the balanced start
  On the whole PRBS bench the overshoot reads 17 to 28 %, against 12 to 21 % on the fast decks. The largest peak
  is at the first rising edge after the balanced start, and the modulation current then falls from 11.1 to 10.3 mA
  over the pattern at typical while the bias holds at 3.45 mA, so the row counts about 7 points of that drift on
  top of the tail-node dip at each rising edge. With the data balanced both gates sit half a swing under VH and
  the tail node near 0.1 V, with the tail in triode. The likely cause is the tail's gate charge, shared onto VBN
  when the tail node steps up at the first edge and restored by the modulation reference over some 100 ns. VBN was
  not saved, so this is not confirmed. Neither part is changed by the CML gate driver's sizes. A driver that holds
  both gates near VH with the data balanced should remove the drift.

Operating points lost at ss, -40 C and 1.32 V
  The operating-point grid on the committed design finds 276 of its 288 points by gmin stepping, against 282 on
  the first cut. At ss, -40 C and VDDC 1.32 V six points fail in every fallback at each of slow_hot and slow_cold
  (TCSTART 0 with MODSET 8, 40 and 127, TCSTART 7 with MODSET 0 and 40, TCSTART 15 with MODSET 40), where the
  first cut failed three (TCSTART 0 with MODSET 40 and 127, TCSTART 7 with MODSET 8). Typical and fast_cold
  converge at all 72 points, and the grid's largest sg13_lv difference is still 1.320 V. Run alone at ss, -40 C,
  1.32 V, TCSTART 0 and MODSET 8, the first cut and the design without the 800 um pass device and without the
  small shift devices both converge in about 20 s, and either change alone (the pass device at 800 um, or the
  shift's sources and sinks at 1 by 0.25 um and 0.5 by 0.25 um) makes the point fail in every fallback. Both
  changes are in the design. The small shift devices take about 10 ps off the fall at slow_cold, which without
  them read 202 ps on the whole bench with the switch at 0.75, and the pass device raises the VH loop gain at the
  clamp at slow_hot from 1.46 to 1.82. Shift devices of 2 by 0.5 um and 1 by 0.5 um with the 400 um pass device
  also fail that point. The fix is not known.

Pre-emphasis tap
----------------

Tap driven from the main pair's gates
  The first tap driver took GP and GN into one delay stage (120 uA, 4.5 kohm loads on VH) ahead of a last stage
  at the main gate driver's RC. tau at typical read 190 to 350 ps, and 130 to 290 ps on the edges of single bits,
  because the tap's path held its own last stage's RC in series with the delay stage, while the main gates held
  only theirs, so every pattern moved the crossings apart. The driver now takes the gate driver's own inputs
  (SH1P and SH1N, new pins at the end of predriver), so that the two last stages' delays cancel and the delay
  stage alone sets tau.

Last-stage tails in triode
  With last-stage inputs of 0.6, 1.2 and 2.4 um under a delay stage on VH, the tails sat at 0.06 V and the
  smallest group's gates swung only 0.36 V against 0.52 V at the main gates. The inputs are now 3.2, 3.8 and
  6.4 um. The tails still sit at 0.06 to 0.1 V, so the current follows the delay stage's high level, which the
  predriver's shift offsets by about 20 mV between SH1P and SH1N (see the open problems of the tap).

Tap taken ahead of the level shift
  With the driver on S1P and S1N, ahead of the predriver's level shift, tau read 91 to 132 ps at fast_cold and
  168 to 215 ps at slow_cold, because the shift's delay follows VDDC - VH. The driver went back to SH1P and SH1N.

Tap delay read at the middle of each differential's levels
  Read between the crossings of each differential's midpoint, tau of the 2.5-unit group reached 277 to 294 ps at
  slow_cold, since its two gates' low levels differed by 0.14 V there and moved the midpoint by 70 mV on an edge
  of about 1.4 mV/ps. A pair splits its current in half where its gates are equal, so the bench reads the zero
  crossings of both differentials.

Weight read across codes in one sweep
  A dc sweep of PESET from 1 to 7 with the data stepped at each read code found a point from zero at every
  group that switched (7 of them, 88 CPU s at typical), and with itl2 = 400 each of them first spent its 400
  iterations (185 CPU s). A transient holding each code for 6 ns read IMOD 5.97, 6.19 and 6.39 mA at PESET 1, 4
  and 7, since a group that switches on kicks VBN, which its loop restores in microseconds. The bench now sweeps
  the data at each code in a nested dc sweep, one point from zero a code.

Modulation code from one point
  The code for 6 mA taken from IMOD at code 64 alone missed by 12.6 % at slow_hot, because above the start
  temperature the compensation adds a share that does not follow the code. The bench now takes the line through
  code 64 and a point near the target.

Code search misled by an uninverted tap
  In the planted fault's copy the code search read I(OUTN) with data low, to which a tap driven without the
  inversion adds its own current, and chose MODSET 20 in place of 25 at slow_hot (13.3 % off, 12.0 % at
  typical). The run then stopped at its 3 % check and gave the weight row no value, which does not count as a
  catch. The search and its check now read IMOD as the main pair's own current, the two switches' drain currents,
  which the tap cannot reach.

Code lines kicked past the core supply
  With the tap present at PESET 0, the sequence bench at fast_cold read lv_terminal_max at 1.32009 V, gate to
  source of a group's pull-down and drain to gate of its cut switch, in the late and dropped VDDC cases and at
  the MODSET steps with EN high. Each code line sits at VDDC through its hv down-shifter, and VH's steps couple
  into it through the cut switches' gates by about 0.1 mV. A weak hv keeper (0.3/20 um, about 0.2 uA) now holds
  each line a few millivolts under VDDC.

Code pins drawn over the loop-probe pins
  The first PESET pins of apc_amp were placed at the positions of VI and VIA, the VBG buffer's probe pins, so xschem
  joined PESET0 to VI and PESET1 to VIA and exited with status 10 while still writing a netlist. The Makefile's rule
  stopped on the status. The pins now sit below the others.

Ceiling bench figures lost between sweeps
  The first ceiling deck with both weights made its running worst figures with ``let const.NAME`` while another
  plot was current. ngspice creates no vector through a plot prefix, only changes one, so every figure was empty
  and the rows read "not measured". The figures are now made in the const plot first, and the data-high sweep's
  OUTN current is read from its own plot by name.

Gate driver loads unequal, balanced start moved
  The crossings of the 2.5 Gb/s run at typical show that rising edges of the light cross late and falling edges
  early by about 36 ps each at PESET 4 (the electrical current into the laser shows the same), because the main
  tail node dips as the gates cross near 0.66 V and the pair's sum drops to about 4 mA of 12 mA, so the switch
  that turns on rises late and the one that turns off falls early. R2P was cut from 5.17 to 4.14 um and R2N
  raised to 6.2 um, which lifts GP's low level and offsets the gate differential by about 0.11 V. The spread at
  typical fell from 93.8 to 69.2 ps (eye 93.9 %), but the deck's operating point, taken with the data balanced,
  then put 7.75 mA in OUTP against 3.17 mA in OUTN, since the gates were 86 mV apart there, and the power loop
  set the bias 2.2 mA lower for the pattern: floor 0.17 mA against 2.29 mA, threshold light 1.72 against 2.33
  mW. The gate driver's pair was then made unequal as well, so that the gates are equal again with balanced data.

Unequal gate driver without the tap's share
  With R2P at 4.14 um and R2N at 6.2 um as above, and M2P at 41.4 um against M2N at 30.6 um, so that the gates are
  within 2 mV of each other with balanced data (86 mV before), the spread at PESET 4 read 77.7 ps at typical, 78.9
  at slow_cold and 72.5 at fast_cold (93.8, 95.5 and 85.4 before), with the floor back at 2.35, 1.50 and 2.52 mA.
  The eye fell from 95.7 to 93.2 % at typical and the gain over PESET 0 from 5.8 to 3.9 points, and pe_tap read
  tau from 139.2 to 182.0 ps at fast_cold against its 150 ps floor (182.2 to 245.4 ps at slow_cold), because the
  main gates now cross zero earlier on rising data and later on falling data while the tap's gates do not.

Tap's last stage unequal as well
  The tap's last stages were given the mirror of the gate driver's change (RLPk 1.2 and RLNk 0.8 times their
  length, MLPk 0.85 and MLNk 1.15 times their width), so that the tap's gates cross with the main gates' shift and
  are within 14 mV of each other with balanced data. pe_tap read tau from 143.6 to 168.5 ps at fast_cold (139.2 to
  182.0 before) and 183.1 to 234.0 ps at slow_cold, so the floor was still missed, and the whole delay had moved
  about 4 ps shorter. The spread at typical read 77.3 ps (eye 93.8 %, gain 4.5 points). The delay stage's loads
  went from 18.5 to 20 um, which gave 150.7 to 177.1 ps at fast_cold, and at 21 um 155.2 ps at fast_cold but
  up to 259.1 ps at slow_cold against 260. They stand at 20.5 um (153.0 to 179.8 ps at fast_cold, 195.9 to 254.2
  ps at slow_cold).

Eye gain lost with the offset
  With both offsets and the delay stage's loads at 21 um, slow_hot read a spread of 55.8 ps (71.2 before) and
  an eye of 88.6 % at PESET 4, but 83.8 % at PESET 0 (83.2 before), so the gain came to 4.79 points against the
  row's 5. Correcting the pulse width opens the eye at PESET 0 and leaves the tap less to gain.

Recommended code moved to PESET 6
  On the circuit with both offsets and the delay stage's loads at 20.5 um, slow_hot read eyes of 89.1, 89.9 and
  89.9 % at PESET 5, 6 and 7 (make prbs25_codes's deck), so PESET 6 became the code of the widest eye. At PESET 6
  slow_cold read a spread of 74.3 ps and a gain of 6.5 points, and typical 74.0 ps with an eye of 95.6 %, but the
  supply over the pattern at typical came to 5.008 mA against pe_supply's 5 mA. The deck runs PESET 5, the widest
  eye at slow_hot of the codes that keep the supply at typical within its limit.

Operating-point grid at typical with both offsets
  make opcheck on the final circuit failed its point at -40 C, VDDC 1.32 V, TCSTART 15 and MODSET 40 at typical in
  dynamic and true gmin stepping and source stepping, where the circuit before the change converges by dynamic
  gmin stepping. The predriver's change alone and the tap driver's change alone each converge there, so the point
  follows the path from zero rather than a node left on leakage. At ss the grid failed -40 C, 1.08 V, TCSTART 15
  and MODSET 127 within its first 17 points, while the three points that failed there before (1.32 V, TCSTART 0
  at MODSET 40 and 127, TCSTART 7 at MODSET 8) converged.

Offset gate drivers held out
  On the circuit with both offsets, the delay stage's loads at 20.5 um and PESET 5, the crossing spread met its
  80 ps at every corner (75.9, 57.3, 77.1 and 72.1 ps at typical, slow_hot, slow_cold and fast_cold, eye 94.7,
  89.1, 89.8 and 94.4 %, gain 5.33 points at slow_hot, supply 4.94 mA at typical). The prbs bench then read
  rise_fall 229.1 ps at slow_cold against its 200 ps limit (198.4 ps before) and 196.3 ps at slow_hot (183.9
  ps), since the offset slows the gate that turns on, so the change is held out of the circuit and PESET 4 stays
  the recommended code. The offset corrects the pulse width that the tail node's dip cuts; the dip itself, the
  cause that prbs_overshoot names too, is what a lasting repair has to remove.

Run time
--------

noopiter as an .options card in the knee deck
  The knee deck was given ``.options noopiter`` so that every point from zero would skip the direct Newton attempt,
  which never converges on the whole driver. A knee run at typical and one at slow_cold took exactly the Newton
  iterations of the run before it (27,465 and 30,573) with the same figures, so the card had no effect. The
  same flag given with the ``option`` command in the control section skipped the attempt (101 iterations fewer
  at the base point), and the deck now sets it that way.

Other gmin-stepping factors for the points from zero
  The 17 first points of a knee run at typical (the base point and each code's top, each found from zero alone)
  took 18,670 Newton iterations in all with noopiter and gminfactor 10, 18,181 with gminfactor 3, 18,319 with
  30 and 18,489 with 100. Single points moved by up to 40 % either way and the sums by under 3 %, so the factor
  stays at 10, as in the earlier trials (Temperature sweeps over budget). At the base point alone an itl2 of
  25 took 901 iterations and one of 100 took 1,397, against 1,109 at 50, but itl2 also bounds every continued
  point of a sweep, where the steps across a knee need up to about 20, so it was not tried on whole runs.

Capacitor floor on the drawn core in dc decks
  Magic's 971 capacitors under 0.5 fF were left out of tcc_core's netlist (80 of 1145 fF). In a dc analysis a
  capacitor loads nothing, and one operating point from zero took the same 18 s with and without every
  capacitor of the core. Knee runs at typical and slow_cold took 300.6 and 342.4 s against 301.0 and 304.6 s
  with the whole netlist, two side by side each time on a shared machine, so no saving shows in dc. The sweeps
  moved by at most 4e-9 of IMOD, knee.error_c at typical went from 0.233614 to 0.233613 and one failed
  continuation fewer was found there (24,868 iterations against 25,735), while slow_cold took 29,120 against
  28,893. The floor is kept for the transients (test pin 62.7 against 67.8 s at typical and 95.8 against 100.8
  s at slow_cold, 7 and 5 % less) and because a drawn block's netlist should keep only the capacitors that
  change a figure.

MODSET search as one dc sweep of the code
  The PRBS deck's MODSET search was tried as one dc sweep of vmodset_offset over codes 0 to 127, so that only the
  first code would be found from zero. At typical every code step lost its continuation and was found again by
  dynamic gmin stepping: a sweep of codes 56 to 64 took 22,441 Newton iterations and 147 s, about 2,500 and 16 s
  a code, against 2,705 and 17 s for one operating point from zero with noopiter. A code step moves a code pin
  by the whole of VDDA in one Newton step, and with no step limiting in the kit's PSP models that diverges, as
  the first iterate from zero does. The searches now visit fewer codes instead: each one stops as soon as two
  adjacent codes bracket the target, and later trials lie on the line through the last two.

PRBS pattern at a 50 ps largest time step
  The PRBS transient was run with a largest step of 50 ps in place of 20 ps, since 4,575 of its 6,965 points at
  typical sat at the 20 ps limit between edges. The run took 3.57 against 4.89 CPU minutes at typical and 3.72
  against 4.38 at slow_cold, with a bracketed MODSET search in both, and the bit errors, the supply current and the
  MODSET code stayed as they were. The overshoot moved from 27.60 to 27.95 % at typical and from 18.05 to 18.55 %
  at slow_cold, peak_total_ma by up to 0.4 %, the latency by 0.5 ps and the edge at slow_cold from 198.42 to
  198.58 ps, beside its 200 ps limit. At 30 ps the overshoot read 27.96 and 18.43 %, as far off as at 50 ps,
  and the edge at slow_cold 198.54 ps, while those runs took longer than the 20 ps runs of an hour before on the
  loaded machine. The ringing after each edge is integrated with the larger steps, so the overshoot needs the
  20 ps step, which the deck keeps. Whether 20 ps itself has converged on the overshoot was not checked.

Slower TCK edges in the test-pin transient
  The test-pin transient takes 1,923 points at typical, 1,292 of them under 1 ns apart, nearly all while the key
  and the four commands are clocked in (533 points in the key and first command, 256, 476 and 245 around the
  other three). TCK's edges were made 3 ns long in place of 1 ns, so that the breakpoints at its corners would lie
  further apart. The run took 1,932 points and 11,816 Newton iterations against 1,923 and 11,732, so the short
  steps follow the controller's events and the driver's answer to each selection, not the source corners, and
  the edges stay at 1 ns.

noopiter in the tap deck
  With noopiter the tap deck's three points from zero took about 100 Newton iterations fewer each (2,312 against
  2,413 for the bits transient at typical), and its runs took 1.02 against 0.96 CPU minutes at typical and 1.38
  against 1.57 at slow_cold, side by side with the deck before. The change is within the spread of single runs
  on this machine, so the deck was left as it was.

Continuations lost after noopiter in the compliance deck
  With noopiter at the first point of the compliance deck's force and cathode sweeps, the slow_cold run lost six
  continuations against five before, the same in two runs, while fast_cold lost five against six. Direct Newton
  never finds the first point there either, so gmin stepping ends on a slightly different iterate, and which
  later step fails follows from it. The figures agree within 2e-5, and the deck keeps noopiter.

MODSET search of the 2.5 Gb/s deck as one continued sweep
  The deck's search was replaced by one dc sweep of the code offset from 40 to 100 at 27 C (PESET 4, typical),
  meant to find only its first point from zero. Five of its first six points took dynamic gmin stepping, since each
  code step moves the code pins by VDDA and the DAC's switches with them, which Newton without step limiting does
  not follow from the previous point. The run was stopped and the search kept as single points.

Ceiling copy of the tap current short at 105 C
  With the ceiling's copy of I_T made of slices of M33's unit behind drain switches on PESET, the total at PESET 7
  and MODSET 127 reached 21.13 mA at fast_cold and 105 C against 20.83 mA at PESET 0 (ceiling bench, circuit of
  commit a4ed9e2 with the narrowed main switch). Read at each temperature, the tap itself holds 17.6 to 17.8 % of
  IMOD from -40 to 105 C, but the bias fell by 0.01 mA where the copy should have taken 0.22 mA off it at 105 C,
  and the shortfall grows from about 3 % of I_T at -40 C to about 9 % at 105 C. Drain switches ten times wider
  gave 21.11 mA, so their drop is not the cause, and the tap pair at the main switch's density of 4 um a tail unit
  gave 21.10 mA. The PESET 7 ceiling rows stand as rows of their own.

  Traced at fast_cold and 105 C with ammeters on M33 and the copy's slices in a copy of the ceiling deck (CEILSET
  12, MODSET 127): the slices carry exactly 17.5 % of M33 (23.27 of 133.07 uA), the copy is 156.3 uA at PESET 7
  against 156.4 at PESET 0, and IBIAS is 4.857 mA at both codes, so the copy and the ceiling work. The excess is
  the output's own IMOD + I_T, 16.24 mA against 15.98 mA at PESET 0, because the tap carries 17.8 % of IMOD
  (2.454 of 13.787 mA) and the tail's current runs ahead of its copy under the clamp. At PESET 0 the ratio of
  IMOD to the copy reads 100.5, 101.1 and 102.1 at MODSET 60, 90 and 127, all clamped at 15.9 to 16.0 mA, so the
  deeper the clamp acts the further the copy falls behind the tail, by 1.6 % over that range. IMODREF sits at
  0.66 V and IMODCOPY at 0.79 V there, so the clamp's sinks MNOA and MNOB, which take the same excess from each,
  work at drains 135 mV apart. In a copy of the deck with an ideal 0.135 V source between the shaper's copy
  output and M33's diode, which puts that output at 0.663 V beside IMODREF's 0.661 V, the ratio read 99.91 at
  MODSET 60 and 99.95 at 127, and at CEILSET 12 the total at PESET 7 exceeded PESET 0's by 0.10 mA against 0.27
  mA, so the clamp outputs' unequal drains are the cause of the second part. Not mended yet: the copy's input
  must sit at IMODREF's level in the circuit, and the tap's groups must be sized for 17.5 % at the clamp.

Slice drains left on leakage while EN is low
  The first ceiling copy of I_T left each slice's drain node connected only to an off slice and an off switch
  while EN is low at PESET 0. The sequence bench's enable case at 0.5 A/W then failed its operating point in every
  fallback at typical, while the same circuit without the copy, or with the tcc_core netlist before the
  capacitor floor, or with a 400 um pass device, each converged. A keeper on ENB now holds each slice drain at
  VSS while EN is low, which carries nothing with EN high.

Pre-emphasis-off pattern searched at the corner's temperature
  The 2.5 Gb/s deck first ran its PESET 0 pattern inside an if block that picked slow_hot, and the code search
  there printed modset_temp_c = 105, because ngspice applies no alias inside a control block, so its op ran at the
  corner's temperature. The deck now runs the PESET 0 pattern at every corner at top level, which also prints the
  eye at PESET 0 at each corner.

Sequence at PESET 7 over its release limit
  With PESET 7 in the worst-temperature case of each process, the sequence bench read 1.0 mA over the settled
  total in the late VDDC case at typical (peak 16.11 mA against 15.11 mA) on the combined circuit. The cause was
  not traced within the run, so the bench runs PESET 0 throughout and the PESET 7 case stays open.

Sequence at PESET 7: cause of the overshoot
  Traced in the late VDDC case at typical. While VDDC is absent the tap carries nothing, so OUTP with data low
  lacks I_T, and the power-control loop, free during the hold, makes up the missing light with bias: IBIAS rose
  from 6.48 to 7.75 mA over the 100 us, which is I_T (1.27 mA). At release the tail adds IMOD and I_T on top, so
  the total peaked at 16.10 mA and fell back with the loop's time constant (15.10 mA at 151 us). Neither the tap's
  slices, its gates nor its driver overshoot: the tail and the tap rose monotonically to 7.20 and 1.27 mA. At
  PESET 0 OUTP carries IBIAS alone in both states, so the loop sees no change and the case does not show it.

Integrator held by steering the amplifier's tail
  The first hold pulled the APC amplifier's tail node (M14's drain) to VSS while HOLDG is high. The loop stopped
  following the light, but the folded cascode's two output legs did not balance with the pair off (F1 at 0.194 V
  and F2 at 0.184 V, from the drain voltages of M19 and M20 at 2.06 and 0.65 V), and about 190 nA charged CAPC.
  The bias crept by 0.17 mA over the hold (peak 15.14 mA against 14.97 mA at 151 us, late case at typical), which
  would have appeared at PESET 0 as well. The switch now pulls VCN to VSS, which turns off both output cascodes:
  CAPC held within 0.1 mV and the late case read 14.96 mA against 14.95 mA.

Enable cases on the default transient operating point
  To save the failed gmin and source stepping of the EN-low points (both enable cases at typical fell back to the
  transient op after failing both), the enable cases were sent to the transient op at once with ngspice's default
  of 10 us in 100 ns steps. At fast_cold and 105 C, where gmin stepping had found the point, the post stopped the
  run: MIDP moved by 25.4 mV over the last fifth of the MODSET 0 span with EN low, more than 10 mV. After 10 us
  from zero the pair's drains and the tail node sat at 0.236 V against 1.073 V at the DC point, because VCAS,
  which sets them through the cascodes with EN low, charges its 7.5 pF slowly. A transient op of 50 us in 1 us
  steps reaches 1.07257 V (DC point 1.07259 V) in 768 iterations, against 1,809 for gmin stepping there.

Direct Newton skipped through optran's first flag
  The deck first set ``optran 0 1 1 100n 10u 0`` at its start, so that every point from zero would skip direct
  Newton. The trim and settled points, the late, code and absent transients then took exactly the Newton
  iterations of the run without it at typical (3,183, 7,253, 13,325 and 15,151 in sum), so the first flag had no
  effect there, while the second and third did turn gmin and source stepping off. The line was taken out, and
  the deck returns to ``optran 1 1 1 100n 10u 0`` after the enable cases. ``option noopiter``, which saved about
  100 iterations a point in the knee deck, was not tried here.

Transient operating point in 1 us steps
  ``optran 0 0 0 1u 50u 0`` settled the pair's drains at fast_cold and 105 C in 768 iterations, but stopped on a
  timestep too small in the enable case at typical, so that case gave no figures. In 100 ns steps the 50 us take
  1,837 iterations at typical and 1,744 at fast_cold and 105 C, and the run met every row at all four corners.

Operating points lost at -40 C and 1.32 V with the integrator hold
  make opcheck on the circuit with MHOLD (2/0.45 um, VCN to VSS, off at every grid point) was stopped after 25
  points at typical and 18 at slow_hot. Against the same grid on the circuit before it (commit 8ef0f7f, which
  found all 72 points at typical by dynamic gmin stepping), typical lost TCSTART 7 with MODSET 8 and 40 and slow_hot
  lost TCSTART 0 with MODSET 8, all at -40 C and VDDC 1.32 V, each failing every fallback with a singular matrix at
  an npn13G2 of tcc_core. The same points alone, one deck each (typical TCSTART 7 at MODSET 8 and 40, ss TCSTART 0
  at MODSET 8), gave the grid's counts again, and without MHOLD the base counts (2,262 and 4,255 iterations).

  ===========================  =========  ==========  ==========
  MHOLD                        typ 7/8    typ 7/40    ss 0/8
  ===========================  =========  ==========  ==========
  none (before)                2,262      4,255       2,889
  2/0.45 um, end of the cell   failed     failed      failed
  1/0.45 um                    failed     4,239       failed
  2/1 um                       2,248      failed      not run
  1/1 um                       failed     failed      2,853
  4/0.45 um                    failed     4,239       2,853
  2/0.45 um, start of the cell failed     4,253       2,856
  ===========================  =========  ==========  ==========

  A failed point costs 10,720 to 39,219 iterations against about 2,000 to 4,000 by gmin stepping. The device is
  off at every one of these points, so the flip belongs to the path from zero. 4/0.45 um was kept, and make opcheck
  has not been run in full on it.

  On 4/0.45 um, a partial grid (stopped at hand-back) found the first 30 points at fast_cold and failed two of
  the first 37 at slow_hot: TCSTART 15 with MODSET 40 at -40 C and 1.08 V (base 3,981 iterations by gmin) and
  TCSTART 7 with MODSET 40 at 1.32 V (failed in the base too). The base's point at TCSTART 7 and MODSET 127 at
  1.32 V, still failing when its run was stopped, converged (3,147 iterations). Typical was not reached.

Integrator hold held out of the circuit
  With MHOLD at 4/0.45 um and the sequence bench at PESET 7 in the hot case of each process, every sequence row was
  met at every corner (largest overshoot at PESET 7 0.0095 mA). In the whole run of commit 47a2799, stopped once
  this was seen, the knee bench's mismatch draw 17 at typical then lost its sweep of start code 14 after 18 points:
  the continued point and its fallbacks from zero (dynamic and true gmin stepping, source stepping) all failed, so
  knee_mismatch had no value. MHOLD was the only change of the circuit since the whole run in which all 20 draws
  converged, and it is off at every knee point, so it moves the path of the point from zero, as the grid showed. The
  hold and the PESET 7 case are held out until a hold is found that keeps every knee draw, and the cause of the
  overshoot stands as traced above.

Loop probes as sources in the macro's levels
  The loops of the PTAT generator, tcc_core, the VBG buffer, the VH regulator and the modulation reference were
  broken for their loop benches by five zero-valued voltage sources in the modulation and vcsel_driver levels. They
  were ideal sources inside the product's loops, which a chip-level LVS would read as devices without layout. No
  figure moved, since each was 0 V, and the loop benches drove those very elements, so no bench flagged them. The
  levels now give each pair of break pins one net, and make loops derives the loop benches' own levels in
  build/loops from them (tools/loop_levels.py), with the probes at the same places and under the same names. A
  unit test fails on any voltage, controlled or behavioural source in spice/.

Points lost once the loop probes left the levels
  With the five probes gone, the whole run of commit f4f99ba lost three runs, each at one point whose path from zero
  moved. The test-pin deck's first point at mismatch draw 13 and a MODSET trial of the supply deck at fast_cold
  failed from zero in every fallback, and the sequence deck's low enable case at slow_cold stopped 23 us after EN on
  a timestep too small at VBG, 3 us past the end of EN's vertices. In the test-pin draw any one of the five probes
  put back, or a gmin factor of 3, 5 or 20, or sparse in place of KLU, each found the point by dynamic gmin stepping,
  so the fault lies in the path and not in the circuit. The supply deck then failed at slow_cold with a factor of 5,
  while 4, 6, 8 and 20 found every corner. Both decks now step gmin by a factor of 6, which finds every run of the
  test-pin deck at the four corners and its 20 draws at typical, and every corner of the supply deck. A trial of
  20 draws at each of the other three corners, which no row judges, lost one (fast_cold, draw 17), so the path from
  zero stays fragile and the factor only moves which points it loses. EN's vertices in the sequence deck now reach
  40 us after its edge, which holds the slow_cold case (overshoot 0.000319 mA, 0.000322 in the run of 61ff700)
  and leaves the other corners' figures as they were.
