prbs7 at 2.5 gb/s at one pre-emphasis code, with no run at pre-emphasis off, for the code sweep

.include prbs25_bench.inc

.control
let weight = deck_peset
set table = prbs25.txt
.include prbs25_run.inc
.endc
.end
