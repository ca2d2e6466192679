test pin against one hundredth of the selected current, each selection entered over tck and tdi

.include fixture.inc
.include loads.inc
.include data_static.inc

* capc forced through 100 ohm sets the bias and settles within microseconds of a change of force. data low, so
* imod flows in outn
.param data=-1 tcslope=15 modset=40 tcstart=15 force=0.9
.csparam deck_vcore={vcore}
vforce capc_force 0 {force}
rforce capc_force capc 100
vatest atest 0 1.0
btemperature temperature 0 v=temper
rtemperature temperature 0 1k

.options method=gear reltol=1e-4 klu rshunt=1e12
* order 1 in the force sweep, where order 2 finds more of its points from zero
.options maxord=1
* gmin stepped by 6 rather than 10, since with 10 the force sweep's first point of mismatch draw 13 failed from
* zero in every fallback once the loop probes left the macro's levels
.options gminfactor=6
.control
set wr_singlescale
set wr_vecnames
save i(vmeas_p) i(vmeas_n) i(vatest) v(temperature)

* one transient holds every case, at the corner's own temperature. after the key, 0001 reads the bias at 10 and
* 1 ma, 0010 the modulation at the 2 ma code and at 127, and 0100 and 1100 the compensation on test taps a and b
* at tcslope 0 and modset 0. each reading ends its settling time and is read again 1 us earlier. tap b settles
* longest, since where its loop is open its current only fades. these vectors are made ahead of every analysis,
* so that they outlast each analysis's own plot
let settle = vector(6)
let settle[0] = 3u
let settle[1] = 10u
let settle[2] = 5u
let settle[3] = 5u
let settle[4] = 10u
let settle[5] = 40u
let reads = vector(6)
let reads[0] = 300n + settle[0]
let reads[1] = reads[0] + settle[1]
let reads[2] = reads[1] + 100n + settle[2]
let reads[3] = reads[2] + settle[3]
let reads[4] = reads[3] + 100n + settle[4]
let reads[5] = reads[4] + 40n + settle[5]
let forces = vector(2)
let force_points = vector(6)
let modset_points = vector(14)
let tcslope_points = vector(6)
let first_out = 0
let low_code = 0

* the first command follows the key, 0010 and 0100 start 100 ns after the change of code before them, and 1100
* follows the reading of tap a
let starts = vector(4)
let starts[0] = 260n
let starts[1] = reads[1] + 100n
let starts[2] = reads[3] + 100n
let starts[3] = reads[4]
compose stream values 1 1 0 0 0 0 1 1 1 0 1 0 0 1 0 1 0 0 0 1 0 0 1 0 0 1 0 0 1 1 0 0
let level = deck_vcore

* every point from zero goes straight to gmin stepping, since direct newton never finds the whole driver's
* point from zero and its diverging iterates cost more than the gmin steps that follow
option noopiter

* forces for 10 and 1 ma of bias, from the ceiling down, in steps fine enough for the bias's turn-on near 1 ma
echo "analysis force_sweep"
dc vforce 0.9 0.45 -0.002
let points = length(v(temperature))
echo "force sweep: $&points points"
rusage totiter
meas dc force_high when i(vmeas_p)=10m
meas dc force_low when i(vmeas_p)=1m
let forces[0] = force_high
let forces[1] = force_low
let const.first_out = i(vmeas_n)[0]

