* vcsel driver macro

.include modulation.spice
.include test_mode_ctrl.spice

* held_select holds the selection for ac benches, and is 0 in the macro
.subckt vcsel_driver VDDA VDDC VSS DINP DINN OUTP OUTN MPD CAPC VBG EN
+ TCSTART0 TCSTART1 TCSTART2 TCSTART3 TCSLOPE0 TCSLOPE1 TCSLOPE2 TCSLOPE3
+ MODSET0 MODSET1 MODSET2 MODSET3 MODSET4 MODSET5 MODSET6 APCSET0 APCSET1 APCSET2 APCSET3 APCSET4
+ CEILSET0 CEILSET1 CEILSET2 CEILSET3 CEILSET4 PESET0 PESET1 PESET2 TCK TDI ATEST held_select=0
xmodulation VDDA VSS EN TCSTART0 TCSTART1 TCSTART2 TCSTART3 TCSLOPE0 TCSLOPE1 TCSLOPE2 TCSLOPE3
+ MODSET0 MODSET1 MODSET2 MODSET3 MODSET4 MODSET5 MODSET6 imodref imodcopy ip_apc1 ip_apc2 ip_pd ip_test
+ iclamp tapa tapb ip_tap PESET0 PESET1 PESET2 modulation
* each loop's two break pins share one net, which only the loop testbenches' netlists split
xapc VDDA VSS EN VBG MPD CAPC APCSET0 APCSET1 APCSET2 APCSET3 APCSET4 ip_apc1 ip_apc2 imodcopy ibiasref
+ iclamp CEILSET0 CEILSET1 CEILSET2 CEILSET3 CEILSET4 vbg_gate vbg_gate PESET0 PESET1 PESET2 apc_amp
xpredriver VDDC VSS DINP DINN ip_pd gp gn vbn vh vh_gate vh_gate holdg sh1p sh1n predriver
xoutput VDDA VDDC VSS gp gn imodref ibiasref OUTP OUTN vcas rtail rbias vh vbn vbn holdg midp midn output_stage
* pre-emphasis tap, driven from the gate driver's inputs and steering into the main pair's drains
xtapdriver VDDC VSS PESET0 PESET1 PESET2 ip_tap sh1p sh1n vh tp0 tn0 tp1 tn1 tp2 tn2 tap_driver
xtappair VSS vbn midp midn tp0 tn0 tp1 tn1 tp2 tn2 tap_pair
* the bias cascode gate is the top of the bias reference stack, on ibiasref
xtest VDDA VDDC VSS EN sel0 sel1 sel2 vcas ibiasref rtail rbias ip_test ATEST enc tapa tapb goodc test_mirror
xcontrol VDDC VSS TCK TDI enc goodc sel0 sel1 sel2 test_mode_ctrl held={held_select}

* wire estimates, 300 um runs across the macro
cw_imodref imodref VSS 40f
cw_ibiasref ibiasref VSS 40f
cw_iclamp iclamp VSS 40f
cw_vcas vcas VSS 40f
cw_vcasb ibiasref VSS 40f
cw_vh vh VSS 40f
cw_ip_tap ip_tap VSS 40f
cw_vbn vbn VSS 40f
cw_holdg holdg VSS 40f
cw_rtail rtail VSS 40f
cw_rbias rbias VSS 40f
cw_tapa tapa VSS 40f
cw_tapb tapb VSS 40f
cw_enc enc VSS 40f
cw_goodc goodc VSS 40f
cw_sel0 sel0 VSS 40f
cw_sel1 sel1 VSS 40f
cw_sel2 sel2 VSS 40f
* tck and tdi end at the logic's input bridges and get no estimate. With the bench's 100 ohm it would only add a
* 4 ps time constant, which triples the time steps at every edge of the key
.ends vcsel_driver
