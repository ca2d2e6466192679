* the 2.5 gb/s pattern's circuit: package and dynamic laser on outp, package and dummy load on outn

.include fixture.inc
.include models/vcsel_dynamic.inc
.include models/package.inc
.include ../build/stimulus/prbs7_2g5.inc

* apcset 7 targets 310 ua of monitor current, 2.06 mw at 0.15 a/w
* the start and slope codes fitted for the specification laser at typical. peset 4 is the datasheet's code: the
* eye at slow_hot is flat within half a point from 4 up (make prbs25_codes), and each code step adds supply current
.param apcset=7 hold=-1 tcstart=15 tcslope=0 peset=4

* bond wire in nh, swept from 0.3 to 1.5 by make prbs25_wire
.param wire_nh=0.7
.csparam deck_wire_nh = {wire_nh}
.csparam deck_vdd = {vdd}
.csparam deck_peset = {peset}
vdata_cm data_cm 0 {vcore-0.2}
vhold_p data_p_held data_p_src {0.1*hold}
vhold_n data_n_held data_n_src {-0.1*hold}
rdata_p data_p_held dinp 50
rdata_n data_n_held dinn 50

* package and dynamic laser on outp, package and dummy load on outn, each with an ammeter at its load
xpackage_p outp laser_pin package inductance={wire_nh*1n}
vmeas_p laser_cathode laser_pin 0
xlaser vlaser laser_cathode light vcsel_dynamic
xpackage_n outn dummy_pin package inductance={wire_nh*1n}
vmeas_n dummy_cathode dummy_pin 0
xdummy vlaser dummy_cathode vcsel_dummy
xpd vlaser mpd light photodiode resp=0.15
ccapc capc 0 10n
vatest atest 0 1.0

btemperature temperature 0 v=temper
rtemperature temperature 0 1k

.options method=gear reltol=1e-4 rshunt=1e12
