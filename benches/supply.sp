modulation current across both supplies

.include fixture.inc
.include loads.inc
.include data_static.inc

.param data=-1 tcslope=15 tcstart=15
xpd vlaser mpd light photodiode resp=0.15
ccapc capc 0 10n
vatest atest 0 1.0

.options method=gear reltol=1e-4 rshunt=1e12 maxord=1
.control
* modset for 6 ma at the corner's supplies
let index = 0
let point = 0
let target = 6m
.include modset_search.inc
reset

* both supplies, at the corner's process and temperature. vdda moves in 50 mv steps, because a point
* continues from the last one in a few newton iterations where a 0.3 v step fails and is solved again from zero;
* the nine cases are every sixth point of each vddc's run of 13
dc vdda 3.0 3.6 0.05 vddc 1.08 1.32 0.12
let imod = i(vmeas_n)
let count = length(imod)
if count ne 39
  echo "supply: the sweep holds $&count points, not 39"
  quit 1
end
let imod_nominal = imod[19]
echo "imod_nominal = $&imod_nominal"
while index lt 9
  let const.point = 13 * floor(index / 3) + 6 * (index - 3 * floor(index / 3))
  let value = imod[point]
  echo "imod_$&index = $&value"
  let const.index = index + 1
end
.endc
.end
