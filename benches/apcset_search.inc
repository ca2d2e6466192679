* apcset as the tester sets it for 2 mw of light: 27 c, 3.3 v and 1.2 v, with the deck's data, responsivity and
* trimmed ceilset. The loop holds the monitor current at the code's target, so the light is nearly linear in the
* code, and the search starts from the deck's nominal code, moves to the code that this die's gain foretells and
* then takes single steps towards 2 mw. The deck keeps its own supplies and responsivity in apc_vdd, apc_vcore and
* apc_resp, taken before any reset, since a reset evaluates every .csparam again with the altered parameters, and
* saves v(light). The search leaves the const plot current, so the deck's own lets still land there.

setplot const
let apc_target = 2m
let apc_trial = floor((apc_resp * apc_target - 50u) / 37.1u + 0.5)
let apc_here = 0
let apc_next = 0
let apc_gain = 0
let apc_step = 0
let apc_direction = 1
let apc_steps = 0
let apc_code_found = 0
let apc_trim_mw = 0
let apc_trim_steps = 0
alterparam vdd = 3.3
alterparam vcore = 1.2
reset
option temp=27
alter vapcset dc = $&apc_trial
op
let const.apc_here = v(light)
let const.apc_gain = apc_here / (50u + 37.1u * apc_trial)
let const.apc_code_found = floor((apc_target / apc_gain - 50u) / 37.1u + 0.5)
if apc_code_found gt 31
  let const.apc_code_found = 31
end
if apc_code_found lt 0
  let const.apc_code_found = 0
end
if apc_code_found ne apc_trial
  alter vapcset dc = $&apc_code_found
  op
  let const.apc_here = v(light)
end
let const.apc_step = apc_gain * 37.1u
if apc_here gt apc_target
  let const.apc_direction = -1
end
while apc_steps lt 31
  let const.apc_trial = apc_code_found + apc_direction
  if apc_trial gt 31
    break
  end
  if apc_trial lt 0
    break
  end
  alter vapcset dc = $&apc_trial
  op
  let const.apc_next = v(light)
  let const.apc_step = abs(apc_next - apc_here)
  if abs(apc_next - apc_target) ge abs(apc_here - apc_target)
    break
  end
  let const.apc_code_found = apc_trial
  let const.apc_here = apc_next
  let const.apc_steps = apc_steps + 1
end
let const.apc_trim_mw = 1000 * apc_here
let const.apc_trim_steps = abs(apc_here - apc_target) / apc_step
echo "apcset_code = $&apc_code_found"
echo "apc_trim_mw = $&apc_trim_mw"
echo "apc_trim_steps = $&apc_trim_steps"

* back to the deck's own supplies, at the trimmed code
alterparam vdd = $&apc_vdd
alterparam vcore = $&apc_vcore
alterparam apcset = $&apc_code_found
setplot const
