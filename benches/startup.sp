ptat generator start-up with the supplies ramping from zero

.include fixture.inc
.include loads.inc
.include data_static.inc

.param data=0 ramp_us=1 supply_start=0 vddc_start=0
.csparam stop_time={ramp_us*1u + 60u}
xpd vlaser mpd light photodiode resp=0.15
ccapc capc 0 10n
vatest atest 0 1.0

.options method=gear reltol=1e-4 rshunt=1e12
.control
* ptat copy that feeds the predriver
save v(vdda) @n.xdut.xmodulation.xptat.xmoc8.nsg13_hv_pmos[ids]
tran 10n $&stop_time 0 20n uic
let iptat = abs(@n.xdut.xmodulation.xptat.xmoc8.nsg13_hv_pmos[ids])
let vdda = v(vdda)
set wr_singlescale
set wr_vecnames
wrdata startup.txt iptat vdda
.endc
.end
