prbs7 at 2.5 gb/s and 10 ma modulation into the package and the dynamic laser, from the power-control loop's operating point

.include prbs25_bench.inc

.control
let weight = deck_peset
echo "peset = $&weight"
let wire = deck_wire_nh
echo "wire_nh = $&wire"
set table = prbs25.txt
.include prbs25_run.inc

* the pattern again at pre-emphasis off, for the eye's gain. it runs at every corner, because ngspice takes no
* alias inside a control block, so a run inside an if would search the code at the corner's temperature
let weight = 0
set table = prbs25_off.txt
.include prbs25_run.inc
.endc
.end
