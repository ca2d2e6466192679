* modset nearest the target imod in outn, with the deck's data held low and its target given. imod rises with the
* code, so the search stops as soon as two adjacent codes bracket the target. the first trial is the code that
* 0.163 ma a code foretells (typical, 27 c), the second the code in proportion to the first one's imod, and each
* later one lies on the line through the last two, inside the bracket. each trial is an operating point of its
* own, because a code step loses a dc sweep's continuation and costs as much as a point from zero. the deck
* resets before its next analysis

setplot const
let code = 0
let imod = 0
let modset_error_pct = 0
let modset_low = -1
let modset_low_imod = 0
let modset_high = 128
let modset_high_imod = 0
let modset_trial = floor(target / 0.163m + 0.5)
if modset_trial gt 127
  let modset_trial = 127
end
if modset_trial lt 0
  let modset_trial = 0
end
let modset_last = 0
let modset_last_imod = 0
let modset_next = 0
let modset_here = 0
let modset_trials = 0

while modset_trials lt 12
  alterparam modset = $&modset_trial
  reset
  option noopiter
  op
  rusage totiter
  let const.modset_here = i(vmeas_n)
  let const.modset_trials = modset_trials + 1
  if modset_here lt target
    if modset_trial gt modset_low
      let const.modset_low = modset_trial
      let const.modset_low_imod = modset_here
    end
  else
    if modset_trial lt modset_high
      let const.modset_high = modset_trial
      let const.modset_high_imod = modset_here
    end
  end
  if modset_high - modset_low le 1
    break
  end

  * next trial
  let const.modset_next = modset_trial + 1
  if modset_here gt target
    let const.modset_next = modset_trial - 1
  end
  if modset_trials eq 1
    if modset_here gt 0
      let const.modset_next = floor(modset_trial * target / modset_here + 0.5)
    end
  else
    if (modset_here - modset_last_imod) * (modset_trial - modset_last) gt 0
      let const.modset_next = floor(modset_trial + (target - modset_here) * (modset_trial - modset_last) / (modset_here - modset_last_imod) + 0.5)
    end
  end
  if modset_next le modset_low
    let const.modset_next = modset_low + 1
  end
  if modset_next ge modset_high
    let const.modset_next = modset_high - 1
  end
  let const.modset_last = modset_trial
  let const.modset_last_imod = modset_here
  let const.modset_trial = modset_next
end
if modset_high - modset_low gt 1
  echo "modset search: no two adjacent codes bracket the target after $&modset_trials trials"
  quit 1
end

* nearer end of the bracket; codes -1 and 128 stand for a target outside the dac's range
let const.code = modset_low
let const.imod = modset_low_imod
if modset_low lt 0
  let const.code = modset_high
  let const.imod = modset_high_imod
else
  if modset_high lt 128
    if abs(modset_high_imod - target) lt abs(modset_low_imod - target)
      let const.code = modset_high
      let const.imod = modset_high_imod
    end
  end
end
let const.modset_error_pct = 100 * abs(const.imod / target - 1)
echo "modset_code = $&const.code"
echo "modset_error_pct = $&const.modset_error_pct"
alterparam modset = $&const.code
