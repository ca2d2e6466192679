supply and enable sequences: vddc late, absent and dropped with en high, en rising on settled supplies

.include fixture.inc
.include loads.inc
.include data_static.inc

.param data=-1 vddc_start=0
.csparam corner_vdd={vdd} corner_vcore={vcore}
.csparam deck_data={data} deck_modset={modset} deck_tcstart={tcstart} deck_tcslope={tcslope} deck_apcset={apcset}
xpd vlaser mpd light photodiode resp={resp}
ccapc capc 0 10n
vatest atest 0 1.0
btemperature temperature 0 v=temper
rtemperature temperature 0 1k

* outp held at 1.0 v for the ceilset trim only
.param hold=1e12 resp=0.15
vtrim trim_hold 0 1.0
rtrim outp trim_hold {hold}

* holds capc at the power-control loop's settled point through each transient's operating point, and lets go at
* 1 ns, so that every case starts with the bias where the loop keeps it. vsettle_on is 0 until that point is found
vsettled settled 0 0
vsettle_on settle_on 0 0
bsettle capc 0 i=v(settle_on) * (time < 1n ? 1 : 0) * (v(capc) - v(settled))

.options method=gear reltol=1e-4 rshunt=1e12
.control
* every sg13_lv terminal, written after each analysis for the thin-oxide check of the post
.include ../build/lv_nodes.inc
set wr_vecnames
set wr_singlescale
save i(vmeas_p) i(vmeas_n) i(vtrim) v(capc) v(temperature)

* the corner's supplies, read before the trim, whose reset evaluates corner_vdd and corner_vcore again at the
* tester's supplies
let supply_vdd = corner_vdd
let supply_vcore = corner_vcore

* ceilset as the tester sets it, then every case on that die
set trim_total = "i(vmeas_p) - i(vtrim)"
alterparam hold = 1m
alterparam resp = 0
alterparam vddc_start = 1
.include ceilset_search.inc
alterparam hold = 1e12
alterparam resp = 0.15

* the trim's own points, every plot but const so far
let lv_index = 0
foreach plot $plots
  if lv_index gt 0
    setplot $plot
    wrdata lv_trim_$plot $lv_nodes
    echo "lv_data lv_trim_$plot trim point $plot at 27 C"
  end
  let const.lv_index = lv_index + 1
end
setplot const

* the fast corner, the only one at 3.6 v, has no hot corner of its own, so its cases also run at 105 c
let passes = 1
if supply_vdd gt 3.45
  let passes = 2
end
let capc_settled = 0
let settled_total_ma = 0
let case_temp_c = 0
let atest_ua = 0
let peak_ma = 0
let vbn_v = 0
let overshoot_ma = -1
let ptat_share = 1e3
let peak_hot_ma = -1
let select_controller = 0
let select_shifters = 0
let case_atest_ua = 0
let case_peak_ma = 0
let case_vbn_v = 0
let case_total_ma = 0
let case_overshoot_ma = 0
let case_ptat = 0
let apc_code = 0
let stepped = 0
let enable_end = 0

* vddc for the late case followed by the drop: late by 100 us, settled at 101 us, down from 151 to 152 us and
* back from 181 to 182 us. each edge gets a vertex every 20 ns, because the glitch on atest near 0.9 v of vddc
* lasts about 0.3 ns and a 1 us step cap alone read it 3 to 7 % low
compose edge_at values 100.001u 151u 181u
compose edge_from values 0 1 0
let edge_vertices = 51
let vddc_wave = 0 * vector(2 + 6 * edge_vertices)
let edge = 0
let slot = 2
while edge lt 3
  let vertex = 0
  while vertex lt edge_vertices
    let share = edge_from[edge] + (1 - 2 * edge_from[edge]) * vertex / 50
    let vddc_wave[slot] = edge_at[edge] + 20n * vertex
    let vddc_wave[slot + 1] = supply_vcore * share
    let slot = slot + 2
    let vertex = vertex + 1
  end
  let edge = edge + 1
end

* modset_offset steps of 1 ps, which pass the codes between inside one time step, and the code pins' lines then give
* each bit about 2 ns. with en high, codes 0, 8 and 127 in a transient of their own from code 0's own point, each held
* until the power-control loop has brought the total and the lv nodes to their new levels. at 8, midp in output_stage
* takes about 200 us at slow_cold, and at 127 the total climbs to the ceiling clamp, which takes about 300 us at
* typical and more at slow_cold. with en low, at the start of the enable case, codes 0, 8 and 127 for 5 us each and 40
* again for 10 us before en rises at 27 us, since 40 settles slowest
compose high_codes values 0 8 127
let high_holds = vector(3)
let high_at = 0 * vector(3)
let high_wave = 0 * vector(10)
compose low_codes values 0 8 127 40
compose low_at values 2u 7u 12u 17u
compose low_holds values 5u 5u 5u 10u
let en_rise = 27u

