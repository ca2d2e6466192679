* data low so imod flows in outn. modset is set for each code through its offset source
.param data=-1 tcslope=15 modset=40

* capc forced through 1 kohm, since the bias plays no part here and the closed loop slows every dc step
vforce capc_force 0 1.2
rforce capc_force capc 1k
vatest atest 0 1.0
btemperature temperature 0 v=temper
rtemperature temperature 0 1k

.options method=gear reltol=1e-4 klu rshunt=1e12
* order 1 leaves one stale state vector fewer for the first points of a sweep to be limited against
.options maxord=1
.control
* no transient fallback for a point that fails from zero: it never found a point of these sweeps, and after one
* that failed ngspice freed a bad pointer at the next analysis, so the deck could not stop with its own message
optran 1 1 1 0 10u 0
* direct newton has never found the whole driver's point from zero, and gmin stepping clears the iterate before it
* starts, so going to it at once takes the same path and saves up to 100 iterations a point. an .options card
* with noopiter did not take effect in this deck, the command does
option noopiter
set wr_singlescale
set wr_vecnames
save i(vmeas_n) v(temperature) v(tcstart_code)
* every npn13g2 is diode-connected with its emitter on vss, so these nodes are the collector-emitter voltages
save v(xdut.xmodulation.xptat.va) v(xdut.xmodulation.xptat.vqb) v(xdut.xmodulation.xtcc.vnd)

let index = 0
let coded = 0
let top = 0
let bottom = 0
let cold = 0
* 36 gives 6 ma at 27 c, so its ptat share at 20 c
let chosen = floor(36 * 300.15 / 293.15 + 0.5)
let sweeps = 0
let searching = 0
let missed = 0
let held = 0
let at_knee = 0
let corrected = 0
let point = 0
let last = 0
let count = 0
let sum_t = 0
let sum_i = 0
let sum_tt = 0
let sum_ti = 0
let slope = 0
let offset = 0
let ratio = 0
let ratio_warm = 0
let ratio_cold = 0
let found = 0
let knee_c = 0
let late = 0
let high = 0
let knee_ma = 0
let off_pct = 0
let foretold = 0
let base_code = 0
let base_slope = 0
let base_offset = 0
let base_late = 0
let shift = 0
let points = 0

* base current at 20 c, from one point at start code 15, whose compensation starts near 75 c. code 0's knee
* current is taken as 1 % over it, because the base is the same at every start code and code 0's own current
* at 20 c already climbs its knee
alter vtcstart dc = 15
let const.shift = chosen - 40
alter vmodset_offset dc = $&shift
dc temp 20 20 1
if length(v(temperature)) ne 1
  echo "knee: no operating point for the base current at 20 c"
  quit 1
end
echo "base at modset $&chosen, 20 c"
rusage totiter
let const.base_code = chosen
let const.base_slope = 0
let const.base_offset = i(vmeas_n)
let const.base_late = 0

