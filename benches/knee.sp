knee of the modulation current against its coded start temperature

.include fixture.inc
.include loads.inc
.include data_static.inc

* 6 ma at 27 c, data low so imod flows in outn
.param data=-1 tcslope=15 modset=40

* capc forced through 1 kohm, since the bias plays no part here and the closed loop slows every dc step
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
let index = 0
let top = 0

* npn13g2 operating points at the hot end
alterparam tcstart = 0
reset
dc temp 105 105 1
show q : vbe vbc > vce_hot.txt

* one sweep a start code, downward, which converges far faster than upward from the cold end
* the sweep starts 14 c above the coded temperature, where a knee would already fail its limit, or at 104 c
while index lt 16
  let const.top = 2 * floor((20 + index * 55 / 15 + 15) / 2)
  if top gt 104
    let const.top = 104
  end
  alterparam tcstart = $&index
  reset
  dc temp $&top -40 -2
  let code = v(tcstart_code)
  let temperature = v(temperature)
  let imod = i(vmeas_n)
  wrdata knee_{$&index}.txt code temperature imod
  if index eq 0
    show q : vbe vbc > vce_cold.txt
  end
  let const.index = index + 1
end
.endc
.end
