* shaper, dac, apc_amp, predriver and output stage from bench ptat copies, with the compensation current from a
* bench source. every code follows a path variable whose whole values are the codes measured, and its steps
* between them move the switch gates gradually, because a dc step of a gate by the whole supply loses continuation

.func ptat_current() {ptat_ua*1e-6*(temper + 273.15)/300.15*(1 + ptat_tc1*(temper - 27) + ptat_tc2*(temper - 27)*(temper - 27))}
.func bit(code, index) {floor((code + 0.25)/pow(2, index)) - 2*floor((code + 0.25)/pow(2, index + 1))}

vdda vdda 0 {vdd}
vddc vddc 0 {vcore}
ven_drive en_drive 0 {vdd}
ren en_drive en 1k
vbg_host vbg_host 0 1.2
rbg_host vbg_host vbg 10k
bip_dac vdda ip_dac i=ptat_current()
bip_apc1 vdda ip_apc1 i=ptat_current()
bip_apc2 vdda ip_apc2 i=ptat_current()
bip_pd vdda ip_pd i=ptat_current()

* modset along 0, 1, 2, 4, 8, 16, 32, 64, 127
vdacpath dacpath 0 4
bms0 ms0_drive 0 v={vdd}*pwl(v(dacpath), 0, 0, 1, 1, 2, 0, 3, 0, 4, 0, 5, 0, 6, 0, 7, 0, 8, 1)
bms1 ms1_drive 0 v={vdd}*pwl(v(dacpath), 0, 0, 1, 0, 2, 1, 3, 0, 4, 0, 5, 0, 6, 0, 7, 0, 8, 1)
bms2 ms2_drive 0 v={vdd}*pwl(v(dacpath), 0, 0, 1, 0, 2, 0, 3, 1, 4, 0, 5, 0, 6, 0, 7, 0, 8, 1)
bms3 ms3_drive 0 v={vdd}*pwl(v(dacpath), 0, 0, 1, 0, 2, 0, 3, 0, 4, 1, 5, 0, 6, 0, 7, 0, 8, 1)
bms4 ms4_drive 0 v={vdd}*pwl(v(dacpath), 0, 0, 1, 0, 2, 0, 3, 0, 4, 0, 5, 1, 6, 0, 7, 0, 8, 1)
bms5 ms5_drive 0 v={vdd}*pwl(v(dacpath), 0, 0, 1, 0, 2, 0, 3, 0, 4, 0, 5, 0, 6, 1, 7, 0, 8, 1)
bms6 ms6_drive 0 v={vdd}*pwl(v(dacpath), 0, 0, 1, 0, 2, 0, 3, 0, 4, 0, 5, 0, 6, 0, 7, 1, 8, 1)

* apcset along 0, 1, 2, 4, 8, 16, 7
vapcpath apcpath 0 6
bas0 as0_drive 0 v={vdd}*pwl(v(apcpath), 0, 0, 1, 1, 2, 0, 3, 0, 4, 0, 5, 0, 6, 1)
bas1 as1_drive 0 v={vdd}*pwl(v(apcpath), 0, 0, 1, 0, 2, 1, 3, 0, 4, 0, 5, 0, 6, 1)
bas2 as2_drive 0 v={vdd}*pwl(v(apcpath), 0, 0, 1, 0, 2, 0, 3, 1, 4, 0, 5, 0, 6, 1)
bas3 as3_drive 0 v={vdd}*pwl(v(apcpath), 0, 0, 1, 0, 2, 0, 3, 0, 4, 1, 5, 0, 6, 0)
bas4 as4_drive 0 v={vdd}*pwl(v(apcpath), 0, 0, 1, 0, 2, 0, 3, 0, 4, 0, 5, 1, 6, 0)

* ceilset along 0, 31
vceilpath ceilpath 0 1
bcs0 cs0_drive 0 v={vdd}*v(ceilpath)
bcs1 cs1_drive 0 v={vdd}*v(ceilpath)
bcs2 cs2_drive 0 v={vdd}*v(ceilpath)
bcs3 cs3_drive 0 v={vdd}*v(ceilpath)
bcs4 cs4_drive 0 v={vdd}*v(ceilpath)

