* ceilset as the tester sets it: 27 c, 3.3 v and 1.2 v, data high, modset 127, tcstart 0 and tcslope 15,
* with outp held at 1.0 v and the photodiode open by the deck. The trim is linear in its code, so the
* search starts on the line through both ends and then takes single steps towards 20.5 ma.
* The deck gives corner_vdd, corner_vcore, deck_data, deck_modset, deck_tcstart and deck_tcslope by
* .csparam, a btemperature source, and the total at outp in the string variable trim_total. The search
* keeps its vectors in the const plot and leaves that plot current, so the deck's own lets still land there.

setplot const
let trim_target = 20.5m
let trim_vdd = corner_vdd
let trim_vcore = corner_vcore
let trim_data = deck_data
let trim_modset = deck_modset
let trim_tcstart = deck_tcstart
let trim_tcslope = deck_tcslope
let trim_low = 0
let trim_high = 0
let trim_code = 0
let trim_here = 0
let trim_step = 0
let trim_direction = 1
let trim_trial = 0
let trim_next = 0
let trim_steps = 0
let trim_temp_c = 0
alterparam vdd = 3.3
alterparam vcore = 1.2
alterparam data = 1
alterparam modset = 127
alterparam tcstart = 0
alterparam tcslope = 15
reset
option temp=27
alter vceilset dc = 0
op
let const.trim_temp_c = v(temperature)
let const.trim_low = $trim_total
alter vceilset dc = 31
op
let const.trim_high = $trim_total
let const.trim_code = floor(31 * (trim_target - trim_low) / (trim_high - trim_low) + 0.5)
if trim_code gt 31
  let const.trim_code = 31
end
if trim_code lt 0
  let const.trim_code = 0
end
alter vceilset dc = $&trim_code
op
let const.trim_here = $trim_total
let const.trim_step = (trim_high - trim_low) / 31
if trim_here gt trim_target
  let const.trim_direction = -1
end
while trim_steps lt 31
  let const.trim_trial = trim_code + trim_direction
  if trim_trial gt 31
    break
  end
  if trim_trial lt 0
    break
  end
  alter vceilset dc = $&trim_trial
  op
  let const.trim_next = $trim_total
  let const.trim_step = abs(trim_next - trim_here)
  if abs(trim_next - trim_target) ge abs(trim_here - trim_target)
    break
  end
  let const.trim_code = trim_trial
  let const.trim_here = trim_next
  let const.trim_steps = trim_steps + 1
end
let ceilset_code = trim_code
let trim_ma = 1000 * trim_here
let trim_error_steps = abs(trim_here - trim_target) / trim_step
echo "trim_temp_c = $&trim_temp_c"
echo "ceilset_code = $&ceilset_code"
echo "trim_ma = $&trim_ma"
echo "trim_error_steps = $&trim_error_steps"

* back to the deck's own supplies and codes, at the trimmed code
alterparam vdd = $&trim_vdd
alterparam vcore = $&trim_vcore
alterparam data = $&trim_data
alterparam modset = $&trim_modset
alterparam tcstart = $&trim_tcstart
alterparam tcslope = $&trim_tcslope
alterparam ceilset = $&trim_code
setplot const
