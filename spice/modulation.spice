* modulation current reference: ptat, temperature compensation, shaper and dac

.subckt modulation VDDA VSS EN TCSTART0 TCSTART1 TCSTART2 TCSTART3 TCSLOPE0 TCSLOPE1 TCSLOPE2 TCSLOPE3
+ MODSET0 MODSET1 MODSET2 MODSET3 MODSET4 MODSET5 MODSET6 IMODREF IMODCOPY IP_APC1 IP_APC2 IP_PD IP_TEST ICLAMP TAPA TAPB IP_TAP
+ PESET0 PESET1 PESET2
* each loop's two break pins share one net, which only the loop testbenches' netlists split
xptat VDDA VSS EN ip_start ip_ref ip_amp1 ip_amp2 ip_shaper ip_dac IP_APC1 IP_APC2 IP_PD IP_TEST
+ ptat_gate ptat_gate IP_TAP ptat_gen
xtcc VDDA VSS TCSTART0 TCSTART1 TCSTART2 TCSTART3 ip_start ip_ref ip_amp1 ip_amp2 icomp tcc_amp tcc_amp TAPA TAPB tcc_core
xshaper VDDA VSS TCSLOPE0 TCSLOPE1 TCSLOPE2 TCSLOPE3 icomp ibase IMODREF IMODCOPY ICLAMP PESET0 PESET1 PESET2
+ slope_shaper
xdac VDDA VSS MODSET0 MODSET1 MODSET2 MODSET3 MODSET4 MODSET5 MODSET6 ip_dac ibase mod_dac

* wire estimates, 200 um runs between blocks
cw_icomp icomp VSS 30f
cw_ibase ibase VSS 30f
.ends modulation
