power-control loop gain, broken in the optical path

.include fixture.inc
.include loads.inc
.include data_static.inc

* nominal apcset for 2 mw of average light at the responsivity, where the tester's search starts. the
* compensation is set as in the prbs bench, because from a 20 c start at the steepest slope the clamp and the
* ceiling leave the bias no room at 105 c, and the loop would not regulate there
.param data=0 resp=0.15 apcset={floor((resp*2m - 50u)/37.1u + 0.5)} tcstart=15 tcslope=0
.csparam corner_vdd={vdd} corner_vcore={vcore}
.csparam deck_data={data} deck_modset={modset} deck_tcstart={tcstart} deck_tcslope={tcslope} deck_resp={resp}
vinject light_pd light dc 0 ac 1
xpd vlaser mpd light_pd photodiode resp={resp}
ccapc capc 0 10n
vatest atest 0 1.0
btemperature temperature 0 v=temper
rtemperature temperature 0 1k

* holds outp at 1.0 v only while ceilset is trimmed
.param hold=1e12
vtrim trim_hold 0 1.0
rtrim outp trim_hold {hold}

* klu: with sparse's pivoting the point at -40 C of the slow process failed from zero in every fallback (design
* failures), while klu finds it by dynamic gmin stepping
.options method=gear reltol=1e-4 klu rshunt=1e12
.control
save v(light) v(light_pd) i(vmeas_p) i(vtrim) v(temperature)

let apc_vdd = corner_vdd
let apc_vcore = corner_vcore
let apc_resp = deck_resp

* ceilset as the tester sets it, outp held at 1.0 v and the photodiode open
set trim_total = "i(vmeas_p) - i(vtrim)"
alterparam hold = 1m
alterparam resp = 0
.include ceilset_bracket.inc
alterparam hold = 1e12
alterparam resp = $&apc_resp
.include apcset_bracket.inc

* the light at the corner against what the trimmed code gave at 27 c
reset
option noopiter
op
rusage totiter
let light_mw = v(light) * 1000
let light_error_pct = 100 * abs(light_mw / apc_trim_mw - 1)
echo "light_mw = $&light_mw"
echo "light_error_pct = $&light_error_pct"
ac dec 20 1 100meg
rusage totiter
let gain = -v(light) / v(light_pd)
let re = real(gain)
let im = imag(gain)
set wr_singlescale
set wr_vecnames
wrdata apc_main.txt re im
.endc
.end
