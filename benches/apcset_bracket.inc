* apcset as the tester sets it for 2 mw of light: 27 c, 3.3 v and 1.2 v, with the deck's data, responsivity and
* trimmed ceilset. the loop holds the monitor current at the code's target, so the light is nearly linear in the
* code. the first trial is the deck's nominal code, the second the code that this die's gain foretells, and
* later ones lie on the line through the last two, inside the bracket. the search stops once two adjacent codes
* bracket 2 mw. the deck keeps its own supplies and responsivity in apc_vdd, apc_vcore and apc_resp, taken
* before any reset, and saves v(light). the search leaves the const plot current

setplot const
let apc_target = 2m
let apc_trial = floor((apc_resp * apc_target - 50u) / 37.1u + 0.5)
let apc_low = -1
let apc_low_light = 0
let apc_high = 32
let apc_high_light = 0
let apc_last = 0
let apc_last_light = 0
let apc_next = 0
let apc_here = 0
let apc_trials = 0
let apc_code_found = 0
let apc_light_found = 0
let apc_step = 0
let apc_trim_mw = 0
let apc_trim_steps = 0
if apc_trial gt 31
  let apc_trial = 31
end
if apc_trial lt 0
  let apc_trial = 0
end
alterparam vdd = 3.3
alterparam vcore = 1.2
reset
option temp=27
option noopiter

while apc_trials lt 12
  alter vapcset dc = $&apc_trial
  op
  rusage totiter
  let const.apc_here = v(light)
  let const.apc_trials = apc_trials + 1
  if apc_here lt apc_target
    if apc_trial gt apc_low
      let const.apc_low = apc_trial
      let const.apc_low_light = apc_here
    end
  else
    if apc_trial lt apc_high
      let const.apc_high = apc_trial
      let const.apc_high_light = apc_here
    end
  end
  if apc_high - apc_low le 1
    break
  end

  * next trial
  let const.apc_next = apc_trial + 1
  if apc_here gt apc_target
    let const.apc_next = apc_trial - 1
  end
  if apc_trials eq 1
    if apc_here gt 0
      let const.apc_next = floor((apc_target * (50u + 37.1u * apc_trial) / apc_here - 50u) / 37.1u + 0.5)
    end
  else
    if (apc_here - apc_last_light) * (apc_trial - apc_last) gt 0
      let const.apc_next = floor(apc_trial + (apc_target - apc_here) * (apc_trial - apc_last) / (apc_here - apc_last_light) + 0.5)
    end
  end
  if apc_next le apc_low
    let const.apc_next = apc_low + 1
  end
  if apc_next ge apc_high
    let const.apc_next = apc_high - 1
  end
  let const.apc_last = apc_trial
  let const.apc_last_light = apc_here
  let const.apc_trial = apc_next
end
if apc_high - apc_low gt 1
  echo "apcset search: no two adjacent codes bracket 2 mw after $&apc_trials trials"
  quit 1
end

* nearer end of the bracket, and the step between its two codes. codes -1 and 32 stand for a target outside
* the code's range, where the step is the one next to the end
let const.apc_code_found = apc_low
let const.apc_light_found = apc_low_light
if apc_low lt 0
  let const.apc_code_found = apc_high
  let const.apc_light_found = apc_high_light
else
  if apc_high lt 32
    if abs(apc_high_light - apc_target) lt abs(apc_low_light - apc_target)
      let const.apc_code_found = apc_high
      let const.apc_light_found = apc_high_light
    end
  end
end
let const.apc_step = abs(apc_high_light - apc_low_light)
if apc_low lt 0
  alter vapcset dc = 1
  op
  rusage totiter
  let const.apc_step = abs(v(light) - apc_high_light)
end
if apc_high gt 31
  alter vapcset dc = 30
  op
  rusage totiter
  let const.apc_step = abs(apc_low_light - v(light))
end
setplot const
let apc_trim_mw = 1000 * apc_light_found
let apc_trim_steps = abs(apc_light_found - apc_target) / apc_step
echo "apcset_code = $&apc_code_found"
echo "apc_trim_mw = $&apc_trim_mw"
echo "apc_trim_steps = $&apc_trim_steps"

* back to the deck's own supplies, at the trimmed code
alterparam vdd = $&apc_vdd
alterparam vcore = $&apc_vcore
alterparam apcset = $&apc_code_found
setplot const
