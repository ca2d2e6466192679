modulation current across both supplies

.include fixture.inc
.include loads.inc
.include data_static.inc

.param data=-1 tcslope=15 tcstart=15
xpd vlaser mpd light photodiode resp=0.15
ccapc capc 0 10n
vatest atest 0 1.0

.options method=gear reltol=1e-4 rshunt=1e12
.control
* modset for 6 ma at the corner's supplies
let index = 0
let target = 6m
.include modset_search.inc
reset

* both supplies, at the corner's process and temperature
dc vdda 3.0 3.6 0.3 vddc 1.08 1.32 0.12
let imod = i(vmeas_n)
let imod_nominal = imod[4]
echo "imod_nominal = $&imod_nominal"
while index lt 9
  let value = imod[index]
  echo "imod_$&index = $&value"
  let const.index = index + 1
end
.endc
.end