* tcslope and the compensation current along a sawtooth of 26 points a code. the gates move in the first two
* while the current rests at 1 uA, then the current rises to 40 uA over 20 points and falls back over the last 4.
* it never rests at zero, where the shaper's nodes would hang on leakage and continuation fails
vslopepath slopepath 0 0
.func segment(u) {floor(u/26 + 1e-6)}
.func along(u) {u - 26*segment(u)}
.func gates(u) {min(along(u)/2, 1)}
.func slope_bit(u, index) {bit(max(segment(u) - 1, 0), index)*(1 - gates(u)) + bit(segment(u), index)*gates(u)}
bsl0 sl0_drive 0 v={vdd}*slope_bit(v(slopepath), 0)
bsl1 sl1_drive 0 v={vdd}*slope_bit(v(slopepath), 1)
bsl2 sl2_drive 0 v={vdd}*slope_bit(v(slopepath), 2)
bsl3 sl3_drive 0 v={vdd}*slope_bit(v(slopepath), 3)
bicomp vdda icomp i=1u + 39u*(min(max((along(v(slopepath)) - 2)/20, 0), 1) - max((along(v(slopepath)) - 22)/4, 0))

rms0 ms0_drive ms0 1k
rms1 ms1_drive ms1 1k
rms2 ms2_drive ms2 1k
rms3 ms3_drive ms3 1k
rms4 ms4_drive ms4 1k
rms5 ms5_drive ms5 1k
rms6 ms6_drive ms6 1k
ras0 as0_drive as0 1k
ras1 as1_drive as1 1k
ras2 as2_drive as2 1k
ras3 as3_drive as3 1k
ras4 as4_drive as4 1k
rcs0 cs0_drive cs0 1k
rcs1 cs1_drive cs1 1k
rcs2 cs2_drive cs2 1k
rcs3 cs3_drive cs3 1k
rcs4 cs4_drive cs4 1k
rsl0 sl0_drive sl0 1k
rsl1 sl1_drive sl1 1k
rsl2 sl2_drive sl2 1k
rsl3 sl3_drive sl3 1k

* an extra sink on the dac's output, for the clamp
vextrapath extrapath 0 0
bextra ibase 0 i=1u*v(extrapath)

* blocks as in the macro, with ammeters on the references between them
xshaper vdda 0 sl0 sl1 sl2 sl3 icomp ibase imodref_out imodcopy_out iclamp_in 0 0 0 slope_shaper
xdac vdda 0 ms0 ms1 ms2 ms3 ms4 ms5 ms6 ip_dac ibase mod_dac
vimodref imodref_out imodref 0
vimodcopy imodcopy_out imodcopy 0
viclamp iclamp iclamp_in 0
xapc vdda 0 en vbg mpd capc as0 as1 as2 as3 as4 ip_apc1 ip_apc2 imodcopy ibiasref_out iclamp cs0 cs1 cs2 cs3 cs4 vbg_gate vbg_gate
+ 0 0 0 apc_amp
vibiasref ibiasref_out ibiasref 0
xpredriver vddc 0 dinp dinn ip_pd gp gn vbn vh vh_gate vh_gate holdg sh1p sh1n predriver
xoutput vdda vddc 0 gp gn imodref ibiasref outp outn vcas rtail rbias vh vbn vbn holdg midp midn output_stage

* data low, from 50 ohm per side
bdata_cm data_cm 0 v=max(v(vddc) - 0.2, 0)
vdata_p data_p_src data_cm -0.1
vdata_n data_n_src data_cm 0.1
rdata_p data_p_src dinp 50
rdata_n data_n_src dinn 50

* the vcsel and the dummy load without the junction's steep 5 mv a decade, which costs continuation at every
* step of current and moves the cathode by a few millivolts
vjunction_p vdda junction_p 1.5
rseries_p junction_p cathode_p 35
vmeas_p cathode_p outp 0
vjunction_n vdda junction_n 1.5
rseries_n junction_n cathode_n 35
vmeas_n cathode_n outn 0

* the monitor input is held at the loop's reference, so that its source carries the monitor current target.
* capc is forced through 1 kohm, and at vdda it rails the bias to its ceiling as an open photodiode does
bmpd mpd 0 v=v(xapc.vref)
vforce capc_force 0 1.2
rforce capc_force capc 1k
btemperature temperature 0 v=temper
rtemperature temperature 0 1k

.csparam supply={vdd}
.options method=gear reltol=1e-4 klu rshunt=1e12
.control
option noopiter
set wr_singlescale
set wr_vecnames
save i(vimodref) i(vimodcopy) i(viclamp) i(vibiasref) i(vmeas_p) i(vmeas_n) i(bmpd) v(temperature)
save v(dacpath) v(apcpath) v(ceilpath) v(slopepath) v(extrapath)

* dac along its single bits at 27 C
option temp=27
alter vforce dc = 1.2
alter vceilpath dc = 1
alter vapcpath dc = 6
echo "analysis dac"
dc vdacpath 0 8 0.1
let points = length(v(temperature))
echo "dac: $&points points"
rusage totiter
let path = v(dacpath)
let temperature = v(temperature)
let imodref = i(vimodref)
let imod = i(vmeas_n)
let iclamp = i(viclamp)
wrdata output_dac.txt path temperature imodref imod iclamp

