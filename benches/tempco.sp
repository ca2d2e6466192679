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
let coded = 0
let nearest = 0
let top = 0
let bottom = 0
let near_index = 0
let at_coded = 0
let corrected = 0
alterparam tcstart = 15
alterparam modset = 40
reset
dc temp 55 -40 -5
let const.warm = i(vmeas_n)[0] / 40
let const.cold = i(vmeas_n)[19] / 40

* each code at the modset nearest 6 ma at its coded temperature, swept down on a 2 c grid from 34 c above to 26 c
* below it. the knee's line is then fitted over the 6 c below coded - 20 c and not from -40 c, which keeps the run
* near its budget, because each temperature step of the whole driver costs about a second. the current at the knee
* is foretold from the ptat base 4 c below the coded temperature, 1 % up, and the sweep is run once more where
* that gives another modset
while index lt 16
  let const.coded = 20 + index * 55 / 15
  let const.nearest = floor(6m / (1.01 * (cold + (warm - cold) * (coded + 40) / 95)) + 0.5)
  let const.top = 2 * floor((coded + 34) / 2)
  let const.bottom = 2 * floor((coded - 26) / 2)
  if bottom lt -40
    let const.bottom = -40
  end
  let const.near_index = floor((top - coded) / 2 + 0.5)
  alterparam tcstart = $&index
  alterparam modset = $&nearest
  reset
  dc temp $&top $&bottom -2
  let const.at_coded = 1.01 * i(vmeas_n)[near_index + 2] * (coded + 273.15) / (coded - 4 + 273.15)
  let const.corrected = floor(nearest * 6m / at_coded + 0.5)
  if corrected ne nearest
    let const.nearest = corrected
    alterparam modset = $&nearest
    reset
    dc temp $&top $&bottom -2
  end
  let code = v(tcstart_code)
  let temperature = v(temperature)
  let imod = i(vmeas_n)
  wrdata tempco_{$&index}.txt code temperature imod
  echo "modset_$&index = $&nearest"
  let const.index = index + 1
end
.endc
.end
