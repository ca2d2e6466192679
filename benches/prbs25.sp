prbs7 at 2.5 gb/s and 10 ma modulation into the package and the dynamic laser, from the power-control loop's operating point

.include prbs25_bench.inc

.control
let weight = deck_peset
echo "peset = $&weight"
set table = prbs25.txt
.include prbs25_run.inc

* at slow_hot, the only corner at 3.0 v and 105 c, the pattern again at pre-emphasis off, for the eye's gain
if deck_vdd lt 3.05
  if mean(v(temperature)) gt 100
    setplot const
    let weight = 0
    set table = prbs25_off.txt
    .include prbs25_run.inc
  end
end
.endc
.end
