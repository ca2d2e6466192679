v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -1200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -600 -1160 0 0 {name=p2 lab=VDDC}
C {iopin.sym} -600 -1120 0 0 {name=p3 lab=VSS}
C {ipin.sym} -600 -1080 0 0 {name=p4 lab=GP}
C {ipin.sym} -600 -1040 0 0 {name=p5 lab=GN}
C {ipin.sym} -600 -1000 0 0 {name=p6 lab=IMODREF}
C {ipin.sym} -600 -960 0 0 {name=p7 lab=IBIASREF}
C {iopin.sym} -600 -880 0 0 {name=p9 lab=OUTP}
C {iopin.sym} -600 -840 0 0 {name=p10 lab=OUTN}
C {opin.sym} -600 -800 0 0 {name=p11 lab=VCAS}
C {iopin.sym} -600 -760 0 0 {name=p12 lab=RTAIL}
C {iopin.sym} -600 -720 0 0 {name=p13 lab=RBIAS}
C {ipin.sym} -600 -640 0 0 {name=p15 lab=VH}
C {opin.sym} -600 -600 0 0 {name=p16 lab=VBN}
C {ipin.sym} -600 -560 0 0 {name=p17 lab=VBNREF}
T {modulation stack} 0 -1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -1150 0 0 {name=MCASP l=0.45u w=1360u ng=68 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -1180 0 0 {name=l15 lab=OUTP}
C {lab_pin.sym} -20 -1150 0 0 {name=l16 lab=VCAS}
C {lab_pin.sym} 20 -1120 0 0 {name=l17 lab=MIDP}
C {lab_pin.sym} 20 -1150 0 0 {name=l18 lab=VSS}
T {hv cascode, 0.22 v vdsat at 12 ma, small source cap for the falling edge} 50 -1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -950 0 0 {name=MCASN l=0.45u w=1360u ng=68 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -980 0 0 {name=l19 lab=OUTN}
C {lab_pin.sym} -20 -950 0 0 {name=l20 lab=VCAS}
C {lab_pin.sym} 20 -920 0 0 {name=l21 lab=MIDN}
C {lab_pin.sym} 20 -950 0 0 {name=l22 lab=VSS}
T {matches outp side} 50 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -750 0 0 {name=MSWP l=0.13u w=4u ng=2 m=100 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -780 0 0 {name=l23 lab=MIDP}
C {lab_pin.sym} -20 -750 0 0 {name=l24 lab=GP}
C {lab_pin.sym} 20 -720 0 0 {name=l25 lab=TAIL}
C {lab_pin.sym} 20 -750 0 0 {name=l26 lab=VSS}
T {switch, 100 units of the slice, 0.9 pf of gate. the gate charge sets the edge, and vh rises as the switch narrows: at 0.75 of the first width the vh loop opened at the clamp at slow_hot, so the switch stops at 0.8} 50 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -550 0 0 {name=MSWN l=0.13u w=4u ng=2 m=100 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -580 0 0 {name=l27 lab=MIDN}
C {lab_pin.sym} -20 -550 0 0 {name=l28 lab=GN}
C {lab_pin.sym} 20 -520 0 0 {name=l29 lab=TAIL}
C {lab_pin.sym} 20 -550 0 0 {name=l30 lab=VSS}
T {matches gp side} 50 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -350 0 0 {name=MTAIL l=1.5u w=90u ng=15 m=100 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -380 0 0 {name=l31 lab=TAIL}
C {lab_pin.sym} -20 -350 0 0 {name=l32 lab=VBN}
C {lab_pin.sym} 20 -320 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 20 -350 0 0 {name=l34 lab=VSS}
T {tail, 100 units of 90/1.5 um, so that one slice matches the hundred within about 1 % down to 20 ua a unit} 50 -360 0 0 0.2 0.2 {}
C {capa.sym} 500 -750 0 0 {name=CWGP value=40f m=1}
C {lab_pin.sym} 500 -780 0 0 {name=l35 lab=GP}
C {lab_pin.sym} 500 -720 0 0 {name=l36 lab=VSS}
T {wire estimate} 530 -760 0 0 0.2 0.2 {}
C {capa.sym} 500 -550 0 0 {name=CWGN value=40f m=1}
C {lab_pin.sym} 500 -580 0 0 {name=l37 lab=GN}
C {lab_pin.sym} 500 -520 0 0 {name=l38 lab=VSS}
T {wire estimate} 530 -560 0 0 0.2 0.2 {}
C {capa.sym} 500 -350 0 0 {name=CWTAIL value=30f m=1}
C {lab_pin.sym} 500 -380 0 0 {name=l39 lab=TAIL}
C {lab_pin.sym} 500 -320 0 0 {name=l40 lab=VSS}
T {wire estimate} 530 -360 0 0 0.2 0.2 {}
C {capa.sym} 500 -1150 0 0 {name=CWOUTP value=60f m=1}
C {lab_pin.sym} 500 -1180 0 0 {name=l41 lab=OUTP}
C {lab_pin.sym} 500 -1120 0 0 {name=l42 lab=VSS}
T {wire estimate} 530 -1160 0 0 0.2 0.2 {}
C {capa.sym} 500 -950 0 0 {name=CWOUTN value=60f m=1}
C {lab_pin.sym} 500 -980 0 0 {name=l43 lab=OUTN}
C {lab_pin.sym} 500 -920 0 0 {name=l44 lab=VSS}
T {wire estimate} 530 -960 0 0 0.2 0.2 {}
T {bias sink} 900 -1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -1150 0 0 {name=MCASB l=0.45u w=500u ng=25 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -1180 0 0 {name=l45 lab=OUTP}
C {lab_pin.sym} 880 -1150 0 0 {name=l46 lab=IBIASREF}
C {lab_pin.sym} 920 -1120 0 0 {name=l47 lab=BMID}
C {lab_pin.sym} 920 -1150 0 0 {name=l48 lab=VSS}
T {bias cascode, narrow to keep outp light. its gate is the reference stack's top, so its source sits at vbb} 950 -1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -950 0 0 {name=MBIAS l=4u w=64u ng=8 m=100 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -980 0 0 {name=l49 lab=BMID}
C {lab_pin.sym} 880 -950 0 0 {name=l50 lab=VBB}
C {lab_pin.sym} 920 -920 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 920 -950 0 0 {name=l52 lab=VSS}
T {bias sink, 100 units of 64/4 um, because the test slice's own vt mismatch sets the test pin's bias reading, about 0.5 % for one sigma at 1 ma} 950 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -750 0 0 {name=MBRCAS l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -780 0 0 {name=l53 lab=IBIASREF}
C {lab_pin.sym} 880 -750 0 0 {name=l54 lab=IBIASREF}
C {lab_pin.sym} 920 -720 0 0 {name=l55 lab=VBB}
C {lab_pin.sym} 920 -750 0 0 {name=l56 lab=VSS}
T {cascode replica, 1/100 of mcasb at its density, so that the sink's drain sits at vbb as the reference's does} 950 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -550 0 0 {name=MBREF l=4u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -580 0 0 {name=l57 lab=VBB}
C {lab_pin.sym} 880 -550 0 0 {name=l58 lab=VBB}
C {lab_pin.sym} 920 -520 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 920 -550 0 0 {name=l60 lab=VSS}
T {bias reference unit} 950 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -350 0 0 {name=CVBB model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -380 0 0 {name=l61 lab=VBB}
C {lab_pin.sym} 900 -320 0 0 {name=l62 lab=VSS}
T {gate decoupling} 930 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -350 0 0 {name=CVCASB model=cap_cmim w=42u l=42u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -380 0 0 {name=l155 lab=IBIASREF}
C {lab_pin.sym} 1300 -320 0 0 {name=l156 lab=VSS}
T {cascode gate decoupling, takes the kick of outp through mcasb. twice the first area, as cvcas} 1330 -360 0 0 0.2 0.2 {}
T {modulation reference} 1800 -1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -1150 0 0 {name=MCREF l=0.13u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -1180 0 0 {name=l201 lab=IMODREF}
C {lab_pin.sym} 1780 -1150 0 0 {name=l202 lab=VH}
C {lab_pin.sym} 1820 -1120 0 0 {name=l203 lab=DREF}
C {lab_pin.sym} 1820 -1150 0 0 {name=l204 lab=VSS}
T {follower on vh at mswfollow's density, so the switch slice's drain sits at the pair's drain level} 1850 -1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -950 0 0 {name=MSWREF l=0.13u w=3.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -980 0 0 {name=l205 lab=DREF}
C {lab_pin.sym} 1780 -950 0 0 {name=l206 lab=VH}
C {lab_pin.sym} 1820 -920 0 0 {name=l207 lab=TREF}
C {lab_pin.sym} 1820 -950 0 0 {name=l208 lab=VSS}
T {switch slice, 12/15 of a unit of the pair as mtref carries, on vh as the pair's high level} 1850 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -750 0 0 {name=MTREF l=1.5u w=72u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -780 0 0 {name=l209 lab=TREF}
C {lab_pin.sym} 1780 -750 0 0 {name=l210 lab=VBNREF}
C {lab_pin.sym} 1820 -720 0 0 {name=l211 lab=VSS}
C {lab_pin.sym} 1820 -750 0 0 {name=l212 lab=VSS}
T {tail reference unit less the three fingers in msink. its gate is a pin so that the loop can be broken there} 1850 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -1150 0 0 {name=MMSHIFT l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -1180 0 0 {name=l213 lab=IMODREF}
C {lab_pin.sym} 2180 -1150 0 0 {name=l214 lab=IMODREF}
C {lab_pin.sym} 2220 -1120 0 0 {name=l215 lab=VBN}
C {lab_pin.sym} 2220 -1150 0 0 {name=l216 lab=VSS}
T {level shift from imodref down to vbn on msink's share. wide, so imodref stays near 1 v while the hold takes the whole reference current} 2250 -1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -950 0 0 {name=MFSINK l=4u w=1u ng=1 m=9 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -980 0 0 {name=l217 lab=VBN}
C {lab_pin.sym} 2180 -950 0 0 {name=l218 lab=FLOOR}
C {lab_pin.sym} 2220 -920 0 0 {name=l219 lab=VSS}
C {lab_pin.sym} 2220 -950 0 0 {name=l220 lab=VSS}
T {floor sink, 9/10 of the floor source, so vbn discharges when imodref falls, also at test tap b} 2250 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -750 0 0 {name=MFDIODE l=4u w=1u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -780 0 0 {name=l221 lab=FLOOR}
C {lab_pin.sym} 2180 -750 0 0 {name=l222 lab=FLOOR}
C {lab_pin.sym} 2220 -720 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 2220 -750 0 0 {name=l224 lab=VSS}
T {floor diode, ten units against the sinks' nine and twice ten} 2250 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -550 0 0 {name=MSINK l=1.5u w=17.1u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -580 0 0 {name=l401 lab=VBN}
C {lab_pin.sym} 2180 -550 0 0 {name=l402 lab=VBN}
C {lab_pin.sym} 2220 -520 0 0 {name=l403 lab=VSS}
C {lab_pin.sym} 2220 -550 0 0 {name=l404 lab=VSS}
T {the shift's sink, three fingers of the unit, which also hold vbn down against the tail's kick when vcas and vh arrive. 5.7 um fingers in place of 6 um take back the extra current of their drains at vbn} 2250 -560 0 0 0.2 0.2 {}
C {capa.sym} 1800 -550 0 0 {name=CWVBN value=40f m=1}
C {lab_pin.sym} 1800 -580 0 0 {name=l75 lab=VBN}
C {lab_pin.sym} 1800 -520 0 0 {name=l76 lab=VSS}
T {wire estimate. the tail's own gates, well over 100 pf, decouple vbn, so it has no capacitor of its own} 1830 -560 0 0 0.2 0.2 {}
T {cascode gate} 2700 -1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -1150 0 0 {name=MPREF l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -1120 0 0 {name=l77 lab=PGATE}
C {lab_pin.sym} 2680 -1150 0 0 {name=l78 lab=PGATE}
C {lab_pin.sym} 2720 -1180 0 0 {name=l79 lab=VDDA}
C {lab_pin.sym} 2720 -1150 0 0 {name=l80 lab=VDDA}
T {copy of imodref / 5} 2750 -1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -950 0 0 {name=MPOUT l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -920 0 0 {name=l81 lab=VCAS}
C {lab_pin.sym} 2680 -950 0 0 {name=l82 lab=PGATE}
C {lab_pin.sym} 2720 -980 0 0 {name=l83 lab=VDDA}
C {lab_pin.sym} 2720 -950 0 0 {name=l84 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 -750 0 0 {name=MCASCOPY l=0.45u w=80u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -780 0 0 {name=l85 lab=PGATE}
C {lab_pin.sym} 2680 -750 0 0 {name=l86 lab=VDDC}
C {lab_pin.sym} 2720 -720 0 0 {name=l87 lab=PDROP}
C {lab_pin.sym} 2720 -750 0 0 {name=l88 lab=VSS}
T {hv cascode on vddc, so the slice drain sits a threshold under vddc and never beyond the core supply, also while vddc is absent. wide, for a small vgs at slow_cold} 2750 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -550 0 0 {name=MSWCOPY l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -580 0 0 {name=l89 lab=PDROP}
C {lab_pin.sym} 2680 -550 0 0 {name=l90 lab=VH}
C {lab_pin.sym} 2720 -520 0 0 {name=l91 lab=PTAIL}
C {lab_pin.sym} 2720 -550 0 0 {name=l92 lab=VSS}
T {switch slice / 5} 2750 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -350 0 0 {name=MTCOPY l=1.5u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -380 0 0 {name=l93 lab=PTAIL}
C {lab_pin.sym} 2680 -350 0 0 {name=l94 lab=VBN}
C {lab_pin.sym} 2720 -320 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 2720 -350 0 0 {name=l96 lab=VSS}
T {tail slice / 5} 2750 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 -1150 0 0 {name=MCASREF l=0.45u w=2.72u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -1180 0 0 {name=l97 lab=VCAS}
C {lab_pin.sym} 3480 -1150 0 0 {name=l98 lab=VCAS}
C {lab_pin.sym} 3520 -1120 0 0 {name=l99 lab=TFOLLOW}
C {lab_pin.sym} 3520 -1150 0 0 {name=l100 lab=VSS}
T {cascode replica at the output density} 3550 -1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -750 0 0 {name=MSWFOLLOW l=0.13u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -780 0 0 {name=l103 lab=VDDC}
C {lab_pin.sym} 3480 -750 0 0 {name=l104 lab=VH}
C {lab_pin.sym} 3520 -720 0 0 {name=l105 lab=TFOLLOW}
C {lab_pin.sym} 3520 -750 0 0 {name=l106 lab=VSS}
T {follower on vh at a tenth of the switch's density (an eighth at the switch's first width), so the pair's drains sit near the edge of the switch's saturation at every corner and level. the switch's own vdsat of 0.2 to 0.27 v leaves no room for more at slow_hot} 3550 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -550 0 0 {name=MTFOLLOW l=1.5u w=90u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -580 0 0 {name=l107 lab=TFOLLOW}
C {lab_pin.sym} 3480 -550 0 0 {name=l108 lab=VBN}
C {lab_pin.sym} 3520 -520 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 3520 -550 0 0 {name=l110 lab=VSS}
T {tail slice, the follower's current} 3550 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 -350 0 0 {name=CVCAS model=cap_cmim w=71u l=71u m=1 spiceprefix=X}
C {lab_pin.sym} 3500 -380 0 0 {name=l111 lab=VCAS}
C {lab_pin.sym} 3500 -320 0 0 {name=l112 lab=VSS}
T {cascode gate decoupling, twice the first area, since the pair's edges kick vcas through the cascodes} 3530 -360 0 0 0.2 0.2 {}
C {capa.sym} 3900 -350 0 0 {name=CWVCAS value=50f m=1}
C {lab_pin.sym} 3900 -380 0 0 {name=l113 lab=VCAS}
C {lab_pin.sym} 3900 -320 0 0 {name=l114 lab=VSS}
T {wire estimate} 3930 -360 0 0 0.2 0.2 {}
T {test replicas} 4400 -1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 -1150 0 0 {name=MSWRT l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 -1180 0 0 {name=l115 lab=RTAIL}
C {lab_pin.sym} 4380 -1150 0 0 {name=l116 lab=VH}
C {lab_pin.sym} 4420 -1120 0 0 {name=l117 lab=TRT}
C {lab_pin.sym} 4420 -1150 0 0 {name=l118 lab=VSS}
T {switch slice, holds the slice drain at the tail voltage} 4450 -1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 -950 0 0 {name=MRTAIL l=1.5u w=90u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 -980 0 0 {name=l119 lab=TRT}
C {lab_pin.sym} 4380 -950 0 0 {name=l120 lab=VBN}
C {lab_pin.sym} 4420 -920 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 4420 -950 0 0 {name=l122 lab=VSS}
T {tail slice} 4450 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 -750 0 0 {name=MRBIAS l=4u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 -780 0 0 {name=l123 lab=RBIAS}
C {lab_pin.sym} 4380 -750 0 0 {name=l124 lab=VBB}
C {lab_pin.sym} 4420 -720 0 0 {name=l125 lab=VSS}
C {lab_pin.sym} 4420 -750 0 0 {name=l126 lab=VSS}
T {bias slice} 4450 -760 0 0 0.2 0.2 {}
T {reference floor} 5200 -1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5200 -1150 0 0 {name=MFLOORA l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 -1120 0 0 {name=l229 lab=FLOORMID}
C {lab_pin.sym} 5180 -1150 0 0 {name=l230 lab=VSS}
C {lab_pin.sym} 5220 -1180 0 0 {name=l231 lab=VDDA}
C {lab_pin.sym} 5220 -1150 0 0 {name=l232 lab=VDDA}
T {two in series for about 1 ua from vdda} 5250 -1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5200 -950 0 0 {name=MFLOORB l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 -920 0 0 {name=l233 lab=IMODREF}
C {lab_pin.sym} 5180 -950 0 0 {name=l234 lab=VSS}
C {lab_pin.sym} 5220 -980 0 0 {name=l235 lab=FLOORMID}
C {lab_pin.sym} 5220 -950 0 0 {name=l236 lab=VDDA}
T {second half of the series pair} 5250 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5200 -750 0 0 {name=MFLOORREFA l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 -720 0 0 {name=l237 lab=FLOORREFMID}
C {lab_pin.sym} 5180 -750 0 0 {name=l238 lab=VSS}
C {lab_pin.sym} 5220 -780 0 0 {name=l239 lab=VDDA}
C {lab_pin.sym} 5220 -750 0 0 {name=l240 lab=VDDA}
T {matched to the floor source, feeds the floor sink} 5250 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5200 -550 0 0 {name=MFLOORREFB l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 -520 0 0 {name=l241 lab=FLOOR}
C {lab_pin.sym} 5180 -550 0 0 {name=l242 lab=VSS}
C {lab_pin.sym} 5220 -580 0 0 {name=l243 lab=FLOORREFMID}
C {lab_pin.sym} 5220 -550 0 0 {name=l244 lab=VDDA}
T {second half, as mfloorb} 5250 -560 0 0 0.2 0.2 {}
T {tail gate hold} 6000 -1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6000 -1150 0 0 {name=MPULL l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6020 -1120 0 0 {name=l143 lab=VDDCLOW}
C {lab_pin.sym} 5980 -1150 0 0 {name=l144 lab=VSS}
C {lab_pin.sym} 6020 -1180 0 0 {name=l145 lab=VDDA}
C {lab_pin.sym} 6020 -1150 0 0 {name=l146 lab=VDDA}
T {about 3 ua, from vdda alone} 6050 -1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6000 -950 0 0 {name=MSENSE l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 -980 0 0 {name=l147 lab=VDDCLOW}
C {lab_pin.sym} 5980 -950 0 0 {name=l148 lab=VDDC}
C {lab_pin.sym} 6020 -920 0 0 {name=l149 lab=VSS}
C {lab_pin.sym} 6020 -950 0 0 {name=l150 lab=VSS}
T {weak, so it trips at 0.85 to 0.97 v of vddc, once the reference switch can carry imodref} 6050 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6000 -750 0 0 {name=MHOLD l=0.45u w=36u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 -780 0 0 {name=l151 lab=VBN}
C {lab_pin.sym} 5980 -750 0 0 {name=l152 lab=HOLDG}
C {lab_pin.sym} 6020 -720 0 0 {name=l153 lab=VSS}
C {lab_pin.sym} 6020 -750 0 0 {name=l154 lab=VSS}
T {36 um for the tail's ninefold gate area. vbn to vss while vddc is absent, because the reference switch is then off and imodref would lift the thin-oxide tail gate to vdda. the detector sees vddc alone: a hold driven from the ptat-biased vddc-good logic left the operating point from zero unsolvable} 6050 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6000 -550 0 0 {name=MHF l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 -580 0 0 {name=l300 lab=VDDA}
C {lab_pin.sym} 5980 -550 0 0 {name=l301 lab=VDDCLOW}
C {lab_pin.sym} 6020 -520 0 0 {name=l302 lab=HOLDG}
C {lab_pin.sym} 6020 -550 0 0 {name=l303 lab=VSS}
T {follower from the detector: charges chold while vddc is absent} 6050 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6000 -350 0 0 {name=MHD l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 -380 0 0 {name=l304 lab=HOLDG}
C {lab_pin.sym} 5980 -350 0 0 {name=l305 lab=VDDC}
C {lab_pin.sym} 6020 -320 0 0 {name=l306 lab=VSS}
C {lab_pin.sym} 6020 -350 0 0 {name=l307 lab=VSS}
T {0.2 to 0.9 ua once vddc is up, so chold falls slowly through the hold's threshold and vbn rises under the reference, with vcas following, rather than in a step} 6050 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6000 -150 0 0 {name=CHOLD model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {lab_pin.sym} 6000 -180 0 0 {name=l308 lab=HOLDG}
C {lab_pin.sym} 6000 -120 0 0 {name=l309 lab=VSS}
T {4 pf: imod reaches 99 % 9 to 34 us after vddc arrives} 6050 -160 0 0 0.2 0.2 {}
T {pair drain floor} 6800 -1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6800 -1150 0 0 {name=MFMIDP l=4u w=1u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6820 -1180 0 0 {name=l405 lab=MIDP}
C {lab_pin.sym} 6780 -1150 0 0 {name=l406 lab=FLOOR}
C {lab_pin.sym} 6820 -1120 0 0 {name=l407 lab=VSS}
C {lab_pin.sym} 6820 -1150 0 0 {name=l408 lab=VSS}
T {ten floor units, about 1 ua, so that the off switch's drain and the whole stack with the tail held sit a cascode drop under vcas and not on leakage. one unit left the stack drifting with en low} 6850 -1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6800 -950 0 0 {name=MFMIDN l=4u w=1u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6820 -980 0 0 {name=l409 lab=MIDN}
C {lab_pin.sym} 6780 -950 0 0 {name=l410 lab=FLOOR}
C {lab_pin.sym} 6820 -920 0 0 {name=l411 lab=VSS}
C {lab_pin.sym} 6820 -950 0 0 {name=l412 lab=VSS}
T {matches mfmidp} 6850 -960 0 0 0.2 0.2 {}
C {opin.sym} -600 -520 0 0 {name=p18 lab=HOLDG}
C {iopin.sym} -600 -480 0 0 {name=p19 lab=MIDP}
C {iopin.sym} -600 -440 0 0 {name=p20 lab=MIDN}
