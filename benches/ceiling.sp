total sink current at the trimmed ceiling, and the modulation clamp

.include fixture.inc
.include data_static.inc

.param data=1 tcstart=0 tcslope=15 modset=127
.csparam corner_vdd={vdd} corner_vcore={vcore}
.csparam deck_data={data} deck_modset={modset} deck_tcstart={tcstart} deck_tcslope={tcslope}
vtrim outp 0 1.0
xdummy vlaser dummy_cathode vcsel_dummy
vmeas_n dummy_cathode outn 0
ccapc capc 0 10n
vatest atest 0 1.0
btemperature temperature 0 v=temper
rtemperature temperature 0 1k

.options method=gear reltol=1e-4 rshunt=1e12
.control
save i(vtrim) i(vmeas_n) v(temperature)
set trim_total = "-i(vtrim)"

.include ceilset_search.inc

* that code over temperature at the corner's supplies, swept down from the hot end
reset
dc temp 105 -40 -5
let total = -i(vtrim)
let total_ma = 1000 * vecmax(total)
let reach_ma = 1000 * vecmin(total)
let sweep_hot_c = v(temperature)[0]
let sweep_cold_c = v(temperature)[length(total) - 1]
echo "sweep_hot_c = $&sweep_hot_c"
echo "sweep_cold_c = $&sweep_cold_c"
echo "total_ma = $&total_ma"
echo "reach_ma = $&reach_ma"

* the clamp, data low so that imod flows in outn
alterparam data = -1
reset
dc temp 105 -40 -5
let imod = i(vmeas_n)
let clamp_imod_min_ma = 1000 * vecmin(imod)
let clamp_imod_max_ma = 1000 * vecmax(imod)
echo "clamp_imod_min_ma = $&clamp_imod_min_ma"
echo "clamp_imod_max_ma = $&clamp_imod_max_ma"
.endc
.end
