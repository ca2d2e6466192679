* test-mode controller, its logic co-simulated through d_cosim between bridges

.subckt test_mode_ctrl VDDC VSS TCK TDI EN VDDC_GOOD SEL0 SEL1 SEL2 held=0

* inputs at vddc levels. en and vddc_good are read at the inverted node of an input inverter, and the wrapper
* inverts them back. an adc_bridge with its input high posts an event at the second point of every dc analysis,
* where it compares against an output state that was never written, and ngspice then solves that point again from
* zero. the inverters are hv devices, because the edges of the test mirror's down-shifters kick their outputs a
* few millivolts past the rails, beyond what a thin gate may take at 1.32 v
XNEN en_b EN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XPEN en_b EN VDDC VDDC sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XNGOOD good_b VDDC_GOOD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XPGOOD good_b VDDC_GOOD VDDC VDDC sg13_hv_pmos w=2u l=0.45u ng=1 m=1
.model input_bridge adc_bridge(in_low=0.45 in_high=0.65 rise_delay=10p fall_delay=10p)
ainputs [TCK TDI en_b good_b] [tck_d tdi_d en_b_d good_b_d] input_bridge

* the logic, with a flip-flop's clock-to-output delay
.model logic d_cosim(simulation="$ROOT/build/cosim/test_mode_cosim.so" delay=0.3n)
alogic [tck_d tdi_d en_b_d good_b_d] [sel2_d sel1_d sel0_d] logic

* each output bridge stands for the inverted node inside a buffer cell, so that d_cosim's zero, all that it gives
* in op, dc and ac, leaves sel low. held holds bits of the selection for the ac analyses, in which the logic never
* runs, and is 0 in the macro
.model sel0_bridge dac_bridge(out_low={1.2*(1 - floor(held) + 2*floor(held/2))} out_high=0 t_rise=0.1n t_fall=0.1n)
.model sel1_bridge dac_bridge(out_low={1.2*(1 - floor(held/2) + 2*floor(held/4))} out_high=0 t_rise=0.1n t_fall=0.1n)
.model sel2_bridge dac_bridge(out_low={1.2*(1 - floor(held/4) + 2*floor(held/8))} out_high=0 t_rise=0.1n t_fall=0.1n)
asel0 [sel0_d] [sel0_b] sel0_bridge
asel1 [sel1_d] [sel1_b] sel1_bridge
asel2 [sel2_d] [sel2_b] sel2_bridge

* output stages of sg13g2_buf_1
XN0 SEL0 sel0_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP0 SEL0 sel0_b VDDC VDDC sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN1 SEL1 sel1_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP1 SEL1 sel1_b VDDC VDDC sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN2 SEL2 sel2_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP2 SEL2 sel2_b VDDC VDDC sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends test_mode_ctrl