* each code at the modset foretold for 6 ma at its knee from the line of the last searched code, read at this
* code's coded temperature shifted as that code's knee was, 1 % up. a code is swept down on a 2 c grid from 34 c
* above to 26 c below its coded temperature, the top raised where the last knee came late, and code 0 goes on to
* -40 c for the collector-emitter voltages. the knee is found here as the post finds it (1 % over the line fitted
* from the bottom of the code's own range to coded - 20 c). a knee current more than 2 % off 6 ma takes one more
* sweep at the modset that it foretells.
* a knee more than 12 c from its coded temperature fails the row whatever the modset, and leaves the tempco with no
* value, so from that code on every code is held at its first sweep and carried no further than its top
while index lt 16
  let const.coded = 20 + index * 55 / 15
  let const.top = 2 * floor((coded + 34 + late) / 2)
  let const.bottom = 2 * floor((coded - 26) / 2)
  let const.cold = bottom
  if index eq 0
    let const.cold = -40
  end
  let const.foretold = 1.01 * (base_slope * (coded + base_late) + base_offset)
  let const.chosen = floor(base_code * 6m / foretold + 0.5)
  * codes go to their sources, since a reset loads the circuit again and empties the states that a sweep starts from
  alter vtcstart dc = $&index
  let const.sweeps = 0
  let const.searching = 1
  while searching eq 1
    let const.shift = chosen - 40
    alter vmodset_offset dc = $&shift
    dc temp $&top $&cold -2
    let const.points = length(v(temperature))
    if points ne (top - cold) / 2 + 1
      echo "knee: the sweep of start code $&index stopped after $&points points"
      quit 1
    end
    echo "code $&index at modset $&chosen: $&points points"
    rusage totiter
    let const.sweeps = sweeps + 1

    * line through the code's own points from its bottom to coded - 20 c
    let const.last = length(v(temperature)) - 1
    while v(temperature)[last] lt bottom - 0.5
      let const.last = last - 1
    end
    let const.count = 0
    let const.sum_t = 0
    let const.sum_i = 0
    let const.sum_tt = 0
    let const.sum_ti = 0
    let const.point = last
    while point ge 0
      if v(temperature)[point] le coded - 20
        let const.count = count + 1
        let const.sum_t = sum_t + v(temperature)[point]
        let const.sum_i = sum_i + i(vmeas_n)[point]
        let const.sum_tt = sum_tt + v(temperature)[point] * v(temperature)[point]
        let const.sum_ti = sum_ti + v(temperature)[point] * i(vmeas_n)[point]
      end
      let const.point = point - 1
    end
    let const.slope = (count * sum_ti - sum_t * sum_i) / (count * sum_tt - sum_t * sum_t)
    let const.offset = (sum_i - slope * sum_t) / count

    * first point from the cold end 1 % over the line. a knee above the top counts from the top
    let const.found = 0
    let const.knee_c = top
    let const.at_knee = 0
    let const.ratio_cold = i(vmeas_n)[last] / (slope * v(temperature)[last] + offset) - 1
    let const.point = last - 1
    while point ge 0
      let const.ratio_warm = i(vmeas_n)[point] / (slope * v(temperature)[point] + offset) - 1
      if found eq 0
        if ratio_warm gt 0.01
          let const.ratio = (0.01 - ratio_cold) / (ratio_warm - ratio_cold)
          let const.at_knee = i(vmeas_n)[point + 1] + ratio * (i(vmeas_n)[point] - i(vmeas_n)[point + 1])
          let const.knee_c = v(temperature)[point + 1] + ratio * (v(temperature)[point] - v(temperature)[point + 1])
          let const.found = 1
        end
      end
      let const.ratio_cold = ratio_warm
      let const.point = point - 1
    end

    let const.searching = 0
    let const.missed = 0
    if abs(knee_c - coded) gt 12
      let const.missed = 1
    end
    if held eq 0
      if missed eq 1
        let const.held = 1
        echo "knee: start code $&index has its knee at $&knee_c c, more than 12 c from its coded $&coded c, so no code is searched again or carried past its top"
      end
    end
    if held eq 0
      if abs(at_knee / 6m - 1) gt 0.02
        if sweeps lt 2
          let const.corrected = floor(chosen * 6m / at_knee + 0.5)
          if corrected eq chosen
            let const.corrected = chosen + 1
            if at_knee gt 6m
              let const.corrected = chosen - 1
            end
          end
          let const.chosen = corrected
          let const.searching = 1
        end
      end
    end
  end
  if held eq 0
    if abs(at_knee / 6m - 1) gt 0.02
      let const.off_pct = (at_knee / 6m - 1) * 100
      echo "knee: start code $&index is $&off_pct % off 6 ma at its knee after $&sweeps sweeps"
    end
  end
  let code = v(tcstart_code)
  let temperature = v(temperature)
  let imod = i(vmeas_n)
  let vce_a = v(xdut.xmodulation.xptat.va)
  let vce_b = v(xdut.xmodulation.xptat.vqb)
  let vce_d = v(xdut.xmodulation.xtcc.vnd)
  let first_only = 0 * temperature + held
  wrdata knee_{$&index}.txt code temperature imod vce_a vce_b vce_d first_only

  * a late knee needs the sweep carried on past its top, on the same grid
  if held eq 0
    if knee_c + 30 gt top
      let const.high = 2 * floor((knee_c + 30) / 2) + 4
      let const.top = top + 2
      dc temp $&high $&top -2
      let const.points = length(v(temperature))
      if points ne (high - top) / 2 + 1
        echo "knee: the sweep above start code $&index stopped after $&points points"
        quit 1
      end
      echo "code $&index carried on: $&points points"
      rusage totiter
      let code = v(tcstart_code)
      let temperature = v(temperature)
      let imod = i(vmeas_n)
      let vce_a = v(xdut.xmodulation.xptat.va)
      let vce_b = v(xdut.xmodulation.xptat.vqb)
      let vce_d = v(xdut.xmodulation.xtcc.vnd)
      wrdata knee_{$&index}_high.txt code temperature imod vce_a vce_b vce_d
    end
  end
  let const.knee_ma = at_knee * 1000
  echo "modset_$&index = $&chosen"
  echo "knee_ma_$&index = $&knee_ma"
  echo "sweeps_$&index = $&sweeps"

  * the next code is foretold from this one's line and knee, and its top raised by as much as this knee came late
  if held eq 0
    let const.base_code = chosen
    let const.base_slope = slope
    let const.base_offset = offset
    let const.base_late = knee_c - coded
    let const.late = knee_c - coded
    if late lt 0
      let const.late = 0
    end
  end
  let const.index = index + 1
end
.endc
