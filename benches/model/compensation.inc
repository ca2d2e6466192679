* tcc_core from bench ptat copies, loaded by the shaper's ladder and diode as in the macro. case 0 to 15 is the
* start code, 16 test tap a and 17 test tap b, and code pins sit at vdda or vss through 1 kohm

.func ptat_current() {ptat_ua*1e-6*(temper + 273.15)/300.15*(1 + ptat_tc1*(temper - 27) + ptat_tc2*(temper - 27)*(temper - 27))}
.func bit(code, index) {floor((code + 0.25)/pow(2, index)) - 2*floor((code + 0.25)/pow(2, index + 1))}

vdda vdda 0 {vdd}
bip_start vdda ip_start i=ptat_current()
bip_ref vdda ip_ref i=ptat_current()
bip_amp1 vdda ip_amp1 i=ptat_current()
bip_amp2 vdda ip_amp2 i=ptat_current()

vcase case 0 0
bts0 ts0_drive 0 v={vdd}*bit(min(v(case), 15), 0)
bts1 ts1_drive 0 v={vdd}*bit(min(v(case), 15), 1)
bts2 ts2_drive 0 v={vdd}*bit(min(v(case), 15), 2)
bts3 ts3_drive 0 v={vdd}*bit(min(v(case), 15), 3)
btapa tapa_drive 0 v={vdd}*(v(case) > 15.5)*(v(case) < 16.5)
btapb tapb_drive 0 v={vdd}*(v(case) > 16.5)
rts0 ts0_drive ts0 1k
rts1 ts1_drive ts1 1k
rts2 ts2_drive ts2 1k
rts3 ts3_drive ts3 1k
rtapa tapa_drive tapa 1k
rtapb tapb_drive tapb 1k

xtcc vdda 0 ts0 ts1 ts2 ts3 ip_start ip_ref ip_amp1 ip_amp2 icomp_out tcc_amp tcc_amp tapa tapb tcc_core
vicomp icomp_out icomp 0

* the shaper at slope code 0, its dac input sunk by a bench source and its outputs into sources near their levels
xshaper vdda 0 0 0 0 0 icomp ibase imodref imodcopy iclamp 0 0 0 slope_shaper
iibase ibase 0 60u
vimodref imodref 0 1.2
vimodcopy imodcopy 0 0.9
iiclamp 0 iclamp 50u
btemperature temperature 0 v=temper
rtemperature temperature 0 1k

.options method=gear reltol=1e-4 klu rshunt=1e12
.control
option noopiter
set wr_singlescale
set wr_vecnames
save i(vicomp) v(case) v(temperature)

* start codes from 105 C down to 15 C, which is below the lowest knee
echo "analysis start_codes"
dc temp 105 15 -5 vcase 0 15 1
let points = length(v(temperature))
echo "start codes: $&points points"
rusage totiter
let case = v(case)
let temperature = v(temperature)
let icomp = i(vicomp)
wrdata compensation_codes.txt case temperature icomp

* test taps over the whole range
echo "analysis test_taps"
dc temp 105 -40 -5 vcase 16 17 1
let points = length(v(temperature))
echo "test taps: $&points points"
rusage totiter
let case = v(case)
let temperature = v(temperature)
let icomp = i(vicomp)
wrdata compensation_taps.txt case temperature icomp
.endc
