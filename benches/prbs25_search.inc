* modset nearest the target imod at outn with the data held low, at 27 c. each point is found from zero, so the
* code is foretold from the line through the two latest points, of either pattern, and a point is taken only at a
* code not yet read for this pattern. the first pattern reads code 64 first, the next starts from its line

* the line outlasts the pattern, so it is made once
if $?search_line eq 0
  let line_points = 0
  let last_code = 0
  let last_imod = 0
  let slope = 0
  set search_line
end
let best_code = -1
let best_imod = 0
let latest = -1
let earlier = -1
let reads = 0
let trial = 64
if line_points gt 0
  let trial = floor(last_code + (target - last_imod) / slope + 0.5)
end

alias op dc temp 27 27 1
while reads lt 4
  let const.trial = max(1, min(127, trial))
  if trial eq latest
    break
  end
  if trial eq earlier
    break
  end
  alterparam modset = $&trial
  reset
  op
  let const.reads = reads + 1
  let const.earlier = latest
  let const.latest = trial
  if best_code lt 0
    let const.best_code = trial
    let const.best_imod = i(vmeas_n)
  end
  if abs(i(vmeas_n) - target) lt abs(best_imod - target)
    let const.best_code = trial
    let const.best_imod = i(vmeas_n)
  end

  * slope through the two latest points, or through zero from the first alone
  if line_points eq 0
    let const.slope = i(vmeas_n) / trial
  end
  if line_points gt 0
    if trial ne last_code
      let const.slope = (i(vmeas_n) - last_imod) / (trial - last_code)
    end
  end
  let const.line_points = line_points + 1
  let const.last_code = trial
  let const.last_imod = i(vmeas_n)
  let const.trial = floor(last_code + (target - last_imod) / slope + 0.5)
end
unalias op

let code = best_code
let imod = best_imod
let modset_error_pct = 100 * abs(imod / target - 1)
echo "modset_code = $&code"
echo "modset_reads = $&reads"
echo "modset_error_pct = $&modset_error_pct"