* clamp, modset 64 with the dac's output raised past it by the extra sink, at three temperatures
alter vdacpath dc = 7
echo "analysis clamp_27"
dc vextrapath 0 150 2.5
let points = length(v(temperature))
echo "clamp at 27 C: $&points points"
rusage totiter
let extra = v(extrapath)
let temperature = v(temperature)
let imodref = i(vimodref)
let imod = i(vmeas_n)
let iclamp = i(viclamp)
wrdata output_clamp_27.txt extra temperature imodref imod iclamp
option temp=105
echo "analysis clamp_105"
dc vextrapath 0 150 2.5
let points = length(v(temperature))
echo "clamp at 105 C: $&points points"
rusage totiter
let extra = v(extrapath)
let temperature = v(temperature)
let imodref = i(vimodref)
let imod = i(vmeas_n)
let iclamp = i(viclamp)
wrdata output_clamp_105.txt extra temperature imodref imod iclamp
option temp=-40
echo "analysis clamp_-40"
dc vextrapath 0 150 2.5
let points = length(v(temperature))
echo "clamp at -40 C: $&points points"
rusage totiter
let extra = v(extrapath)
let temperature = v(temperature)
let imodref = i(vimodref)
let imod = i(vmeas_n)
let iclamp = i(viclamp)
wrdata output_clamp_-40.txt extra temperature imodref imod iclamp

* ceiling and monitor target against temperature, modset 64 and ceilset 31
alter vforce dc = $&supply
echo "analysis temperature"
dc temp 105 -40 -5
let points = length(v(temperature))
echo "temperature at the ceiling: $&points points"
rusage totiter
let temperature = v(temperature)
let imodref = i(vimodref)
let imod = i(vmeas_n)
let ibias = i(vmeas_p)
let iclamp = i(viclamp)
let ibiasref = i(vibiasref)
let imodcopy = i(vimodcopy)
let monitor = -i(bmpd)
wrdata output_temperature.txt temperature imodref imod ibias iclamp ibiasref imodcopy monitor

* ceiling at ceilset 0 and 31, modset 0
option temp=27
alter vdacpath dc = 0
echo "analysis ceiling"
dc vceilpath 0 1 0.1
let points = length(v(temperature))
echo "ceiling: $&points points"
rusage totiter
let path = v(ceilpath)
let temperature = v(temperature)
let ibiasref = i(vibiasref)
let ibias = i(vmeas_p)
let iclamp = i(viclamp)
let imodcopy = i(vimodcopy)
wrdata output_ceiling.txt path temperature ibiasref ibias iclamp imodcopy

* monitor target along the single bits of apcset at 27 C
option temp=27
alter vforce dc = 1.2
alter vdacpath dc = 4
echo "analysis monitor"
dc vapcpath 0 6 0.1
let points = length(v(temperature))
echo "monitor target: $&points points"
rusage totiter
let path = v(apcpath)
let temperature = v(temperature)
let monitor = -i(bmpd)
wrdata output_apc.txt path temperature monitor

* bias sink from zero to the ceiling
alter vapcpath dc = 6
echo "analysis bias"
dc vforce 0.55 0.8 0.005
let points = length(v(temperature))
echo "bias: $&points points"
rusage totiter
let temperature = v(temperature)
let ibiasref = i(vibiasref)
let ibias = i(vmeas_p)
wrdata output_bias.txt temperature ibiasref ibias

* shaper for every slope code at three temperatures, modset 8
alter vforce dc = 1.2
option temp=27
echo "analysis shaper_27"
dc vslopepath 0 415 1
let points = length(v(temperature))
echo "shaper at 27 C: $&points points"
rusage totiter
let path = v(slopepath)
let temperature = v(temperature)
let imodref = i(vimodref)
let imod = i(vmeas_n)
let iclamp = i(viclamp)
wrdata output_shaper_27.txt path temperature imodref imod iclamp
option temp=105
echo "analysis shaper_105"
dc vslopepath 0 415 1
let points = length(v(temperature))
echo "shaper at 105 C: $&points points"
rusage totiter
let path = v(slopepath)
let temperature = v(temperature)
let imodref = i(vimodref)
let imod = i(vmeas_n)
let iclamp = i(viclamp)
wrdata output_shaper_105.txt path temperature imodref imod iclamp
option temp=-40
echo "analysis shaper_-40"
dc vslopepath 0 415 1
let points = length(v(temperature))
echo "shaper at -40 C: $&points points"
rusage totiter
let path = v(slopepath)
let temperature = v(temperature)
let imodref = i(vimodref)
let imod = i(vmeas_n)
let iclamp = i(viclamp)
wrdata output_shaper_-40.txt path temperature imodref imod iclamp
.endc
