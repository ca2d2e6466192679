* 6 ma at 27 c, data low so imod flows in outn
.param data=-1 tcslope=15 modset=36

* capc forced through 1 kohm, since the bias plays no part here and the closed loop slows every dc step
vforce capc_force 0 1.2
rforce capc_force capc 1k
vatest atest 0 1.0
btemperature temperature 0 v=temper
rtemperature temperature 0 1k

.options method=gear reltol=1e-4 klu rshunt=1e12
* order 1 leaves one stale state vector fewer for the first points of a sweep to be limited against
.options maxord=1
.control
set wr_singlescale
set wr_vecnames
save i(vmeas_n) v(temperature) v(tcstart_code)
* every npn13g2 is diode-connected with its emitter on vss, so these nodes are the collector-emitter voltages
save v(xdut.xmodulation.xptat.va) v(xdut.xmodulation.xptat.vqb) v(xdut.xmodulation.xtcc.vnd)
let index = 0
let top = 0
let bottom = 0

* collector-emitter voltages over the whole range, at the earliest code. the code is altered on its source, not
* by alterparam and reset, since a reset loads the circuit again and empties the state vectors that a sweep starts from
alter vtcstart dc = 0
dc temp 105 -40 -14.5
let code = v(tcstart_code)
let temperature = v(temperature)
let imod = i(vmeas_n)
let vce_a = v(xdut.xmodulation.xptat.va)
let vce_b = v(xdut.xmodulation.xptat.vqb)
let vce_d = v(xdut.xmodulation.xtcc.vnd)
wrdata vce_range.txt code temperature imod vce_a vce_b vce_d

* every code from 14 c above to 26 c below its coded temperature, swept downward, which converges far faster;
* each knee's line is fitted over that code's own points from 26 to 20 c below its coded temperature, and not from
* -40 c, because each temperature step of the whole driver costs about a second
while index lt 16
  let const.top = 2 * floor((20 + index * 55 / 15 + 14) / 2)
  let const.bottom = 2 * floor((20 + index * 55 / 15 - 26) / 2)
  alter vtcstart dc = $&index
  dc temp $&top $&bottom -2
  let code = v(tcstart_code)
  let temperature = v(temperature)
  let imod = i(vmeas_n)
  let vce_a = v(xdut.xmodulation.xptat.va)
  let vce_b = v(xdut.xmodulation.xptat.vqb)
  let vce_d = v(xdut.xmodulation.xtcc.vnd)
  wrdata knee_{$&index}.txt code temperature imod vce_a vce_b vce_d
  let const.index = index + 1
end
.endc
