ptat generator start-up: supplies ramping from zero with EN high, and EN rising on settled supplies

.include fixture.inc
.include loads.inc
.include data_static.inc

.param data=0 ramp_us=1 supply_start=0 vddc_start=0
.csparam stop_time={ramp_us*1u + 60u}
* the EN case does not depend on ramp_us, so it runs once, with the short ramp, for three cases in all
.csparam en_case={ramp_us < 10}
xpd vlaser mpd light photodiode resp=0.15
ccapc capc 0 10n
vatest atest 0 1.0

* trtol 3 shortens the step ahead of the trip of the test mirror's vddc-good detector, which comes during a ramp
* (vdda 2.0 to 2.6 v) with edges of about 1 ns and no source breakpoint. at the default of 7 a 100 ns step ran
* into the trip, newton went to nan, and ngspice keeps that iterate through every shorter retry. with the
* controller's bridges in the deck ngspice takes xtrtol in place of trtol, so both are set
.options method=gear reltol=1e-4 trtol=3 rshunt=1e12
.control
set xtrtol=3
* ptat copy that feeds the predriver
save v(vdda) v(en) @n.xdut.xmodulation.xptat.xmoc8.nsg13_hv_pmos[ids]
set wr_singlescale
set wr_vecnames

* case 1: every supply and EN ramp together from 0 in ramp_us
tran 10n $&stop_time 0 100n uic
let iptat = abs(@n.xdut.xmodulation.xptat.xmoc8.nsg13_hv_pmos[ids])
let vdda = v(vdda)
wrdata startup.txt iptat vdda
* the cases of this run, one table and its clock signal a line, for settle.py
echo "startup.txt vdda" > startup_cases.txt

* case 2: supplies settled with EN low, so the operating point holds the ptat loop at zero current, and EN rises
* 100 us later in 10 ns; the time counts from EN's 90 %. reset drops the saved vectors, so they are saved again
if $&en_case > 0
  alterparam supply_start=1
  alterparam vddc_start=1
  reset
  save v(vdda) v(en) @n.xdut.xmodulation.xptat.xmoc8.nsg13_hv_pmos[ids]
  alter @ven[pwl] = [ 0 0 100u 0 100.01u 1 ]
  tran 250n 160u
  let iptat = abs(@n.xdut.xmodulation.xptat.xmoc8.nsg13_hv_pmos[ids])
  let en = v(en)
  wrdata startup_en.txt iptat en
  echo "startup_en.txt en" >> startup_cases.txt
end
.endc
.end
