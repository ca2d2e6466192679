supply and enable sequences: vddc late or absent with en high, and en rising on settled supplies

.include fixture.inc
.include loads.inc
.include data_static.inc

* vddc arriving 100 us late in 1 us, which holds the controller in reset until it is good
.param data=-1 vddc_start=0 vddc_delay_us=100
.csparam corner_vdd={vdd} corner_vcore={vcore}
.csparam deck_data={data} deck_modset={modset} deck_tcstart={tcstart} deck_tcslope={tcslope}
xpd vlaser mpd light photodiode resp={resp}
ccapc capc 0 10n
vatest atest 0 1.0
btemperature temperature 0 v=temper
rtemperature temperature 0 1k

* holds outp at 1.0 v only while ceilset is trimmed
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
* ceilset as the tester sets it, outp held at 1.0 v and the photodiode open, then the sequences on that die
save i(vmeas_p) i(vtrim) v(temperature)
set trim_total = "i(vmeas_p) - i(vtrim)"
alterparam hold = 1m
alterparam resp = 0
alterparam vddc_start = 1
.include ceilset_search.inc
alterparam hold = 1e12
alterparam resp = 0.15
reset

* the settled point, with both supplies on
let capc_settled = 0
let settled_total_ma = 0
save v(capc) i(vmeas_p) i(vmeas_n)
op
echo "settled point"
rusage totiter
let const.capc_settled = v(capc)
let const.settled_total_ma = 1e3 * (i(vmeas_p) + i(vmeas_n))
setplot const
echo "capc_settled = $&capc_settled"
echo "settled_total_ma = $&settled_total_ma"
alterparam vddc_start = 0
reset
alter vsettled dc = $&capc_settled
alter vsettle_on dc = 1

* an operating point with vddc at zero may fall back to ngspice's transient one at its default settings, which can
* leave the ptat loop at zero current, so each case reports its ptat current at the end as a share of 10 ua at 27 c
let late_atest_ua = 0
let late_peak_ma = 0
let late_vbn_v = 0
let absent_atest_ua = 0
let absent_peak_ma = 0
let absent_vbn_v = 0
let late_ptat = 0
let late_total_ma = 0
let absent_ptat = 0
let absent_total_ma = 0

* vddc late, run until 50 us after it has settled. the 20 ns cap stays, because a 1 us cap read the sub-ns
* glitch on atest near 0.9 v of vddc 3 to 7 % low, also with the edge drawn in ten segments
save i(vatest) i(vmeas_p) i(vmeas_n) v(xdut.vbn) v(temperature) @n.xdut.xmodulation.xptat.xmoc8.nsg13_hv_pmos[ids]
tran 100n 151u 0 20n
let points = length(v(temperature))
echo "late case: $&points points"
rusage totiter
let const.late_atest_ua = 1e6 * vecmax(abs(i(vatest)))
let const.late_peak_ma = 1e3 * vecmax(i(vmeas_p) + i(vmeas_n))
let const.late_vbn_v = vecmax(v(xdut.vbn))
let total = i(vmeas_p) + i(vmeas_n)
let const.late_total_ma = 1e3 * total[length(total) - 1]
let iptat = abs(@n.xdut.xmodulation.xptat.xmoc8.nsg13_hv_pmos[ids])
let const.late_ptat = iptat[length(iptat) - 1] / (10u * (v(temperature)[0] + 273.15) / 300.15)

* vddc absent. the cases alter their sources without a reset, since each transient finds its own point from
* zero anyway
alter @vddc[pwl] = [ 0 0 1 0 ]
tran 500n 150u 0 500n
let points = length(v(temperature))
echo "absent case: $&points points"
rusage totiter
let const.absent_atest_ua = 1e6 * vecmax(abs(i(vatest)))
let const.absent_peak_ma = 1e3 * vecmax(i(vmeas_p) + i(vmeas_n))
let const.absent_vbn_v = vecmax(v(xdut.vbn))
let total = i(vmeas_p) + i(vmeas_n)
let const.absent_total_ma = 1e3 * total[length(total) - 1]
let iptat = abs(@n.xdut.xmodulation.xptat.xmoc8.nsg13_hv_pmos[ids])
let const.absent_ptat = iptat[length(iptat) - 1] / (10u * (v(temperature)[0] + 273.15) / 300.15)

