* modset nearest the target imod in outn, from a guess at code 64 and then single steps

let code = 64
let imod = 0
let step = 1
let trial = 0
let steps = 0
let modset_error_pct = 0
alterparam modset = 64
reset
op
let const.code = floor(64 * target / i(vmeas_n) + 0.5)
if code gt 127
  let const.code = 127
end
if code lt 1
  let const.code = 1
end
alterparam modset = $&code
reset
op
let const.imod = i(vmeas_n)
if imod gt target
  let const.step = -1
end
while steps lt 8
  let const.trial = code + step
  if trial gt 127
    break
  end
  if trial lt 0
    break
  end
  alterparam modset = $&trial
  reset
  op
  if abs(i(vmeas_n) - target) ge abs(imod - target)
    break
  end
  let const.code = trial
  let const.imod = i(vmeas_n)
  let const.steps = steps + 1
end
let const.modset_error_pct = 100 * abs(imod / target - 1)
echo "modset_code = $&code"
echo "modset_error_pct = $&modset_error_pct"
alterparam modset = $&code
