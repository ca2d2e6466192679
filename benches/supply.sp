modulation current across both supplies

.include fixture.inc
.include loads.inc
.include data_static.inc

.param data=-1 tcslope=15 tcstart=15
xpd vlaser mpd light photodiode resp=0.15
ccapc capc 0 10n
vatest atest 0 1.0

* order 2, because at maxord 1 ngspice grows only three of its four state vectors for the bridges' analog
* states, and the first step of every transient copies the whole state into the fourth, past its end. that
* overwrote the next heap block and stopped the deck now and then
.options method=gear reltol=1e-4 rshunt=1e12 maxord=2
* gmin stepped by 6 rather than 10, since with 10 a modset trial at fast_cold failed from zero in every fallback
* once the loop probes left the macro's levels
.options gminfactor=6
.control
* modset for 6 ma at the corner's supplies
let index = 0
let point = 0
let target = 6m
.include modset_bracket.inc
reset
option noopiter

* both supplies, at the corner's process and temperature, in one transient that visits the nine cases in a
* serpentine, so that only its first point is found from zero. separate dc points failed from zero at slow_cold
* with the vh regulator in, at vdda 3.0 or 3.6 v with vddc stepped. each case holds 8 us after a 2 us ramp and
* is read at its end, and the same reading 1 us earlier shows that it has settled
setplot const
let vdda_cases = vector(9)
let vddc_cases = vector(9)
compose vdda_cases values 3.0 3.3 3.6 3.6 3.3 3.0 3.0 3.3 3.6
compose vddc_cases values 1.08 1.08 1.08 1.2 1.2 1.2 1.32 1.32 1.32
let vdda_points = vector(36)
let vddc_points = vector(36)
let reads = vector(9)
let case = 0
while case lt 9
  let start = 10u * case
  let vdda_points[4*case] = start
  let vdda_points[4*case + 1] = vdda_cases[case - (case gt 0)]
  let vdda_points[4*case + 2] = start + 2u
  let vdda_points[4*case + 3] = vdda_cases[case]
  let vddc_points[4*case] = start
  let vddc_points[4*case + 1] = vddc_cases[case - (case gt 0)]
  let vddc_points[4*case + 2] = start + 2u
  let vddc_points[4*case + 3] = vddc_cases[case]
  let reads[case] = start + 10u
  let case = case + 1
end
alter @vdda[pwl] = vdda_points
alter @vddc[pwl] = vddc_points
save i(vmeas_n)
tran 100n 91u 0 1u
let points = length(i(vmeas_n))
echo "supply transient: $&points points"
rusage totiter
let case = 0
while case lt 9
  let late = reads[case]
  let early = late - 1u
  meas tran imod_late find i(vmeas_n) at=$&late
  meas tran imod_early find i(vmeas_n) at=$&early
  if abs(imod_late - imod_early) gt 1e-3 * abs(imod_late)
    echo "supply: case $&case moved by more than 0.1 % in its last 1 us"
    quit 1
  end
  echo "imod_$&case = $&imod_late"
  if case eq 4
    echo "imod_nominal = $&imod_late"
  end
  let case = case + 1
end
.endc
.end
