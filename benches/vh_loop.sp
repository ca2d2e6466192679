vh regulator loop gain, broken at the amplifier output

.include loop_fixture.inc
.include loads.inc
.include data_static.inc

* the latest start code and the flattest slope, so that 2 ma can be found at 105 c too
.param data=-1 tcstart=15 tcslope=0
vforce capc_force 0 1.2
rforce capc_force capc 1k
vatest atest 0 1.0
* current injection into the pass gate, open but for the second ac analysis
ivh_probe 0 xdut.vh_gate dc 0 ac 0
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
  save v(xdut.vh_gate) v(xdut.vh_amp) v.xdut.vvh_probe#branch v(temperature) i(vmeas_n)
  save v(xdut.vh) v(xdut.vbn) v(xdut.xpredriver.trv) v(xdut.xpredriver.trvs) v(xdut.xpredriver.tgt) v(xdut.xoutput.tail) v(vddc)
  save v(xdut.gp) v(xdut.gn) @n.xdut.xoutput.xmswp.nsg13_lv_nmos[ids] @n.xdut.xoutput.xmswn.nsg13_lv_nmos[ids] @n.xdut.xoutput.xmtail.nsg13_lv_nmos[vdss]

  op
  rusage totiter
  let imod_ma = 1e3 * i(vmeas_n)
  let vh_v = v(xdut.vh)
  let tail_v = v(xdut.xoutput.tail)
  let replica_v = v(xdut.xpredriver.trv)
  let target_v = v(xdut.xpredriver.tgt)
  let gate_v = v(xdut.vh_gate)
  let headroom_v = v(vddc) - v(xdut.vh)
  let tail_vdss_v = @n.xdut.xoutput.xmtail.nsg13_lv_nmos[vdss]
  let switch_vgs_v = v(xdut.vh) - v(xdut.xoutput.tail)
  let swing_v = v(xdut.gn) - v(xdut.gp)
  let off_share_pct = 100 * @n.xdut.xoutput.xmswp.nsg13_lv_nmos[ids] / @n.xdut.xoutput.xmswn.nsg13_lv_nmos[ids]
  echo "$name: imod_ma = $&imod_ma vh_v = $&vh_v tail_v = $&tail_v tail_vdss_v = $&tail_vdss_v"
  echo "$name: replica_v = $&replica_v target_v = $&target_v gate_v = $&gate_v headroom_v = $&headroom_v switch_vgs_v = $&switch_vgs_v"
  echo "$name: swing_v = $&swing_v off_share_pct = $&off_share_pct"

  * the pass gate's line is driven by the amplifier's output and loaded by ccomp and the pass device, so the
  * loop is read by double injection, as the ptat loop is
  alter @v.xdut.vvh_probe[acmag] = 1
  alter @ivh_probe[acmag] = 0
  ac dec 20 100 10g
  rusage totiter
  let voltage_ratio = -v(xdut.vh_amp) / v(xdut.vh_gate)
  let re = real(voltage_ratio)
  let im = imag(voltage_ratio)
  wrdata vh_{$name}_voltage.txt re im

  alter @v.xdut.vvh_probe[acmag] = 0
  alter @ivh_probe[acmag] = 1
  ac dec 20 100 10g
  rusage totiter
  let into_amplifier = v.xdut.vvh_probe#branch
  let current_ratio = into_amplifier / (1 - into_amplifier)
  let re = real(current_ratio)
  let im = imag(current_ratio)
  wrdata vh_{$name}_current.txt re im
  alter @ivh_probe[acmag] = 0
end
.endc
.end
