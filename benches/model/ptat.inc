* ptat_gen alone against temperature. each copy sinks into a source near its load's voltage in the macro, and
* ip_shaper and ip_tap are left open as they are there at peset 0

vdda vdda 0 {vdd}
ven_drive en_drive 0 {vdd}
ren en_drive en 1k
xptat vdda 0 en ip_start ip_ref ip_amp1 ip_amp2 ip_shaper ip_dac ip_apc1 ip_apc2 ip_pd ip_test ptat_gate ptat_gate ip_tap ptat_gen
vip_start ip_start 0 1.0
vip_ref ip_ref 0 1.5
vip_amp1 ip_amp1 0 0.8
vip_amp2 ip_amp2 0 0.8
vip_dac ip_dac 0 0.8
vip_apc1 ip_apc1 0 0.8
vip_apc2 ip_apc2 0 0.8
vip_pd ip_pd 0 0.5
vip_test ip_test 0 0.8
btemperature temperature 0 v=temper
rtemperature temperature 0 1k

.options method=gear reltol=1e-4 klu rshunt=1e12
.control
* direct newton has found none of this bench's points from zero, and gmin stepping clears the iterate before it
* starts, so every deck of this bench goes to it at once
option noopiter
set wr_singlescale
set wr_vecnames
save i(vip_dac) i(vip_start) i(vip_ref) v(temperature)
echo "analysis ptat"
dc temp 105 -40 -5
let points = length(v(temperature))
echo "ptat sweep: $&points points"
rusage totiter
let ip_dac = i(vip_dac)
let ip_start = i(vip_start)
let ip_ref = i(vip_ref)
let temperature = v(temperature)
wrdata ptat.txt temperature ip_dac ip_start ip_ref
.endc
