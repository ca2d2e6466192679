* ceilset as the tester sets it: 27 c, 3.3 v and 1.2 v, data high, modset 127, tcstart 0 and tcslope 15, with
* outp held at 1.0 v and the photodiode open by the deck. the deck gives corner_vdd, corner_vcore, deck_data,
* deck_modset, deck_tcstart and deck_tcslope by .csparam, a btemperature source, and the total at outp in the
* string variable trim_total. the search keeps its vectors in the const plot and leaves that plot current.
*
* the total rises with the code, and code 0 gives about 0.68 of code 31's total at typical and at slow_cold, so
* the second trial is foretold from code 31 alone. later trials lie on the line through the last two, inside the
* bracket, and the search stops once two adjacent codes bracket the target. each trial is an operating point
* from zero

setplot const
let trim_target = 20.5m
let trim_floor = 0.682
let trim_vdd = corner_vdd
let trim_vcore = corner_vcore
let trim_data = deck_data
let trim_modset = deck_modset
let trim_tcstart = deck_tcstart
let trim_tcslope = deck_tcslope
let trim_low = -1
let trim_low_total = 0
let trim_high = 32
let trim_high_total = 0
let trim_trial = 31
let trim_last = 0
let trim_last_total = 0
let trim_next = 0
let trim_here = 0
let trim_trials = 0
let trim_code = 0
let trim_total_found = 0
let trim_step = 0
let trim_temp_c = 0
alterparam vdd = 3.3
alterparam vcore = 1.2
alterparam data = 1
alterparam modset = 127
alterparam tcstart = 0
alterparam tcslope = 15
reset
option temp=27
option noopiter

while trim_trials lt 12
  alter vceilset dc = $&trim_trial
  op
  rusage totiter
  let const.trim_here = $trim_total
  let const.trim_trials = trim_trials + 1
  if trim_trials eq 1
    let const.trim_temp_c = v(temperature)
  end
  if trim_here lt trim_target
    if trim_trial gt trim_low
      let const.trim_low = trim_trial
      let const.trim_low_total = trim_here
    end
  else
    if trim_trial lt trim_high
      let const.trim_high = trim_trial
      let const.trim_high_total = trim_here
    end
  end
  if trim_high - trim_low le 1
    break
  end

  * next trial
  let const.trim_next = trim_trial + 1
  if trim_here gt trim_target
    let const.trim_next = trim_trial - 1
  end
  if trim_trials eq 1
    if trim_here gt 0
      let const.trim_next = floor(31 * (trim_target / trim_here - trim_floor) / (1 - trim_floor) + 0.5)
    end
  else
    if (trim_here - trim_last_total) * (trim_trial - trim_last) gt 0
      let const.trim_next = floor(trim_trial + (trim_target - trim_here) * (trim_trial - trim_last) / (trim_here - trim_last_total) + 0.5)
    end
  end
  if trim_next le trim_low
    let const.trim_next = trim_low + 1
  end
  if trim_next ge trim_high
    let const.trim_next = trim_high - 1
  end
  let const.trim_last = trim_trial
  let const.trim_last_total = trim_here
  let const.trim_trial = trim_next
end
if trim_high - trim_low gt 1
  echo "ceilset search: no two adjacent codes bracket the target after $&trim_trials trials"
  quit 1
end

* nearer end of the bracket, and the step between its two codes. codes -1 and 32 stand for a target outside
* the trim's range, where the step is the one next to the end
let const.trim_code = trim_low
let const.trim_total_found = trim_low_total
if trim_low lt 0
  let const.trim_code = trim_high
  let const.trim_total_found = trim_high_total
else
  if trim_high lt 32
    if abs(trim_high_total - trim_target) lt abs(trim_low_total - trim_target)
      let const.trim_code = trim_high
      let const.trim_total_found = trim_high_total
    end
  end
end
let const.trim_step = abs(trim_high_total - trim_low_total)
if trim_low lt 0
  alter vceilset dc = 1
  op
  rusage totiter
  let const.trim_step = abs($trim_total - trim_high_total)
end
if trim_high gt 31
  alter vceilset dc = 30
  op
  rusage totiter
  let const.trim_step = abs(trim_low_total - $trim_total)
end
setplot const
let ceilset_code = trim_code
let trim_ma = 1000 * trim_total_found
let trim_error_steps = abs(trim_total_found - trim_target) / trim_step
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
