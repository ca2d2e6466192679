* the driver's supplies, code pins, vcsel, dummy load and bandgap, and its instance

.include models/vcsel.inc

* an operating point alternates between the analog solution and the bridges' event outputs until these hold still,
* and during gmin stepping the input bridges ran that past its limit. the logic is not evaluated in op and dc, so
* no event output reaches the analog side there, and the first analog solution stands
.options noopalter

.param enable=1 tcstart=0 tcslope=15 modset=40 apcset=7 ceilset=31 peset=0
* select is held in the controller's output bridges, for the ac analyses, in which test mode cannot be entered
.param select=0

* supplies start at supply_start of their value and reach it at ramp_us
.param supply_start=1 vddc_start=1 ramp_us=1 vddc_delay_us=0
vdda vdda 0 pwl(0 {vdd*supply_start} {ramp_us*1u} {vdd})
vddc vddc 0 pwl(0 {vcore*vddc_start} {vddc_delay_us*1u + 1n} {vcore*vddc_start} {vddc_delay_us*1u + ramp_us*1u + 1n} {vcore})
* the vcsel's anode, en and the code pins follow vdda, also when a dc analysis sweeps it
blaser vlaser 0 v=v(vdda)
vbg_host vbg_host 0 1.2
rbg_host vbg_host vbg 10k

* static pins, vdda or vss through 1 kohm
* en_level is the share of vdda on en, which a deck may reshape with alter @ven[pwl]
ven en_level 0 pwl(0 {enable} 1 {enable})
ben en_drive 0 v=v(vdda)*v(en_level)
ren en_drive en 1k
* tcstart, tcslope and modset come from one code node each, so that a deck can alter or sweep a whole code
vtcstart tcstart_code 0 {tcstart}
bts0 ts0_drive 0 v=v(vdda)*(floor(v(tcstart_code)+0.25) - 2*floor((v(tcstart_code)+0.25)/2))
bts1 ts1_drive 0 v=v(vdda)*(floor((v(tcstart_code)+0.25)/2) - 2*floor((v(tcstart_code)+0.25)/4))
bts2 ts2_drive 0 v=v(vdda)*(floor((v(tcstart_code)+0.25)/4) - 2*floor((v(tcstart_code)+0.25)/8))
bts3 ts3_drive 0 v=v(vdda)*(floor((v(tcstart_code)+0.25)/8) - 2*floor((v(tcstart_code)+0.25)/16))
rts0 ts0_drive ts0 1k
rts1 ts1_drive ts1 1k
rts2 ts2_drive ts2 1k
rts3 ts3_drive ts3 1k
vtcslope tcslope_code 0 {tcslope}
bsl0 sl0_drive 0 v=v(vdda)*(floor(v(tcslope_code)+0.25) - 2*floor((v(tcslope_code)+0.25)/2))
bsl1 sl1_drive 0 v=v(vdda)*(floor((v(tcslope_code)+0.25)/2) - 2*floor((v(tcslope_code)+0.25)/4))
bsl2 sl2_drive 0 v=v(vdda)*(floor((v(tcslope_code)+0.25)/4) - 2*floor((v(tcslope_code)+0.25)/8))
bsl3 sl3_drive 0 v=v(vdda)*(floor((v(tcslope_code)+0.25)/8) - 2*floor((v(tcslope_code)+0.25)/16))
rsl0 sl0_drive sl0 1k
rsl1 sl1_drive sl1 1k
rsl2 sl2_drive sl2 1k
rsl3 sl3_drive sl3 1k
* modset may differ for each start code and follows modset unless a deck sets it, and a dc analysis can sweep an offset to it
.param modset_0={modset} modset_1={modset} modset_2={modset} modset_3={modset} modset_4={modset} modset_5={modset} modset_6={modset} modset_7={modset} modset_8={modset} modset_9={modset} modset_10={modset} modset_11={modset} modset_12={modset} modset_13={modset} modset_14={modset} modset_15={modset}
vmodset_offset modset_offset 0 0
bmodset modset_code 0 v=v(modset_offset) + pwl(v(tcstart_code), 0, {modset_0}, 1, {modset_1}, 2, {modset_2}, 3, {modset_3}, 4, {modset_4}, 5, {modset_5}, 6, {modset_6}, 7, {modset_7}, 8, {modset_8}, 9, {modset_9}, 10, {modset_10}, 11, {modset_11}, 12, {modset_12}, 13, {modset_13}, 14, {modset_14}, 15, {modset_15})
bms0 ms0_drive 0 v=v(vdda)*(floor(v(modset_code)+0.25) - 2*floor((v(modset_code)+0.25)/2))
bms1 ms1_drive 0 v=v(vdda)*(floor((v(modset_code)+0.25)/2) - 2*floor((v(modset_code)+0.25)/4))
bms2 ms2_drive 0 v=v(vdda)*(floor((v(modset_code)+0.25)/4) - 2*floor((v(modset_code)+0.25)/8))
bms3 ms3_drive 0 v=v(vdda)*(floor((v(modset_code)+0.25)/8) - 2*floor((v(modset_code)+0.25)/16))
bms4 ms4_drive 0 v=v(vdda)*(floor((v(modset_code)+0.25)/16) - 2*floor((v(modset_code)+0.25)/32))
bms5 ms5_drive 0 v=v(vdda)*(floor((v(modset_code)+0.25)/32) - 2*floor((v(modset_code)+0.25)/64))
bms6 ms6_drive 0 v=v(vdda)*(floor((v(modset_code)+0.25)/64) - 2*floor((v(modset_code)+0.25)/128))
rms0 ms0_drive ms0 1k
rms1 ms1_drive ms1 1k
rms2 ms2_drive ms2 1k
rms3 ms3_drive ms3 1k
rms4 ms4_drive ms4 1k
rms5 ms5_drive ms5 1k
rms6 ms6_drive ms6 1k
* apcset from one code node too, which the tester's search alters
vapcset apcset_code 0 {apcset}
bas0 as0_drive 0 v=v(vdda)*(floor(v(apcset_code)+0.25) - 2*floor((v(apcset_code)+0.25)/2))
bas1 as1_drive 0 v=v(vdda)*(floor((v(apcset_code)+0.25)/2) - 2*floor((v(apcset_code)+0.25)/4))
bas2 as2_drive 0 v=v(vdda)*(floor((v(apcset_code)+0.25)/4) - 2*floor((v(apcset_code)+0.25)/8))
bas3 as3_drive 0 v=v(vdda)*(floor((v(apcset_code)+0.25)/8) - 2*floor((v(apcset_code)+0.25)/16))
bas4 as4_drive 0 v=v(vdda)*(floor((v(apcset_code)+0.25)/16) - 2*floor((v(apcset_code)+0.25)/32))
ras0 as0_drive as0 1k
ras1 as1_drive as1 1k
ras2 as2_drive as2 1k
ras3 as3_drive as3 1k
ras4 as4_drive as4 1k
* ceilset from one code node as well, which the trim search alters. at the default of 31 the ceiling and the
* clamp stand at or above a trimmed die's, for the benches that do not trim
vceilset ceilset_code 0 {ceilset}
bcs0 cs0_drive 0 v=v(vdda)*(floor(v(ceilset_code)+0.25) - 2*floor((v(ceilset_code)+0.25)/2))
bcs1 cs1_drive 0 v=v(vdda)*(floor((v(ceilset_code)+0.25)/2) - 2*floor((v(ceilset_code)+0.25)/4))
bcs2 cs2_drive 0 v=v(vdda)*(floor((v(ceilset_code)+0.25)/4) - 2*floor((v(ceilset_code)+0.25)/8))
bcs3 cs3_drive 0 v=v(vdda)*(floor((v(ceilset_code)+0.25)/8) - 2*floor((v(ceilset_code)+0.25)/16))
bcs4 cs4_drive 0 v=v(vdda)*(floor((v(ceilset_code)+0.25)/16) - 2*floor((v(ceilset_code)+0.25)/32))
rcs0 cs0_drive cs0 1k
rcs1 cs1_drive cs1 1k
rcs2 cs2_drive cs2 1k
rcs3 cs3_drive cs3 1k
rcs4 cs4_drive cs4 1k

