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
