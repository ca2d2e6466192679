modulation reference loop gain, broken at the reference unit's gate

.include loop_fixture.inc
.include loads.inc
.include data_static.inc

* the latest start code and the flattest slope, so that 2 ma can be found at 105 c too
.param data=-1 tcstart=15 tcslope=0
vforce capc_force 0 1.2
rforce capc_force capc 1k
vatest atest 0 1.0
btemperature temperature 0 v=temper
rtemperature temperature 0 1k

.options method=gear reltol=1e-4 rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
let target = 2m
.include modset_bracket.inc

* imod at 2 ma (low), then modset 127, where imod stands at the clamp or the dac's top
set name = low
foreach case 0 1
  if $case eq 1
    alterparam modset = 127
    set name = clamp
  end
  reset
  option noopiter
  save v(xdut.vbn) v(xdut.vbnref) v(xdut.imodref) v(xdut.xoutput.dref) v(xdut.xoutput.tref) v(xdut.xoutput.tail) v(temperature) i(vmeas_n)

  op
  rusage totiter
  let imod_ma = 1e3 * i(vmeas_n)
  let vbn_v = v(xdut.vbn)
  let imodref_v = v(xdut.imodref)
  let drain_v = v(xdut.xoutput.dref)
  let unit_drain_v = v(xdut.xoutput.tref)
  let tail_v = v(xdut.xoutput.tail)
  echo "$name: imod_ma = $&imod_ma vbn_v = $&vbn_v imodref_v = $&imodref_v"
  echo "$name: drain_v = $&drain_v unit_drain_v = $&unit_drain_v tail_v = $&tail_v"

  * the probe drives the unit's gate, whose load is a fraction of vbn's, so one voltage injection reads the loop
  alter @v.xdut.vmodref_probe[acmag] = 1
  ac dec 20 100 10g
  rusage totiter
  let gain = -v(xdut.vbn) / v(xdut.vbnref)
  let re = real(gain)
  let im = imag(gain)
  wrdata modref_{$name}.txt re im
  alter @v.xdut.vmodref_probe[acmag] = 0
end
.endc
.end
