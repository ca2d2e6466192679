test pin with the core supply late or absent and en high

.include fixture.inc
.include loads.inc
.include data_static.inc

* modulation selected, so a replica would turn on once vddc is good
.param data=-1 select=2 vddc_start=0 vddc_delay_us=100
xpd vlaser mpd light photodiode resp=0.15
ccapc capc 0 10n
vatest atest 0 1.0

.options method=gear reltol=1e-4 rshunt=1e12
.control
let late_ua = 0
let atest_ua = 0
save i(vatest)
tran 100n 95u 0 200n
let const.late_ua = 1e6 * vecmax(abs(i(vatest)))
alterparam vddc_delay_us = 1e6
reset
tran 100n 150u 0 200n
let absent_ua = 1e6 * vecmax(abs(i(vatest)))
let const.atest_ua = late_ua
if absent_ua gt late_ua
  let const.atest_ua = absent_ua
end
echo "late_ua = $&late_ua"
echo "absent_ua = $&absent_ua"
echo "atest_ua = $&atest_ua"
.endc
.end
