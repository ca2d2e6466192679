prbs7 at 2.5 gb/s and 10 ma modulation into the package and the dynamic laser, from the power-control loop's operating point

.include fixture.inc
.include models/vcsel_dynamic.inc
.include models/package.inc
.include ../build/stimulus/prbs7_2g5.inc

* apcset 7 targets 310 ua of monitor current, 2.06 mw at 0.15 a/w
* the start and slope codes fitted for the specification laser at typical
.param apcset=7 hold=-1 tcstart=15 tcslope=0 peset=3
.csparam deck_vdd = {vdd}
.csparam deck_peset = {peset}
vdata_cm data_cm 0 {vcore-0.2}
vhold_p data_p_held data_p_src {0.1*hold}
vhold_n data_n_held data_n_src {-0.1*hold}
rdata_p data_p_held dinp 50
rdata_n data_n_held dinn 50

* package and dynamic laser on outp, package and dummy load on outn, each with an ammeter at its load
xpackage_p outp laser_pin package
vmeas_p laser_cathode laser_pin 0
xlaser vlaser laser_cathode light vcsel_dynamic
xpackage_n outn dummy_pin package
vmeas_n dummy_cathode dummy_pin 0
xdummy vlaser dummy_cathode vcsel_dummy
xpd vlaser mpd light photodiode resp=0.15
ccapc capc 0 10n
vatest atest 0 1.0

btemperature temperature 0 v=temper
rtemperature temperature 0 1k

.options method=gear reltol=1e-4 rshunt=1e12
.control
* modset for 10 ma of steady modulation at 27 c, imod - i_t, read as imod at outn with data held low. the search
* resets the circuit before each op, and a reset takes the temperature back to the corner's, so each of its
* points is a dc temperature sweep of one point at 27 c
let target = 10m / (1 - 0.025 * deck_peset)
alias op dc temp 27 27 1
.include modset_search.inc
unalias op
let modset_temp_c = mean(v(temperature))
echo "modset_temp_c = $&modset_temp_c"

* pattern from the operating point with the data balanced, at the corner's temperature
alterparam modset = $&code
alterparam hold = 0
reset
save time i(vmeas_p) v(light) v(capc) v(temperature)
tran 5p 58n 0 40p

* the power-control amplifier must not rest at a rail
let capc_margin_v = vecmin(v(capc))
if deck_vdd - vecmax(v(capc)) lt capc_margin_v
  let capc_margin_v = deck_vdd - vecmax(v(capc))
end
echo "capc_margin_v = $&capc_margin_v"

let i_laser = i(vmeas_p)
let light = v(light)
let temp_c = v(temperature)
set wr_singlescale
set wr_vecnames
wrdata prbs25.txt i_laser light temp_c

* at slow_hot, the only corner at 3.0 v and 105 c, the pattern again at pre-emphasis off, for the eye's gain
if deck_vdd lt 3.05
  if mean(v(temperature)) gt 100
    setplot const
    alterparam peset = 0
    alterparam hold = -1
    let target = 10m
    alias op dc temp 27 27 1
    .include modset_search.inc
    unalias op
    alterparam modset = $&code
    alterparam hold = 0
    reset
    save time i(vmeas_p) v(light) v(capc) v(temperature)
    tran 5p 58n 0 40p
    let i_laser = i(vmeas_p)
    let light = v(light)
    let temp_c = v(temperature)
    wrdata prbs25_off.txt i_laser light temp_c
  end
end
.endc
.end
