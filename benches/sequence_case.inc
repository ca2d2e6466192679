* one case's figures from the case vectors in the const plot, and the worst over every case so far. The deck sets
* tag and case
let const.case_overshoot_ma = case_peak_ma - case_total_ma
echo "{$tag}{$case}_temp_c = $&case_temp_c"
echo "{$tag}{$case}_atest_ua = $&case_atest_ua"
echo "{$tag}{$case}_peak_ma = $&case_peak_ma"
echo "{$tag}{$case}_total_ma = $&case_total_ma"
echo "{$tag}{$case}_overshoot_ma = $&case_overshoot_ma"
echo "{$tag}{$case}_vbn_v = $&case_vbn_v"
echo "{$tag}{$case}_ptat = $&case_ptat"
if case_atest_ua gt atest_ua
  let const.atest_ua = case_atest_ua
end
if case_peak_ma gt peak_ma
  let const.peak_ma = case_peak_ma
end
if case_vbn_v gt vbn_v
  let const.vbn_v = case_vbn_v
end
if case_overshoot_ma gt overshoot_ma
  let const.overshoot_ma = case_overshoot_ma
end
if case_ptat lt ptat_share
  let const.ptat_share = case_ptat
end
if case_temp_c gt 100
  if case_peak_ma gt peak_hot_ma
    let const.peak_hot_ma = case_peak_ma
  end
end
