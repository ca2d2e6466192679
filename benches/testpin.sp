test pin against one hundredth of the selected current

.include fixture.inc
.include loads.inc
.include data_static.inc

* capc forced through 1 kohm sets the bias, data low so imod flows in outn
.param data=-1 tcslope=15 modset=40 tcstart=15 force=1.2
.csparam deck_vcore={vcore}
vforce capc_force 0 {force}
rforce capc_force capc 1k
vatest atest 0 1.0
btemperature temperature 0 v=temper
rtemperature temperature 0 1k

.options method=gear reltol=1e-4 rshunt=1e12
* dc and op only, so order 1 costs nothing and leaves one stale state vector fewer for a sweep's first points
.options maxord=1
.control
set wr_singlescale
set wr_vecnames
save i(vmeas_p) i(vmeas_n) i(vatest) v(temperature)
let high = deck_vcore
let first_out = 0
let low_code = 0
let low_out = 0
let low_atest = 0
let comp_imod = 0
let comp_atest = 0
let offset = 0

* the selection, tcslope and modset are altered on their sources without a reset, because a reset loads the
* circuit again and each analysis starts its own point from zero anyway

* bias from the ceiling down to about 0.2 ma, so that the sweep starts with every branch on; fine steps, because
* the bias rises steeply with the force
alter vse0 dc = $&high
dc vforce 1.0 0.4 -0.004
let points = length(v(temperature))
echo "bias sweep: $&points points"
rusage totiter
let output = i(vmeas_p)
let atest = -i(vatest)
wrdata testpin_bias.txt output atest
let analysis_temp = v(temperature)[0]
echo "analysis_temp = $&analysis_temp"

* modulation near 2 ma and at the largest code. the code for 2 ma comes from the line through codes 13 and 26,
* because above its knee the compensation adds a share that does not scale with the code. each code is an op of
* its own, since a step of the code in a dc sweep fails to continue about one time in four
alter vse0 dc = 0
alter vse1 dc = $&high
alter vmodset_offset dc = -27
op
echo "modulation at code 13"
rusage totiter
let const.first_out = i(vmeas_n)
alter vmodset_offset dc = -14
op
echo "modulation at code 26"
rusage totiter
let const.low_code = floor(13 + 13 * (2m - first_out) / (i(vmeas_n) - first_out) + 0.5)
if low_code lt 0
  let const.low_code = 0
end
let const.offset = low_code - 40
alter vmodset_offset dc = $&offset
op
echo "modulation at code $&low_code"
rusage totiter
let const.low_out = i(vmeas_n)
let const.low_atest = -i(vatest)
alter vmodset_offset dc = 87
op
echo "modulation at code 127"
rusage totiter
echo "mod_low_out = $&low_out"
echo "mod_low_atest = $&low_atest"
let mod_high_out = i(vmeas_n)
let mod_high_atest = -i(vatest)
echo "mod_high_out = $&mod_high_out"
echo "mod_high_atest = $&mod_high_atest"

* compensation on test tap a against test tap b, with the flattest slope and no ptat base
alter vtcslope dc = 0
alter vmodset_offset dc = -40
alter vse0 dc = $&high
op
echo "compensation on tap a"
rusage totiter
let const.comp_imod = i(vmeas_n)
let const.comp_atest = -i(vatest)
alter vse2 dc = $&high
op
echo "compensation on tap b"
rusage totiter
let comp_delta_imod = comp_imod - i(vmeas_n)
let comp_delta_atest = comp_atest + i(vatest)
let analysis_temp = v(temperature)
echo "analysis_temp = $&analysis_temp"
echo "comp_imod = $&comp_imod"
echo "comp_delta_imod = $&comp_delta_imod"
echo "comp_delta_atest = $&comp_delta_atest"
.endc
.end
