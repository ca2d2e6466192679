test pin against one hundredth of the selected current

.include fixture.inc
.include loads.inc
.include data_static.inc

.param data=-1 tcslope=15 modset=40 tcstart=0
xpd vlaser mpd light photodiode resp=0.15
ccapc capc 0 10n
vatest atest 0 1.0
btemperature temperature 0 v=temper
rtemperature temperature 0 1k

.options method=gear reltol=1e-4 rshunt=1e12
.control
* bias and modulation at the power-control operating point
let bias_out = 0
let bias_atest = 0
let imod_late = 0
let atest_late = 0
alterparam select = 1
reset
op
let const.bias_out = i(vmeas_p)
let const.bias_atest = -i(vatest)
echo "bias_out = $&bias_out"
echo "bias_atest = $&bias_atest"
alterparam select = 2
reset
op
let mod_out = i(vmeas_n)
let mod_atest = -i(vatest)
echo "mod_out = $&mod_out"
echo "mod_atest = $&mod_atest"

* compensation from start code 15 to 0, at 60 c where the corner is colder
if v(temperature) lt 60
  option temp=60
end
alterparam select = 3
alterparam tcstart = 15
reset
op
let const.imod_late = i(vmeas_n)
let const.atest_late = -i(vatest)
alterparam tcstart = 0
reset
op
let comp_delta_imod = i(vmeas_n) - imod_late
let comp_delta_atest = -i(vatest) - atest_late
echo "comp_delta_imod = $&comp_delta_imod"
echo "comp_delta_atest = $&comp_delta_atest"
.endc
.end
