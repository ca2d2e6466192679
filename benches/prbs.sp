prbs7 at 10 ma modulation from the power-control loop's operating point

.include fixture.inc
.include ../build/stimulus/prbs7.inc

* apcset 7 targets 310 ua of monitor current, 2.06 mw at 0.15 a/w
* the latest start code and the flattest slope, so that 10 ma can be found at 105 c too
.param apcset=7 hold=-1 tcstart=15 tcslope=0
vdata_cm data_cm 0 {vcore-0.2}
vhold_p data_p_held data_p_src {0.1*hold}
vhold_n data_n_held data_n_src {-0.1*hold}
rdata_p data_p_held dinp 50
rdata_n data_n_held dinn 50

.include loads.inc
xpd vlaser mpd light photodiode resp=0.15
ccapc capc 0 10n
vatest atest 0 1.0

.options method=gear reltol=1e-4 rshunt=1e12
.control
* modset for 10 ma, data held low
let target = 10m
.include modset_bracket.inc

* pattern from the operating point with the data balanced
alterparam modset = $&code
alterparam hold = 0
reset
option noopiter
save time i(vmeas_p) i(vmeas_n) v(light) i(vdda) i(vddc)
echo "analysis pattern"
tran 5p 111n 0 20p
rusage totiter
let i_outp = i(vmeas_p)
let i_outn = i(vmeas_n)
let idd = -i(vdda) - i(vddc)
set wr_singlescale
set wr_vecnames
let light = v(light)
wrdata prbs.txt i_outp i_outn light idd
.endc
.end
