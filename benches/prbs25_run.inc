* one pattern at the code in weight, written to the table named in table. the search resets the circuit before
* each op, and a reset takes the temperature back to the corner's, so each of its points is a dc temperature sweep
* of one point at 27 c. modset is set for 10 ma of steady modulation at 27 c, imod - i_t, read as imod at outn
* with the data held low
setplot const
alterparam peset = $&weight
alterparam hold = -1
let target = 10m / (1 - 0.025 * weight)
.include prbs25_search.inc
let modset_temp_c = mean(v(temperature))
echo "modset_temp_c = $&modset_temp_c"

* pattern from the operating point with the data balanced, at the corner's temperature
alterparam modset = $&code
alterparam hold = 0
reset
save time i(vmeas_p) v(light) v(capc) v(temperature) i(vdda) i(vddc)
tran 5p 58n 0 40p

* the power-control amplifier must not rest at a rail
let capc_margin_v = vecmin(v(capc))
if deck_vdd - vecmax(v(capc)) lt capc_margin_v
  let capc_margin_v = deck_vdd - vecmax(v(capc))
end
echo "capc_margin_v = $&capc_margin_v"

let i_laser = i(vmeas_p)
let light = v(light)
let temp_c = v(temperature)
let idd = -i(vdda) - i(vddc)
set wr_singlescale
set wr_vecnames
wrdata $table i_laser light temp_c idd
