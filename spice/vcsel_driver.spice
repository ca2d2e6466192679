* vcsel driver macro

.include modulation.spice

.subckt vcsel_driver VDDA VDDC VSS DINP DINN OUTP OUTN MPD CAPC VBG EN
+ TCSTART0 TCSTART1 TCSTART2 TCSTART3 TCSLOPE0 TCSLOPE1 TCSLOPE2 TCSLOPE3
+ MODSET0 MODSET1 MODSET2 MODSET3 MODSET4 MODSET5 MODSET6 APCSET0 APCSET1 APCSET2 APCSET3 APCSET4
+ CEILSET0 CEILSET1 CEILSET2 CEILSET3 CEILSET4 SEL0 SEL1 SEL2 ATEST
xmodulation VDDA VSS EN TCSTART0 TCSTART1 TCSTART2 TCSTART3 TCSLOPE0 TCSLOPE1 TCSLOPE2 TCSLOPE3
+ MODSET0 MODSET1 MODSET2 MODSET3 MODSET4 MODSET5 MODSET6 imodref imodcopy icompt ip_apc1 ip_apc2 ip_pd ip_test
+ iclamp tapa tapb modulation
xapc VDDA VSS EN VBG MPD CAPC APCSET0 APCSET1 APCSET2 APCSET3 APCSET4 ip_apc1 ip_apc2 imodcopy ibiasref
+ iclamp CEILSET0 CEILSET1 CEILSET2 CEILSET3 CEILSET4 apc_amp
xpredriver VDDC VSS DINP DINN ip_pd gp gn predriver
xoutput VDDA VDDC VSS gp gn imodref ibiasref icompt OUTP OUTN vcas rtail rbias rcomp output_stage
xtest VDDA VDDC VSS EN SEL0 SEL1 SEL2 vcas rtail rbias rcomp ip_test ATEST enc tapa tapb test_mirror

* wire estimates, 300 um runs across the macro
cw_imodref imodref VSS 40f
cw_ibiasref ibiasref VSS 40f
cw_icompt icompt VSS 40f
cw_iclamp iclamp VSS 40f
cw_vcas vcas VSS 40f
cw_rtail rtail VSS 40f
cw_rbias rbias VSS 40f
cw_rcomp rcomp VSS 40f
cw_tapa tapa VSS 40f
cw_tapb tapb VSS 40f
.ends vcsel_driver