* peset from one code node, 0 (the tap off) unless a deck sets it
vpeset peset_code 0 {peset}
bps0 ps0_drive 0 v=v(vdda)*(floor(v(peset_code)+0.25) - 2*floor((v(peset_code)+0.25)/2))
bps1 ps1_drive 0 v=v(vdda)*(floor((v(peset_code)+0.25)/2) - 2*floor((v(peset_code)+0.25)/4))
bps2 ps2_drive 0 v=v(vdda)*(floor((v(peset_code)+0.25)/4) - 2*floor((v(peset_code)+0.25)/8))
rps0 ps0_drive ps0 1k
rps1 ps1_drive ps1 1k
rps2 ps2_drive ps2 1k

* the code pins' lines, 1 pF each, so that a code edge at the pin takes about 2 ns as from the host's register
cts0 ts0 0 1p
cts1 ts1 0 1p
cts2 ts2 0 1p
cts3 ts3 0 1p
csl0 sl0 0 1p
csl1 sl1 0 1p
csl2 sl2 0 1p
csl3 sl3 0 1p
cms0 ms0 0 1p
cms1 ms1 0 1p
cms2 ms2 0 1p
cms3 ms3 0 1p
cms4 ms4 0 1p
cms5 ms5 0 1p
cms6 ms6 0 1p
cas0 as0 0 1p
cas1 as1 0 1p
cas2 as2 0 1p
cas3 as3 0 1p
cas4 as4 0 1p
ccs0 cs0 0 1p
ccs1 cs1 0 1p
ccs2 cs2 0 1p
ccs3 cs3 0 1p
ccs4 cs4 0 1p
cps0 ps0 0 1p
cps1 ps1 0 1p
cps2 ps2 0 1p

* tck and tdi at vddc cmos levels through 100 ohm, held low. the test-pin deck gives them its key and commands,
* with 1 ns edges, through alter @vtck[pwl] and alter @vtdi[pwl]
vtck tck_drive 0 pwl(0 0 1 0)
vtdi tdi_drive 0 pwl(0 0 1 0)
rtck tck_drive tck 100
rtdi tdi_drive tdi 100

xdut vdda vddc 0 dinp dinn outp outn mpd capc vbg en ts0 ts1 ts2 ts3 sl0 sl1 sl2 sl3
+ ms0 ms1 ms2 ms3 ms4 ms5 ms6 as0 as1 as2 as3 as4 cs0 cs1 cs2 cs3 cs4 ps0 ps1 ps2 tck tdi atest vcsel_driver held_select={select}
