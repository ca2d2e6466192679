temperature-compensation loop gain, broken at the amplifier output

.include models/vcsel.inc
.func bit(code, index) {floor(code/pow(2, index)) - 2*floor(code/pow(2, index+1))}
.param tcstart=0 tcslope=15 modset=40

vdda vdda 0 {vdd}
vddc vddc 0 {vcore}
ven en_drive 0 {vdd}
ren en_drive en 1k
vts0 ts0_drive 0 {vdd*bit(tcstart, 0)}
vts1 ts1_drive 0 {vdd*bit(tcstart, 1)}
vts2 ts2_drive 0 {vdd*bit(tcstart, 2)}
vts3 ts3_drive 0 {vdd*bit(tcstart, 3)}
rts0 ts0_drive ts0 1k
rts1 ts1_drive ts1 1k
rts2 ts2_drive ts2 1k
rts3 ts3_drive ts3 1k
rsl0 vdda sl0 1k
rsl1 vdda sl1 1k
rsl2 vdda sl2 1k
rsl3 vdda sl3 1k
vms0 ms0_drive 0 {vdd*bit(modset, 0)}
vms1 ms1_drive 0 {vdd*bit(modset, 1)}
vms2 ms2_drive 0 {vdd*bit(modset, 2)}
vms3 ms3_drive 0 {vdd*bit(modset, 3)}
vms4 ms4_drive 0 {vdd*bit(modset, 4)}
vms5 ms5_drive 0 {vdd*bit(modset, 5)}
vms6 ms6_drive 0 {vdd*bit(modset, 6)}
rms0 ms0_drive ms0 1k
rms1 ms1_drive ms1 1k
rms2 ms2_drive ms2 1k
rms3 ms3_drive ms3 1k
rms4 ms4_drive ms4 1k
rms5 ms5_drive ms5 1k
rms6 ms6_drive ms6 1k

* the modulation chain as the macro joins it, with the loop probe between amplifier and mn1
xptat vdda 0 en ip_start ip_ref ip_amp1 ip_amp2 ip_shaper ip_dac ip_apc1 ip_apc2 ip_pd ip_test ptat_gen
xtcc vdda 0 ts0 ts1 ts2 ts3 ip_start ip_ref ip_amp1 ip_amp2 icomp amp_out mn_gate tcc_core
vprobe mn_gate amp_out dc 0 ac 1
xshaper vdda 0 sl0 sl1 sl2 sl3 icomp ibase ip_shaper imodref imodcopy icompt slope_shaper
xdac vdda 0 ms0 ms1 ms2 ms3 ms4 ms5 ms6 ip_dac ibase mod_dac
cw_icomp icomp 0 30f
cw_ibase ibase 0 30f

* output stage as the load of the references, data held low
vgate_high gate_high 0 {vcore}
vgate_low gate_low 0 {vcore-0.4}
rgp gate_low gp 200
rgn gate_high gn 200
vbias_ref vdda bias_ref_src 0
xoutput vdda vddc 0 gp gn imodref ibias_ref icompt outp outn vcas rtail rbias rcomp output_stage
xbias_ref bias_ref_src bias_ref_gate ibias_ref vdda sg13_hv_pmos w=20u l=2u ng=1 m=1
vbias_gate bias_ref_gate 0 {vdd-1.2}
vlaser vlaser 0 {vdd}
xlaser vlaser outp light vcsel
xdummy vlaser outn vcsel_dummy

* the power-control block's input diode on imodcopy, and the bias copies it would take
xcopy_load imodcopy imodcopy 0 0 sg13_hv_nmos w=10u l=1u ng=1 m=1
xapc1_load ip_apc1 ip_apc1 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
xapc2_load ip_apc2 ip_apc2 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
xpd_load ip_pd ip_pd 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xtest_load ip_test ip_test 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
rtail_open rtail 0 1meg
rbias_open rbias 0 1meg
rcomp_open rcomp 0 1meg
btemperature temperature 0 v=temper
rtemperature temperature 0 1k

.options method=gear reltol=1e-4 rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
let index = 0
let code = 0
let second = 10
op
if v(temperature) gt 80
  let const.second = 15
end
while index lt 2
  let const.code = index * second
  alterparam tcstart = $&code
  reset
  ac dec 20 10 1g
  let gain = -v(amp_out) / v(mn_gate)
  let re = real(gain)
  let im = imag(gain)
  wrdata tcc_{$&code}.txt re im
  let const.index = index + 1
end
.endc
.end
