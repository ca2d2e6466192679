* one code's stretch of code_hold from code_start in the last transient: the total at its end, its largest change
* over the last fifth of the stretch, and the span that the thin-oxide check reads. The deck sets code_start,
* code_hold, code_value, code_state and code_file
let code_stop = code_start + code_hold
let code_tail = (time ge code_stop - code_hold / 5) * (time le code_stop)
let code_end = vecmax((time le code_stop) * vector(points))
let code_total_ma = 1e3 * total[code_end]
let code_drift_ma = 1e3 * vecmax(abs(total - total[code_end]) * code_tail)
echo "MODSET $&code_value with EN $code_state at $&case_temp_c C: total $&code_total_ma mA, changing by $&code_drift_ma mA over the last fifth of its $&code_hold s"
if code_drift_ma gt const.code_drift_ma
  let const.code_drift_ma = code_drift_ma
end
echo "lv_span $code_file $&code_start $&code_stop MODSET $&code_value with EN $code_state at $&case_temp_c C"