* supplies settled with en low, en rising at 5 us
alter @vddc[pwl] = [ 0 $&corner_vcore 1 $&corner_vcore ]
alter @ven[pwl] = [ 0 0 5u 0 5.01u 1 ]
* the start-up after en keeps its 20 ns cap, because at fast_cold a longer step ran into the ptat core's
* turn-on and stopped on a timestep too small
tran 100n 55u 0 20n
let points = length(v(temperature))
echo "enable case: $&points points"
rusage totiter
let enable_atest_ua = 1e6 * vecmax(abs(i(vatest)))
let enable_peak_ma = 1e3 * vecmax(i(vmeas_p) + i(vmeas_n))
let enable_vbn_v = vecmax(v(xdut.vbn))
let total = i(vmeas_p) + i(vmeas_n)
let enable_total_ma = 1e3 * total[length(total) - 1]
let iptat = abs(@n.xdut.xmodulation.xptat.xmoc8.nsg13_hv_pmos[ids])
let enable_ptat = iptat[length(iptat) - 1] / (10u * (v(temperature)[0] + 273.15) / 300.15)

echo "late_atest_ua = $&late_atest_ua"
echo "late_peak_ma = $&late_peak_ma"
echo "late_vbn_v = $&late_vbn_v"
echo "absent_atest_ua = $&absent_atest_ua"
echo "absent_peak_ma = $&absent_peak_ma"
echo "absent_vbn_v = $&absent_vbn_v"
echo "enable_atest_ua = $&enable_atest_ua"
echo "enable_peak_ma = $&enable_peak_ma"
echo "enable_vbn_v = $&enable_vbn_v"
echo "late_total_ma = $&late_total_ma"
echo "absent_total_ma = $&absent_total_ma"
echo "enable_total_ma = $&enable_total_ma"

* worst of the three cases
let atest_ua = late_atest_ua
let peak_ma = late_peak_ma
let vbn_v = late_vbn_v
if absent_atest_ua gt atest_ua
  let atest_ua = absent_atest_ua
end
if enable_atest_ua gt atest_ua
  let atest_ua = enable_atest_ua
end
if absent_peak_ma gt peak_ma
  let peak_ma = absent_peak_ma
end
if enable_peak_ma gt peak_ma
  let peak_ma = enable_peak_ma
end
if absent_vbn_v gt vbn_v
  let vbn_v = absent_vbn_v
end
if enable_vbn_v gt vbn_v
  let vbn_v = enable_vbn_v
end
let ptat_share = late_ptat
if absent_ptat lt ptat_share
  let ptat_share = absent_ptat
end
if enable_ptat lt ptat_share
  let ptat_share = enable_ptat
end
echo "late_ptat = $&late_ptat"
echo "absent_ptat = $&absent_ptat"
echo "enable_ptat = $&enable_ptat"
echo "ptat_share = $&ptat_share"
echo "atest_ua = $&atest_ua"
echo "peak_ma = $&peak_ma"
echo "vbn_v = $&vbn_v"

* overshoot of the total over its value at the end of the same case. en low discharges capc, so the enable case
* starts the loop from zero, and its soft start of about 1 ms into 10 nF ends after the run. its settled point is
* the one found above, so it is left out here
let overshoot_ma = late_peak_ma - late_total_ma
if absent_peak_ma - absent_total_ma gt overshoot_ma
  let overshoot_ma = absent_peak_ma - absent_total_ma
end
echo "overshoot_ma = $&overshoot_ma"
.endc
.end
