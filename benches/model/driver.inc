* imod at outn of the whole driver, data low, as the knee bench reads it. start codes 0, 7 and 15 are the points
* 0, 7.5 and 15 of the code source, whose pins round it down

.include ../fixture.inc
.include ../loads.inc
.include ../data_static.inc

.param data=-1
.csparam modset_shift={model_modset - modset}
vforce capc_force 0 1.2
rforce capc_force capc 1k
vatest atest 0 1.0
btemperature temperature 0 v=temper
rtemperature temperature 0 1k

.options method=gear reltol=1e-4 klu rshunt=1e12
.options maxord=1
.control
option noopiter
set wr_singlescale
set wr_vecnames
save i(vmeas_n) v(temperature) v(tcstart_code) v(tcslope_code) v(modset_code) v(ceilset_code)
alter vmodset_offset dc = $&modset_shift

alter vtcslope dc = 0
echo "analysis tcslope_0"
dc temp 105 -40 -5 vtcstart 0 15 7.5
let points = length(v(temperature))
echo "tcslope 0: $&points points"
rusage totiter
let tcstart = v(tcstart_code)
let tcslope = v(tcslope_code)
let modset = v(modset_code)
let ceilset = v(ceilset_code)
let temperature = v(temperature)
let imod = i(vmeas_n)
wrdata driver_slope_0.txt tcstart tcslope modset ceilset temperature imod

alter vtcslope dc = 15
echo "analysis tcslope_15"
dc temp 105 -40 -5 vtcstart 0 15 7.5
let points = length(v(temperature))
echo "tcslope 15: $&points points"
rusage totiter
let tcstart = v(tcstart_code)
let tcslope = v(tcslope_code)
let modset = v(modset_code)
let ceilset = v(ceilset_code)
let temperature = v(temperature)
let imod = i(vmeas_n)
wrdata driver_slope_15.txt tcstart tcslope modset ceilset temperature imod
.endc
