pre-emphasis tap weight at peset 1, 4 and 7, and its delay from the main gates over a few bits

.include fixture.inc
.include loads.inc

* the latest start code and the flattest slope, so that 6 ma can be found at 105 c too. the bits run at modset
* 64, near the 10 ma of the 2.5 gb/s rows at typical
.param modset=64 peset=7 tcstart=15 tcslope=0

* data level, -1 low and 1 high, from 50 ohm per side. the weight sweep steps the static part, and the transient
* adds three bits high, three low and three high at 2.5 gb/s with 60 ps edges to a low level
vdata_static data_static 0 -1
vdata_wave data_wave 0 pwl(0 0 570p 0 630p 2 1770p 2 1830p 0 2970p 0 3030p 2)
bdata_cm data_cm 0 v=max(v(vddc) - 0.2, 0)
bdata_p data_p_src 0 v=v(data_cm) + 0.1*(v(data_static) + v(data_wave))
bdata_n data_n_src 0 v=v(data_cm) - 0.1*(v(data_static) + v(data_wave))
rdata_p data_p_src dinp 50
rdata_n data_n_src dinn 50

* capc forced for a few ma of bias, which the weight does not use
vforce capc_force 0 0.6
rforce capc_force capc 100
vatest atest 0 1.0
btemperature temperature 0 v=temper
rtemperature temperature 0 1k

.options method=gear reltol=1e-4 klu rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
* made ahead of every analysis, so that they outlast each analysis's own plot
let imod_64 = 0
let near = 0
let code = 0

* the bits, whose first point also gives imod at code 64. the code search reads imod as the main pair's own
* current, which a tap steered the wrong way cannot reach, so that such a tap still gets its weight read
option maxord=2
save v(xdut.gp) v(xdut.gn) v(xdut.tp0) v(xdut.tn0) v(xdut.tp1) v(xdut.tn1) v(xdut.tp2) v(xdut.tn2)
save @n.xdut.xoutput.xmswp.nsg13_lv_nmos[ids] @n.xdut.xoutput.xmswn.nsg13_lv_nmos[ids] v(temperature)
echo "analysis bits"
tran 10p 3.8n 0 10p
let points = length(v(temperature))
echo "bits transient: $&points points"
rusage totiter
let gp = v(xdut.gp)
let gn = v(xdut.gn)
let tp0 = v(xdut.tp0)
let tn0 = v(xdut.tn0)
let tp1 = v(xdut.tp1)
let tn1 = v(xdut.tn1)
let tp2 = v(xdut.tp2)
let tn2 = v(xdut.tn2)
wrdata pe_tap_bits.txt gp gn tp0 tn0 tp1 tn1 tp2 tn2
let analysis_temp = v(temperature)[0]
echo "analysis_temp = $&analysis_temp"
let pair_current = @n.xdut.xoutput.xmswp.nsg13_lv_nmos[ids] + @n.xdut.xoutput.xmswn.nsg13_lv_nmos[ids]
let const.imod_64 = pair_current[0]

* modset for 6 ma on the line through code 64 and a point near the target, because above the start temperature
* the compensation adds a share that does not follow the code
let const.near = floor(64 * 6m / imod_64 + 0.5)
if near gt 120
  let const.near = 120
end
if near lt 1
  let const.near = 1
end
if near eq 64
  let const.near = 60
end
alterparam modset = $&near
reset
save @n.xdut.xoutput.xmswp.nsg13_lv_nmos[ids] @n.xdut.xoutput.xmswn.nsg13_lv_nmos[ids] v(temperature)
echo "analysis modset_near"
op
let imod_near = @n.xdut.xoutput.xmswp.nsg13_lv_nmos[ids] + @n.xdut.xoutput.xmswn.nsg13_lv_nmos[ids]
let const.code = floor(near + (6m - imod_near) * (64 - near) / (imod_64 - imod_near) + 0.5)
if code gt 127
  let const.code = 127
end
if code lt 1
  let const.code = 1
end
echo "modset_code = $&code"

* data from low to high at each code in steps of 50 mv at the pins, continued from point to point. a step of the
* code flips its down-shifters and is found from zero, even with 400 iterations allowed
alterparam modset = $&code
reset
save i(vmeas_n) v(temperature) v(peset_code) v(data_static)
save @n.xdut.xoutput.xmswp.nsg13_lv_nmos[ids] @n.xdut.xoutput.xmswn.nsg13_lv_nmos[ids]
echo "analysis weight"
dc vdata_static -1 1 0.5 vpeset 1 7 3
let points = length(v(temperature))
echo "weight sweep: $&points points"
rusage totiter
let peset = v(peset_code)
let data = v(data_static)
let i_outn = i(vmeas_n)
wrdata pe_tap_dc.txt peset data i_outn
let imod = @n.xdut.xoutput.xmswp.nsg13_lv_nmos[ids] + @n.xdut.xoutput.xmswn.nsg13_lv_nmos[ids]
let modset_error_pct = 100 * abs(imod[0] / 6m - 1)
echo "modset_error_pct = $&modset_error_pct"
.endc
.end