* each code with en low also gets a vertex at nine tenths of its hold, which puts a point in the last fifth that the
* thin-oxide check reads under the enable case's 5 us step cap
let low_wave = 0 * vector(2 + 6 * 4)
let step = 0
while step lt 4
  let low_wave[2 + 6 * step] = low_at[step]
  let low_wave[3 + 6 * step] = low_wave[1 + 6 * step]
  let low_wave[4 + 6 * step] = low_at[step] + 1p
  let low_wave[5 + 6 * step] = low_codes[step] - 40
  let low_wave[6 + 6 * step] = low_at[step] + 0.9 * low_holds[step]
  let low_wave[7 + 6 * step] = low_codes[step] - 40
  let step = step + 1
end
let code_drift_ma = 0

foreach pass 0 1
  if $pass lt passes
    if $pass = 1
      set tag = "hot_"
    else
      set tag = ""
    end

    * at 105 c the total sits at the ceiling clamp and settles within 10 us of each code step, so the hot pass
    * holds each code 20 us
    setplot const
    let high_holds[0] = 20u
    let high_holds[1] = 250u
    let high_holds[2] = 450u
    if $pass = 1
      let high_holds = 20u + 0 * high_holds
    end
    let high_at[1] = high_holds[0]
    let high_at[2] = high_at[1] + high_holds[1]
    let high_wave[1] = high_codes[0] - 40
    let step = 1
    while step lt 3
      let high_wave[4 * step - 2] = high_at[step]
      let high_wave[4 * step - 1] = high_codes[step - 1] - 40
      let high_wave[4 * step] = high_at[step] + 1p
      let high_wave[4 * step + 1] = high_codes[step] - 40
      let step = step + 1
    end
    let high_end = high_at[2] + high_holds[2]

    * the settled point, with both supplies on
    alterparam vddc_start = 1
    reset
    if $pass = 1
      option temp=105
    end
    op
    let const.case_temp_c = v(temperature)
    echo "lv_data lv_{$tag}settled settled point at $&case_temp_c C"
    wrdata lv_{$tag}settled $lv_nodes
    let const.capc_settled = v(capc)
    let const.settled_total_ma = 1e3 * (i(vmeas_p) + i(vmeas_n))
    echo "{$tag}settled_temp_c = $&case_temp_c"
    echo "{$tag}capc_settled = $&capc_settled"
    echo "{$tag}settled_total_ma = $&settled_total_ma"
    rusage totiter
    alterparam vddc_start = 0
    reset
    if $pass = 1
      option temp=105
    end
    alter vsettled dc = $&capc_settled
    alter vsettle_on dc = 1
    * a reset keeps the saved nodes but not a device's saved parameter, and a save after it starts the list again,
    * so the whole list is given here. a case whose point falls back to ngspice's transient one can leave the ptat
    * loop at zero current, so each case reports its ptat current as a share of 10 ua at 27 c
    save $lv_nodes
    save i(vmeas_p) i(vmeas_n) i(vatest) v(capc) v(temperature) v(xdut.vbn)
    save v(xdut.xtest.q0) v(xdut.xtest.q1) v(xdut.xtest.q2) @n.xdut.xmodulation.xptat.xmoc8.nsg13_hv_pmos[ids]

    * vddc late, run until 50 us after it has settled, then dropped and back with vdda and en up. the cases alter
    * their sources without a reset, since each transient finds its own point from zero anyway
    alter @vddc[pwl] = vddc_wave
    tran 100n 232u 0 1u
    let points = length(time)
    echo "{$tag}late and drop cases: $&points points"
    rusage totiter
    let total = i(vmeas_p) + i(vmeas_n)
    let iptat = abs(@n.xdut.xmodulation.xptat.xmoc8.nsg13_hv_pmos[ids])
    let iptat_nominal = 10u * (v(temperature)[0] + 273.15) / 300.15
    let const.case_temp_c = v(temperature)[0]
    echo "lv_data lv_{$tag}late late and drop cases at $&case_temp_c C"
    wrdata lv_{$tag}late $lv_nodes
    let late = time lt 151u
    let late_end = vecmax(late * vector(points))
    let const.case_atest_ua = 1e6 * vecmax(abs(i(vatest)) * late)
    let const.case_peak_ma = 1e3 * vecmax(total * late)
    let const.case_vbn_v = vecmax(v(xdut.vbn) * late)
    let const.case_total_ma = 1e3 * total[late_end]
    let const.case_ptat = iptat[late_end] / iptat_nominal
    set case = late
    .include sequence_case.inc
    let hold_start = edge_at[0] + 1u
    let hold_end = late_end
    .include sequence_hold.inc
    let drop = time ge 151u
    let drop_end = points - 1
    let const.case_atest_ua = 1e6 * vecmax(abs(i(vatest)) * drop)
    let const.case_peak_ma = 1e3 * vecmax(total * drop)
    let const.case_vbn_v = vecmax(v(xdut.vbn) * drop)
    let const.case_total_ma = 1e3 * total[drop_end]
    let const.case_ptat = iptat[drop_end] / iptat_nominal
    set case = drop
    .include sequence_case.inc
    let hold_start = edge_at[2] + 1u
    let hold_end = drop_end
    .include sequence_hold.inc

    * code 40 with en high, the last 10 us of the drop case
    let code_start = 222u
    let code_value = 40
    let code_hold = 10u
    set code_state = high
    set code_file = lv_{$tag}late
    .include sequence_code.inc

    * the selection after vddc is back, in the controller and in the level shifters at vdda
    let bits = (v(xdut.sel0)[drop_end] gt supply_vcore / 2) + 2 * (v(xdut.sel1)[drop_end] gt supply_vcore / 2)
    let bits = bits + 4 * (v(xdut.sel2)[drop_end] gt supply_vcore / 2)
    let shifted = (v(xdut.xtest.q0)[drop_end] gt supply_vdd / 2) + 2 * (v(xdut.xtest.q1)[drop_end] gt supply_vdd / 2)
    let shifted = shifted + 4 * (v(xdut.xtest.q2)[drop_end] gt supply_vdd / 2)
    echo "selection read after vddc is back at $&case_temp_c C: controller $&bits, level shifters $&shifted"
    if bits gt const.select_controller
      let const.select_controller = bits
    end
    if shifted gt const.select_shifters
      let const.select_shifters = shifted
    end

    * codes with en high, stepped only upward from code 0's own point with capc free, since the power-control
    * amplifier's recovery from a full slew after a step down from 40 stopped a transient on a timestep too small
    * at fast_cold and at typical. this transient is no sequence, so no case figure reads it, and its holds have no
    * fast edge, so it runs under a 2 us step cap
    alter vsettle_on dc = 0
    alter @vddc[pwl] = [ 0 $&supply_vcore 1 $&supply_vcore ]
    alter @vmodset_offset[pwl] = high_wave
    tran 100n $&high_end 0 2u
    let points = length(time)
    echo "{$tag}codes with EN high: $&points points"
    rusage totiter
    let total = i(vmeas_p) + i(vmeas_n)
    let const.case_temp_c = v(temperature)[0]
    echo "lv_data lv_{$tag}codes codes with EN high at $&case_temp_c C"
    wrdata lv_{$tag}codes $lv_nodes
    set code_file = lv_{$tag}codes
    let step = 0
    while step lt 3
      let code_start = high_at[step]
      let code_value = high_codes[step]
      let code_hold = high_holds[step]
      .include sequence_code.inc
      let step = step + 1
    end
    alter vsettle_on dc = 1

    * vddc absent throughout
    alter @vddc[pwl] = [ 0 0 1 0 ]
    alter @vmodset_offset[pwl] = [ 0 0 1 0 ]
    tran 500n 150u 0 500n
    let points = length(time)
    echo "{$tag}absent case: $&points points"
    rusage totiter
    let total = i(vmeas_p) + i(vmeas_n)
    let iptat = abs(@n.xdut.xmodulation.xptat.xmoc8.nsg13_hv_pmos[ids])
    let const.case_temp_c = v(temperature)[0]
    echo "lv_data lv_{$tag}absent absent case at $&case_temp_c C"
    wrdata lv_{$tag}absent $lv_nodes
    let const.case_atest_ua = 1e6 * vecmax(abs(i(vatest)))
    let const.case_peak_ma = 1e3 * vecmax(total)
    let const.case_vbn_v = vecmax(v(xdut.vbn))
    let const.case_total_ma = 1e3 * total[points - 1]
    let const.case_ptat = iptat[points - 1] / (10u * (v(temperature)[0] + 273.15) / 300.15)
    set case = absent
    .include sequence_case.inc

    * supplies settled with en low, en rising at 27 us, then the power-control loop's soft start from the empty capc,
    * at the photodiode's lowest and highest responsivity, each with apcset for about 2 mw. the soft start takes 0.5 ms
    * at 105 c and up to 1.15 ms at slow_cold, so each run ends 2 ms after en, and its last total is the case's settled
    * one. the codes are stepped with en low at the lowest responsivity only, since the power-control loop is off there
    foreach responsivity 0.05 0.5
      if $responsivity lt 0.1
        set case = enable_low
        let const.stepped = 1
      else
        set case = enable_high
        let const.stepped = 0
      end
      let const.apc_code = floor(($responsivity * 2m - 50u) / 37.1u + 0.5)
      alterparam resp = $responsivity
      alterparam apcset = $&apc_code
      alterparam vddc_start = 1
      reset
      if $pass = 1
        option temp=105
      end
      save $lv_nodes
      save i(vmeas_p) i(vmeas_n) i(vatest) v(capc) v(temperature) v(xdut.vbn) v(light)
      save @n.xdut.xmodulation.xptat.xmoc8.nsg13_hv_pmos[ids]

      * a 5 us cap for the slow soft start, and en's waveform gets a vertex every 200 ns for 40 us after its edge,
      * which bounds the steps through the ptat generator's start-up, the vbg buffer's and the release. without the
      * vertices the run stopped there on a timestep too small in the ptat generator's npn, at typical under a 5 us
      * cap and at fast_cold under a 2 us one, and with them for 20 us alone the low case at slow_cold stopped 23 us
      * after the edge at vbg
      let const.enable_end = en_rise + 2m
      let en_wave = 0 * vector(4 + 2 * 200)
      let en_wave[2] = en_rise
      let en_wave[4] = en_rise + 10n
      let en_wave[5] = 1
      let vertex = 1
      while vertex lt 200
        let en_wave[4 + 2 * vertex] = en_rise + 200n * vertex
        let en_wave[5 + 2 * vertex] = 1
        let vertex = vertex + 1
      end
      alter @ven[pwl] = en_wave
      if stepped gt 0
        alter @vmodset_offset[pwl] = low_wave
      end
      tran 100n $&enable_end 0 5u
      let points = length(time)
      echo "{$tag}{$case} case: $&points points"
      rusage totiter
      let total = i(vmeas_p) + i(vmeas_n)
      let iptat = abs(@n.xdut.xmodulation.xptat.xmoc8.nsg13_hv_pmos[ids])
      let const.case_temp_c = v(temperature)[0]
      echo "lv_data lv_{$tag}{$case} enable case at $responsivity A/W and $&case_temp_c C"
      wrdata lv_{$tag}{$case} $lv_nodes
      echo "{$tag}{$case}_resp = $responsivity"
      echo "{$tag}{$case}_apcset = $&apc_code"

      * the figures leave out the code steps between 2 and 27 us
      let enable = (time lt low_at[0]) + (time ge en_rise)
      let const.case_atest_ua = 1e6 * vecmax(abs(i(vatest)) * enable)
      let const.case_peak_ma = 1e3 * vecmax(total * enable)
      let const.case_vbn_v = vecmax(v(xdut.vbn) * enable)
      let const.case_total_ma = 1e3 * total[points - 1]
      let const.case_ptat = iptat[points - 1] / (10u * (v(temperature)[0] + 273.15) / 300.15)
      let peak_light_mw = 1e3 * vecmax(v(light) * enable)
      let end_light_mw = 1e3 * v(light)[points - 1]
      let last_fifth = time ge (enable_end - 0.4m)
      let end_drift_ma = 1e3 * vecmax(abs(total - total[points - 1]) * last_fifth)
      let reached = (time ge en_rise) * ((1e3 * total) ge (const.case_total_ma - 0.1))
      let soft_start_us = 1e6 * (vecmin(time + 1 * (1 - reached)) - en_rise)
      echo "{$tag}{$case}_peak_light_mw = $&peak_light_mw"
      echo "{$tag}{$case}_light_mw = $&end_light_mw"
      echo "{$tag}{$case}_drift_ma = $&end_drift_ma"
      echo "{$tag}{$case}_soft_start_us = $&soft_start_us"
      .include sequence_case.inc

      * codes with en low
      if stepped gt 0
        set code_state = low
        set code_file = lv_{$tag}{$case}
        let step = 0
        while step lt 4
          let code_start = low_at[step]
          let code_value = low_codes[step]
          let code_hold = low_holds[step]
          .include sequence_code.inc
          let step = step + 1
        end
      end
    end
    alterparam resp = 0.15
    alterparam apcset = $&deck_apcset
    alter @ven[pwl] = [ 0 1 1 1 ]
  end
end

setplot const
echo "atest_ua = $&atest_ua"
echo "peak_ma = $&peak_ma"
echo "vbn_v = $&vbn_v"
echo "overshoot_ma = $&overshoot_ma"
echo "ptat_share = $&ptat_share"
if peak_hot_ma ge 0
  echo "peak_hot_ma = $&peak_hot_ma"
end
echo "drop_select_controller = $&select_controller"
echo "drop_select_shifters = $&select_shifters"
echo "code_drift_ma = $&code_drift_ma"
.endc
.end