* modulation code for 2 ma, from the line through codes 40 (the sweep's first point) and 13, because above its
* knee the compensation adds a share that does not scale with the code
alter vmodset_offset dc = -27
echo "analysis code_13"
op
echo "modulation at code 13"
rusage totiter
let const.low_code = floor(13 + 27 * (2m - i(vmeas_n)) / (first_out - i(vmeas_n)) + 0.5)
if low_code lt 0
  let const.low_code = 0
end
echo "low_code = $&low_code"
alter vmodset_offset dc = 0

* force and codes change as the reading before them ends, the codes within 1 ps, so that the codes between pass
* inside one time step
let force_points[0] = 0
let force_points[1] = forces[0]
let force_points[2] = reads[0]
let force_points[3] = forces[0]
let force_points[4] = reads[0] + 100n
let force_points[5] = forces[1]
let force_start = forces[0]
alter vforce dc = $&force_start
alter @vforce[pwl] = force_points
let modset_points[0] = 0
let modset_points[1] = 0
let modset_points[2] = reads[1]
let modset_points[3] = 0
let modset_points[4] = reads[1] + 1p
let modset_points[5] = low_code - 40
let modset_points[6] = reads[2]
let modset_points[7] = low_code - 40
let modset_points[8] = reads[2] + 1p
let modset_points[9] = 87
let modset_points[10] = reads[3]
let modset_points[11] = 87
let modset_points[12] = reads[3] + 1p
let modset_points[13] = -40
alter @vmodset_offset[pwl] = modset_points
let tcslope_points[0] = 0
let tcslope_points[1] = 15
let tcslope_points[2] = reads[3]
let tcslope_points[3] = 15
let tcslope_points[4] = reads[3] + 1p
let tcslope_points[5] = 0
alter @vtcslope[pwl] = tcslope_points

* key c3a5 and the four commands, msb first, one bit a 10 ns period of tck. tdi changes as tck falls, 5 ns
* before tck rises, and has corners only where it changes, because every corner costs the whole driver a few time
* steps
let bits = length(stream)
let tck_points = vector(8*bits + 2)
let tdi_points = vector(4*bits + 2)
let tck_points[0] = 0
let tck_points[1] = 0
let tdi_points[0] = 0
let tdi_points[1] = 0
let previous = 0
let corners = 2
let index = 0
while index lt bits
  let start = 100n + 10n*index
  if index ge 16
    let command = floor((index - 16) / 4)
    let start = starts[command] + 10n*(index - 16 - 4*command)
  end
  let bit = stream[index]
  let tck_points[8*index + 2] = start + 5n
  let tck_points[8*index + 3] = 0
  let tck_points[8*index + 4] = start + 6n
  let tck_points[8*index + 5] = level
  let tck_points[8*index + 6] = start + 10n
  let tck_points[8*index + 7] = level
  let tck_points[8*index + 8] = start + 11n
  let tck_points[8*index + 9] = 0
  if bit ne previous
    let tdi_points[corners] = start
    let tdi_points[corners + 1] = previous*level
    let tdi_points[corners + 2] = start + 1n
    let tdi_points[corners + 3] = bit*level
    let corners = corners + 4
  end
  let previous = bit
  let index = index + 1
end
let last = corners - 1
let tdi_points = tdi_points[0,$&last]
alter @vtck[pwl] = tck_points
alter @vtdi[pwl] = tdi_points
let stop = reads[5] + 10n

* order 2 in the transient. xtrtol stays at 7, since looser values stopped runs on a time step too small
option maxord=2
set xtrtol=7
save i(vmeas_p) i(vmeas_n) i(vatest) v(temperature) v(xdut.sel0) v(xdut.sel1) v(xdut.sel2)
save @n.xdut.xoutput.xmswp.nsg13_lv_nmos[ids] @n.xdut.xoutput.xmswn.nsg13_lv_nmos[ids]
echo "analysis selection_transient"
tran 100n $&stop 0 1u
let points = length(v(temperature))
echo "selection transient: $&points points"
rusage totiter
let half = level / 2
let selection = (v(xdut.sel0) gt half) + 2*(v(xdut.sel1) gt half) + 4*(v(xdut.sel2) gt half)
let index = 0
foreach case bias_high bias_low mod_low mod_high tap_a tap_b
  let late = reads[index]
  let early = late - 1u
  set output = i(vmeas_n)
  if index lt 2
    set output = i(vmeas_p)
  end
  meas tran {$case}_out find $output at=$&late
  meas tran {$case}_out_early find $output at=$&early
  meas tran {$case}_pin find i(vatest) at=$&late
  meas tran {$case}_pin_early find i(vatest) at=$&early
  meas tran {$case}_select find selection at=$&late
  let index = index + 1
end

* the off switch's share of imod at the 2 ma code, data low, so the off switch is the outp side
let mod_low_read = reads[2]
meas tran off_switch_a find @n.xdut.xoutput.xmswp.nsg13_lv_nmos[ids] at=$&mod_low_read
meas tran on_switch_a find @n.xdut.xoutput.xmswn.nsg13_lv_nmos[ids] at=$&mod_low_read
let off_switch_pct = 100 * off_switch_a / on_switch_a
echo "off_switch_pct = $&off_switch_pct"
let analysis_temp = v(temperature)[0]
echo "analysis_temp = $&analysis_temp"
.endc
.end
