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

Floating ladder nodes
  Segments of the TCSLOPE ladder that the open switches isolate gave singular matrices at some codes, and one start
  code's operating point failed from them. The testbenches give every node 1 Tohm to ground (rshunt), which moves
  no figure measurably and lets the operating point converge.

Bias ceiling below the rated total
  The bias reference's ceiling, 210 uA less IMODCOPY, is derived from VBG across rppd, and rppd spreads by about
  11 % each way over the corners. Set so that fast_cold stays at or under 21 mA with the photodiode open (20.7 mA),
  the ceiling leaves typical and the slow corners short of the 20 mA that the compliance bench asks for at 12 mA of
  modulation (IBIASREF reaches about 64 uA at typical where 80 uA is needed). The window from 20 to 21 mA needs
  the ceiling within 2.5 %, so it needs a trim code or a resistor with less spread. This is open.

Operating point lost at slow_cold
  At ss and -40 C the whole driver's operating point from zero often fails in ngspice, with gmin stepping, source
  stepping and the transient fallback all failing, so the slow_cold runs of the PRBS, test-pin, compliance and
  supply testbenches are voided. Temperature sweeps that come down from the hot end converge there. This is open:
  the next step is to find the node that has no defined value at the cold corner (the start-up path of ptat_gen is
  the first suspect) rather than to loosen the solver.
