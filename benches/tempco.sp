modulation current tempco over the 30 c above the knee

.include fixture.inc
.include loads.inc
.include data_static.inc

.param data=-1 tcslope=15 modset=40
vforce capc_force 0 1.2
rforce capc_force capc 1k
vatest atest 0 1.0
btemperature temperature 0 v=temper
rtemperature temperature 0 1k

.options method=gear reltol=1e-4 klu rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
save i(vmeas_n) v(temperature) v(tcstart_code)

* ptat base per modset step, with start code 15 so that no compensation flows below 55 c
let cold = 0
let warm = 0
let index = 0
let lsb = 0
let nearest = 0
let top = 0
alterparam tcstart = 15
alterparam modset = 40
reset
dc temp 55 -40 -5
let const.warm = i(vmeas_n)[0] / 40
let const.cold = i(vmeas_n)[19] / 40

* each code at the modset nearest 6 ma just above its coded temperature, swept down from 40 c above it
while index lt 16
  let const.lsb = cold + (warm - cold) * (20 + index * 55 / 15 + 1 + 40) / 95
  let const.nearest = floor(6m / lsb + 0.5)
  let const.top = 4 * floor((20 + index * 55 / 15 + 40) / 4)
  alterparam tcstart = $&index
  alterparam modset = $&nearest
  reset
  dc temp $&top -40 -4
  let code = v(tcstart_code)
  let temperature = v(temperature)
  let imod = i(vmeas_n)
  wrdata tempco_{$&index}.txt code temperature imod
  let const.index = index + 1
end
.endc
.end
