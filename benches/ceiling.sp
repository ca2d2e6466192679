total sink current at the trimmed ceiling, and the modulation clamp

.include fixture.inc
.include data_static.inc

.param data=1 tcstart=0 tcslope=15 modset=127
.csparam corner_vdd={vdd} corner_vcore={vcore}
.csparam deck_data={data} deck_modset={modset} deck_tcstart={tcstart} deck_tcslope={tcslope}
vtrim outp 0 1.0
xdummy vlaser dummy_cathode vcsel_dummy
vmeas_n dummy_cathode outn 0
ccapc capc 0 10n
vatest atest 0 1.0
btemperature temperature 0 v=temper
rtemperature temperature 0 1k

.options method=gear reltol=1e-4 rshunt=1e12
.control
save i(vtrim) i(vmeas_n) v(temperature)
set trim_total = "-i(vtrim)"

.include ceilset_bracket.inc

* that code over temperature at the corner's supplies, swept down from the hot end, at pre-emphasis off and at
* its largest weight. in dc the delayed data equals the data, so the peak at outp is never seen there: the total
* is read as i(outp) + i(outn), ibias + imod + i_t in either data state, and the clamp as i(outn) with data low
* plus i(outn) with data high, imod + i_t. the figures live in the const plot, since each sweep's vectors go with
* its own plot, and are made there first, because a let through the plot's prefix only changes a vector
setplot const
let total_ma = 0
let reach_ma = 0
let clamp_imod_min_ma = 0
let clamp_imod_max_ma = 0
let total_tap_ma = 0
let reach_tap_ma = 0
let clamp_tap_min_ma = 0
let clamp_tap_max_ma = 0
let sweep_hot_c = 0
let sweep_cold_c = 0
foreach weight 0 7
  alterparam peset = $weight
  let pass_total_ma = 0
  let pass_reach_ma = 1e3
  let pass_clamp_min_ma = 1e3
  let pass_clamp_max_ma = 0

  * modset 127, data high
  alterparam modset = 127
  alterparam data = 1
  reset
  option noopiter
  dc temp 105 -40 -5
  rusage totiter
  let total = -i(vtrim) + i(vmeas_n)
  let outn_high = i(vmeas_n)
  set high_plot = $curplot
  let case_max_ma = 1000 * vecmax(total)
  let case_min_ma = 1000 * vecmin(total)
  echo "peset $weight modset 127 data high: total $&case_min_ma to $&case_max_ma ma"
  if case_max_ma gt const.pass_total_ma
    let const.pass_total_ma = case_max_ma
  end
  if case_min_ma lt const.pass_reach_ma
    let const.pass_reach_ma = case_min_ma
  end
  let const.sweep_hot_c = v(temperature)[0]
  let const.sweep_cold_c = v(temperature)[length(total) - 1]

  * modset 13, 2 ma at 27 c on the nominal step, because the subtracted copy's drain sits highest above its
  * diode at low codes
  alterparam modset = 13
  reset
  option noopiter
  dc temp 105 -40 -5
  rusage totiter
  let total = -i(vtrim) + i(vmeas_n)
  let case_max_ma = 1000 * vecmax(total)
  let case_min_ma = 1000 * vecmin(total)
  echo "peset $weight modset 13 data high: total $&case_min_ma to $&case_max_ma ma"
  if case_max_ma gt const.pass_total_ma
    let const.pass_total_ma = case_max_ma
  end
  if case_min_ma lt const.pass_reach_ma
    let const.pass_reach_ma = case_min_ma
  end

  * modset 127, data low, for the clamp
  alterparam modset = 127
  alterparam data = -1
  reset
  option noopiter
  dc temp 105 -40 -5
  rusage totiter
  let total = -i(vtrim) + i(vmeas_n)
  let imod = i(vmeas_n) + {$high_plot}.outn_high
  let case_max_ma = 1000 * vecmax(total)
  let case_min_ma = 1000 * vecmin(total)
  let clamp_max_ma = 1000 * vecmax(imod)
  let clamp_min_ma = 1000 * vecmin(imod)
  echo "peset $weight modset 127 data low: total $&case_min_ma to $&case_max_ma ma, imod + i_t $&clamp_min_ma to $&clamp_max_ma ma"
  if case_max_ma gt const.pass_total_ma
    let const.pass_total_ma = case_max_ma
  end
  if case_min_ma lt const.pass_reach_ma
    let const.pass_reach_ma = case_min_ma
  end
  if clamp_max_ma gt const.pass_clamp_max_ma
    let const.pass_clamp_max_ma = clamp_max_ma
  end
  if clamp_min_ma lt const.pass_clamp_min_ma
    let const.pass_clamp_min_ma = clamp_min_ma
  end

  * pre-emphasis off gives the rows of the 1.25 gb/s driver, and the largest weight the tap's own
  setplot const
  if $weight = 0
    let total_ma = pass_total_ma
    let reach_ma = pass_reach_ma
    let clamp_imod_min_ma = pass_clamp_min_ma
    let clamp_imod_max_ma = pass_clamp_max_ma
  else
    let total_tap_ma = pass_total_ma
    let reach_tap_ma = pass_reach_ma
    let clamp_tap_min_ma = pass_clamp_min_ma
    let clamp_tap_max_ma = pass_clamp_max_ma
  end
end

setplot const
echo "sweep_hot_c = $&sweep_hot_c"
echo "sweep_cold_c = $&sweep_cold_c"
echo "total_ma = $&total_ma"
echo "reach_ma = $&reach_ma"
echo "clamp_imod_min_ma = $&clamp_imod_min_ma"
echo "clamp_imod_max_ma = $&clamp_imod_max_ma"
echo "total_tap_ma = $&total_tap_ma"
echo "reach_tap_ma = $&reach_tap_ma"
echo "clamp_tap_min_ma = $&clamp_tap_min_ma"
echo "clamp_tap_max_ma = $&clamp_tap_max_ma"
.endc
.end
