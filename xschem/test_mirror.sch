v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p0 lab=VDDA}
C {iopin.sym} -600 40 0 0 {name=p1 lab=VDDC}
C {iopin.sym} -600 80 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 120 0 0 {name=p3 lab=EN}
C {ipin.sym} -600 160 0 0 {name=p4 lab=SEL0}
C {ipin.sym} -600 200 0 0 {name=p5 lab=SEL1}
C {ipin.sym} -600 520 0 0 {name=p13 lab=SEL2}
C {ipin.sym} -600 240 0 0 {name=p6 lab=VCAS}
C {ipin.sym} -600 680 0 0 {name=p17 lab=VCASB}
C {iopin.sym} -600 280 0 0 {name=p7 lab=RTAIL}
C {iopin.sym} -600 320 0 0 {name=p8 lab=RBIAS}
C {ipin.sym} -600 400 0 0 {name=p10 lab=IP_TEST}
C {iopin.sym} -600 440 0 0 {name=p11 lab=ATEST}
C {opin.sym} -600 480 0 0 {name=p12 lab=ENC}
C {opin.sym} -600 560 0 0 {name=p14 lab=TAPA}
C {opin.sym} -600 600 0 0 {name=p15 lab=TAPB}
C {opin.sym} -600 640 0 0 {name=p16 lab=GOODC}
T {en down to vddc} -40 -60 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 120 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 0 {name=l1 lab=ENBC}
C {lab_pin.sym} -20 120 0 1 {name=l2 lab=EN}
C {lab_pin.sym} 20 90 0 0 {name=l3 lab=VDDC}
C {lab_pin.sym} 20 120 0 0 {name=l4 lab=VDDC}
T {hv gates take en at vdda} 70 160 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 120 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 90 0 0 {name=l5 lab=ENBC}
C {lab_pin.sym} 400 120 0 1 {name=l6 lab=EN}
C {lab_pin.sym} 440 150 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 440 120 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 120 0 0 {name=M3P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 150 0 0 {name=l9 lab=ENC}
C {lab_pin.sym} 820 120 0 1 {name=l10 lab=ENBC}
C {lab_pin.sym} 860 90 0 0 {name=l11 lab=VDDC}
C {lab_pin.sym} 860 120 0 0 {name=l12 lab=VDDC}
T {hv inverter on vddc, because enbc rises 10 to 90 mv over vddc as en rises, through the first stage's gate overlap, which a thin gate at 1.32 v may not take. pmos twice the nmos, as in the vddc-good stage} 910 160 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 120 0 0 {name=M3N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 90 0 0 {name=l13 lab=ENC}
C {lab_pin.sym} 1240 120 0 1 {name=l14 lab=ENBC}
C {lab_pin.sym} 1280 150 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1280 120 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1700 120 0 0 {name=CENC model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 1700 90 0 0 {name=l395 lab=ENC}
C {lab_pin.sym} 1700 150 0 0 {name=l396 lab=VSS}
T {about 1.35 pf, so that enbc's fall and rise kick enc no more than about 1 mv past vddc or vss into the controller's thin gates. it adds about 10 ns to en, far inside the reset} 1770 160 0 0 0.16 0.16 {}
T {vddc good down to vddc} 2480 -60 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 120 0 0 {name=M42P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 150 0 0 {name=l385 lab=GOODC}
C {lab_pin.sym} 2500 120 0 1 {name=l386 lab=VBAD}
C {lab_pin.sym} 2540 90 0 0 {name=l387 lab=VDDC}
C {lab_pin.sym} 2540 120 0 0 {name=l388 lab=VDDC}
T {one stage from vbad, which also holds goodc low while vddc is absent. pmos twice the nmos, since its gate swings only vddc} 2590 160 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 120 0 0 {name=M42N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 90 0 0 {name=l389 lab=GOODC}
C {lab_pin.sym} 2920 120 0 1 {name=l390 lab=VBAD}
C {lab_pin.sym} 2960 150 0 0 {name=l391 lab=VSS}
C {lab_pin.sym} 2960 120 0 0 {name=l392 lab=VSS}
T {vddc-good detector} -40 360 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 540 0 0 {name=M4 l=2u w=2u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l17 lab=IP_TEST}
C {lab_pin.sym} -20 540 0 1 {name=l18 lab=IP_TEST}
C {lab_pin.sym} 20 570 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 540 0 0 {name=l20 lab=VSS}
T {5 units, 2 ua each} 70 580 0 0 0.16 0.16 {}
T {fixed pull-up of about 2 ua, kept off the ptat loop so that the operating point from zero converges} 1310 580 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 540 0 0 {name=M7 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 570 0 0 {name=l29 lab=VBAD}
C {lab_pin.sym} 1240 540 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 1280 510 0 0 {name=l31 lab=VDDA}
C {lab_pin.sym} 1280 540 0 0 {name=l32 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 540 0 0 {name=M8 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 510 0 0 {name=l33 lab=VBAD}
C {lab_pin.sym} 1660 540 0 1 {name=l34 lab=VDDC}
C {lab_pin.sym} 1700 570 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 1700 540 0 0 {name=l36 lab=VSS}
T {vgs near 0.9 v at the pull-up current sets the trip} 1750 580 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 540 0 0 {name=M9P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 0 {name=l37 lab=VGOOD}
C {lab_pin.sym} 2080 540 0 1 {name=l38 lab=VBAD}
C {lab_pin.sym} 2120 510 0 0 {name=l39 lab=VDDA}
C {lab_pin.sym} 2120 540 0 0 {name=l40 lab=VDDA}
T {static, slow input edge is harmless} 2170 580 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 840 0 0 {name=M9N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l41 lab=VGOOD}
C {lab_pin.sym} -20 840 0 1 {name=l42 lab=VBAD}
C {lab_pin.sym} 20 870 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 20 840 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 840 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 870 0 0 {name=l45 lab=ACTB}
C {lab_pin.sym} 400 840 0 1 {name=l46 lab=EN}
C {lab_pin.sym} 440 810 0 0 {name=l47 lab=VDDA}
C {lab_pin.sym} 440 840 0 0 {name=l48 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 840 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 870 0 0 {name=l49 lab=ACTB}
C {lab_pin.sym} 820 840 0 1 {name=l50 lab=VGOOD}
C {lab_pin.sym} 860 810 0 0 {name=l51 lab=VDDA}
C {lab_pin.sym} 860 840 0 0 {name=l52 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 840 0 0 {name=M12 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 810 0 0 {name=l53 lab=ACTB}
C {lab_pin.sym} 1240 840 0 1 {name=l54 lab=EN}
C {lab_pin.sym} 1280 870 0 0 {name=l55 lab=ACT1}
C {lab_pin.sym} 1280 840 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 840 0 0 {name=M13 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 810 0 0 {name=l57 lab=ACT1}
C {lab_pin.sym} 1660 840 0 1 {name=l58 lab=VGOOD}
C {lab_pin.sym} 1700 870 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1700 840 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 840 0 0 {name=M14P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 870 0 0 {name=l61 lab=ACT}
C {lab_pin.sym} 2080 840 0 1 {name=l62 lab=ACTB}
C {lab_pin.sym} 2120 810 0 0 {name=l63 lab=VDDA}
C {lab_pin.sym} 2120 840 0 0 {name=l64 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1140 0 0 {name=M14N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1110 0 0 {name=l65 lab=ACT}
C {lab_pin.sym} -20 1140 0 1 {name=l66 lab=ACTB}
C {lab_pin.sym} 20 1170 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 20 1140 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 1140 0 0 {name=CACT model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 300 1110 0 0 {name=l393 lab=ACT}
C {lab_pin.sym} 300 1170 0 0 {name=l394 lab=VSS}
T {about 0.2 pf slows act's edges about tenfold, so that the vddc-good trip couples no spike into atest. a capacitor leaves every dc point as it was} 370 1180 0 0 0.16 0.16 {}
T {level shifters} -40 1380 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=M15P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1590 0 0 {name=l69 lab=SELB0C}
C {lab_pin.sym} -20 1560 0 1 {name=l70 lab=SEL0}
C {lab_pin.sym} 20 1530 0 0 {name=l71 lab=VDDC}
C {lab_pin.sym} 20 1560 0 0 {name=l72 lab=VDDC}
T {complement on vddc} 70 1600 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1560 0 0 {name=M15N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1530 0 0 {name=l73 lab=SELB0C}
C {lab_pin.sym} 400 1560 0 1 {name=l74 lab=SEL0}
C {lab_pin.sym} 440 1590 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 440 1560 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1560 0 0 {name=M17 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1530 0 0 {name=l77 lab=Q0B}
C {lab_pin.sym} 820 1560 0 1 {name=l78 lab=SEL0}
C {lab_pin.sym} 860 1590 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 860 1560 0 0 {name=l80 lab=VSS}
T {wide, wins at 0.9 v of gate} 910 1600 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1560 0 0 {name=M18 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1530 0 0 {name=l81 lab=Q0}
C {lab_pin.sym} 1240 1560 0 1 {name=l82 lab=SELB0C}
C {lab_pin.sym} 1280 1590 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1280 1560 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1560 0 0 {name=M19 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1590 0 0 {name=l85 lab=Q0B}
C {lab_pin.sym} 1660 1560 0 1 {name=l86 lab=Q0}
C {lab_pin.sym} 1700 1530 0 0 {name=l87 lab=VDDA}
C {lab_pin.sym} 1700 1560 0 0 {name=l88 lab=VDDA}
T {long, weak latch} 1750 1600 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1560 0 0 {name=M20 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1590 0 0 {name=l89 lab=Q0}
C {lab_pin.sym} 2080 1560 0 1 {name=l90 lab=Q0B}
C {lab_pin.sym} 2120 1530 0 0 {name=l91 lab=VDDA}
C {lab_pin.sym} 2120 1560 0 0 {name=l92 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1860 0 0 {name=M16P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1890 0 0 {name=l93 lab=SELB1C}
C {lab_pin.sym} -20 1860 0 1 {name=l94 lab=SEL1}
C {lab_pin.sym} 20 1830 0 0 {name=l95 lab=VDDC}
C {lab_pin.sym} 20 1860 0 0 {name=l96 lab=VDDC}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1860 0 0 {name=M16N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1830 0 0 {name=l97 lab=SELB1C}
C {lab_pin.sym} 400 1860 0 1 {name=l98 lab=SEL1}
C {lab_pin.sym} 440 1890 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 440 1860 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1860 0 0 {name=M21 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1830 0 0 {name=l101 lab=Q1B}
C {lab_pin.sym} 820 1860 0 1 {name=l102 lab=SEL1}
C {lab_pin.sym} 860 1890 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 860 1860 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1860 0 0 {name=M22 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1830 0 0 {name=l105 lab=Q1}
C {lab_pin.sym} 1240 1860 0 1 {name=l106 lab=SELB1C}
C {lab_pin.sym} 1280 1890 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 1280 1860 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1860 0 0 {name=M23 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1890 0 0 {name=l109 lab=Q1B}
C {lab_pin.sym} 1660 1860 0 1 {name=l110 lab=Q1}
C {lab_pin.sym} 1700 1830 0 0 {name=l111 lab=VDDA}
C {lab_pin.sym} 1700 1860 0 0 {name=l112 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1860 0 0 {name=M24 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1890 0 0 {name=l113 lab=Q1}
C {lab_pin.sym} 2080 1860 0 1 {name=l114 lab=Q1B}
C {lab_pin.sym} 2120 1830 0 0 {name=l115 lab=VDDA}
C {lab_pin.sym} 2120 1860 0 0 {name=l116 lab=VDDA}
T {decode, gated by en and vddc good} -40 2100 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2280 0 0 {name=M25PA l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 0 {name=l117 lab=SBB}
C {lab_pin.sym} -20 2280 0 1 {name=l118 lab=Q1B}
C {lab_pin.sym} 20 2250 0 0 {name=l119 lab=VDDA}
C {lab_pin.sym} 20 2280 0 0 {name=l120 lab=VDDA}
T {001 bias, act at the bottom avoids charge sharing} 70 2320 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2280 0 0 {name=M25PB l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2310 0 0 {name=l121 lab=SBB}
C {lab_pin.sym} 400 2280 0 1 {name=l122 lab=Q0}
C {lab_pin.sym} 440 2250 0 0 {name=l123 lab=VDDA}
C {lab_pin.sym} 440 2280 0 0 {name=l124 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2280 0 0 {name=M25PC l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2310 0 0 {name=l125 lab=SBB}
C {lab_pin.sym} 820 2280 0 1 {name=l126 lab=ACT}
C {lab_pin.sym} 860 2250 0 0 {name=l127 lab=VDDA}
C {lab_pin.sym} 860 2280 0 0 {name=l128 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2280 0 0 {name=M25NA l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2250 0 0 {name=l129 lab=250}
C {lab_pin.sym} 1240 2280 0 1 {name=l130 lab=Q1B}
C {lab_pin.sym} 1280 2310 0 0 {name=l131 lab=251}
C {lab_pin.sym} 1280 2280 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2280 0 0 {name=M25NB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2250 0 0 {name=l133 lab=251}
C {lab_pin.sym} 1660 2280 0 1 {name=l134 lab=Q0}
C {lab_pin.sym} 1700 2310 0 0 {name=l135 lab=252}
C {lab_pin.sym} 1700 2280 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2280 0 0 {name=M25NC l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2250 0 0 {name=l137 lab=252}
C {lab_pin.sym} 2080 2280 0 1 {name=l138 lab=ACT}
C {lab_pin.sym} 2120 2310 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 2120 2280 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2580 0 0 {name=M26P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2610 0 0 {name=l141 lab=SB}
C {lab_pin.sym} -20 2580 0 1 {name=l142 lab=SBB}
C {lab_pin.sym} 20 2550 0 0 {name=l143 lab=VDDA}
C {lab_pin.sym} 20 2580 0 0 {name=l144 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2580 0 0 {name=M26N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2550 0 0 {name=l145 lab=SB}
C {lab_pin.sym} 400 2580 0 1 {name=l146 lab=SBB}
C {lab_pin.sym} 440 2610 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 440 2580 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2580 0 0 {name=M27PA l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2610 0 0 {name=l149 lab=STB}
C {lab_pin.sym} 820 2580 0 1 {name=l150 lab=Q1}
C {lab_pin.sym} 860 2550 0 0 {name=l151 lab=VDDA}
C {lab_pin.sym} 860 2580 0 0 {name=l152 lab=VDDA}
T {010 modulation} 910 2620 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2580 0 0 {name=M27PB l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2610 0 0 {name=l153 lab=STB}
C {lab_pin.sym} 1240 2580 0 1 {name=l154 lab=Q0B}
C {lab_pin.sym} 1280 2550 0 0 {name=l155 lab=VDDA}
C {lab_pin.sym} 1280 2580 0 0 {name=l156 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2580 0 0 {name=M27PC l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2610 0 0 {name=l157 lab=STB}
C {lab_pin.sym} 1660 2580 0 1 {name=l158 lab=ACT}
C {lab_pin.sym} 1700 2550 0 0 {name=l159 lab=VDDA}
C {lab_pin.sym} 1700 2580 0 0 {name=l160 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2580 0 0 {name=M27NA l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2550 0 0 {name=l161 lab=270}
C {lab_pin.sym} 2080 2580 0 1 {name=l162 lab=Q1}
C {lab_pin.sym} 2120 2610 0 0 {name=l163 lab=271}
C {lab_pin.sym} 2120 2580 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2880 0 0 {name=M27NB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2850 0 0 {name=l165 lab=271}
C {lab_pin.sym} -20 2880 0 1 {name=l166 lab=Q0B}
C {lab_pin.sym} 20 2910 0 0 {name=l167 lab=272}
C {lab_pin.sym} 20 2880 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2880 0 0 {name=M27NC l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2850 0 0 {name=l169 lab=272}
C {lab_pin.sym} 400 2880 0 1 {name=l170 lab=ACT}
C {lab_pin.sym} 440 2910 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 440 2880 0 0 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2880 0 0 {name=M28P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2910 0 0 {name=l173 lab=ST}
C {lab_pin.sym} 820 2880 0 1 {name=l174 lab=STB}
C {lab_pin.sym} 860 2850 0 0 {name=l175 lab=VDDA}
C {lab_pin.sym} 860 2880 0 0 {name=l176 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2880 0 0 {name=M28N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2850 0 0 {name=l177 lab=ST}
C {lab_pin.sym} 1240 2880 0 1 {name=l178 lab=STB}
C {lab_pin.sym} 1280 2910 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 1280 2880 0 0 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2880 0 0 {name=M29PA l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2910 0 0 {name=l181 lab=SCB}
C {lab_pin.sym} 1660 2880 0 1 {name=l182 lab=Q1}
C {lab_pin.sym} 1700 2850 0 0 {name=l183 lab=VDDA}
C {lab_pin.sym} 1700 2880 0 0 {name=l184 lab=VDDA}
T {011 and 111 compensation} 1750 2920 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2880 0 0 {name=M29PB l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2910 0 0 {name=l185 lab=SCB}
C {lab_pin.sym} 2080 2880 0 1 {name=l186 lab=Q0}
C {lab_pin.sym} 2120 2850 0 0 {name=l187 lab=VDDA}
C {lab_pin.sym} 2120 2880 0 0 {name=l188 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3180 0 0 {name=M29PC l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3210 0 0 {name=l189 lab=SCB}
C {lab_pin.sym} -20 3180 0 1 {name=l190 lab=ACT}
C {lab_pin.sym} 20 3150 0 0 {name=l191 lab=VDDA}
C {lab_pin.sym} 20 3180 0 0 {name=l192 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3180 0 0 {name=M29NA l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3150 0 0 {name=l193 lab=SCB}
C {lab_pin.sym} 400 3180 0 1 {name=l194 lab=Q1}
C {lab_pin.sym} 440 3210 0 0 {name=l195 lab=291}
C {lab_pin.sym} 440 3180 0 0 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3180 0 0 {name=M29NB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3150 0 0 {name=l197 lab=291}
C {lab_pin.sym} 820 3180 0 1 {name=l198 lab=Q0}
C {lab_pin.sym} 860 3210 0 0 {name=l199 lab=292}
C {lab_pin.sym} 860 3180 0 0 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3180 0 0 {name=M29NC l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 3150 0 0 {name=l201 lab=292}
C {lab_pin.sym} 1240 3180 0 1 {name=l202 lab=ACT}
C {lab_pin.sym} 1280 3210 0 0 {name=l203 lab=VSS}
C {lab_pin.sym} 1280 3180 0 0 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 3180 0 0 {name=M30P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 3210 0 0 {name=l205 lab=SC}
C {lab_pin.sym} 1660 3180 0 1 {name=l206 lab=SCB}
C {lab_pin.sym} 1700 3150 0 0 {name=l207 lab=VDDA}
C {lab_pin.sym} 1700 3180 0 0 {name=l208 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 3180 0 0 {name=M30N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 3150 0 0 {name=l209 lab=SC}
C {lab_pin.sym} 2080 3180 0 1 {name=l210 lab=SCB}
C {lab_pin.sym} 2120 3210 0 0 {name=l211 lab=VSS}
C {lab_pin.sym} 2120 3180 0 0 {name=l212 lab=VSS}
T {cascode gate switches and replica cascodes} -40 3420 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3600 0 0 {name=M31T l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3570 0 0 {name=l213 lab=GT}
C {lab_pin.sym} -20 3600 0 1 {name=l214 lab=ST}
C {lab_pin.sym} 20 3630 0 0 {name=l215 lab=VCAS}
C {lab_pin.sym} 20 3600 0 0 {name=l216 lab=VSS}
T {transmission gate passes vcas} 70 3640 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 3600 0 0 {name=M32T l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3630 0 0 {name=l217 lab=GT}
C {lab_pin.sym} 400 3600 0 1 {name=l218 lab=STB}
C {lab_pin.sym} 440 3570 0 0 {name=l219 lab=VCAS}
C {lab_pin.sym} 440 3600 0 0 {name=l220 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3600 0 0 {name=M33T l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3570 0 0 {name=l221 lab=GT}
C {lab_pin.sym} 820 3600 0 1 {name=l222 lab=STB}
C {lab_pin.sym} 860 3630 0 0 {name=l223 lab=GTOFF}
C {lab_pin.sym} 860 3600 0 0 {name=l224 lab=VSS}
T {holds the gate at vss when off, in series with m33c} 910 3640 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3600 0 0 {name=M34T l=0.45u w=13.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 3570 0 0 {name=l225 lab=ATEST}
C {lab_pin.sym} 1240 3600 0 1 {name=l226 lab=GT}
C {lab_pin.sym} 1280 3630 0 0 {name=l227 lab=RTAIL}
C {lab_pin.sym} 1280 3600 0 0 {name=l228 lab=VSS}
T {1/100 of the output cascode, so rtail sits at the pair's drain} 1330 3640 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 3600 0 0 {name=M31B l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 3570 0 0 {name=l229 lab=GB}
C {lab_pin.sym} 1660 3600 0 1 {name=l230 lab=SB}
C {lab_pin.sym} 1700 3630 0 0 {name=l231 lab=VCASB}
C {lab_pin.sym} 1700 3600 0 0 {name=l232 lab=VSS}
T {passes the bias sink's own cascode gate} 1750 3640 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 3600 0 0 {name=M32B l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 3630 0 0 {name=l233 lab=GB}
C {lab_pin.sym} 2080 3600 0 1 {name=l234 lab=SBB}
C {lab_pin.sym} 2120 3570 0 0 {name=l235 lab=VCASB}
C {lab_pin.sym} 2120 3600 0 0 {name=l236 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3900 0 0 {name=M33B l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3870 0 0 {name=l237 lab=GB}
C {lab_pin.sym} -20 3900 0 1 {name=l238 lab=SBB}
C {lab_pin.sym} 20 3930 0 0 {name=l239 lab=VSS}
C {lab_pin.sym} 20 3900 0 0 {name=l240 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3900 0 0 {name=M34B l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3870 0 0 {name=l241 lab=ATEST}
C {lab_pin.sym} 400 3900 0 1 {name=l242 lab=GB}
C {lab_pin.sym} 440 3930 0 0 {name=l243 lab=RBIAS}
C {lab_pin.sym} 440 3900 0 0 {name=l244 lab=VSS}
T {1/100 of the bias cascode, so rbias sits at the sink's drain} 490 3940 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3900 0 0 {name=M31C l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3870 0 0 {name=l245 lab=GT}
C {lab_pin.sym} 820 3900 0 1 {name=l246 lab=SC}
C {lab_pin.sym} 860 3930 0 0 {name=l247 lab=VCAS}
C {lab_pin.sym} 860 3900 0 0 {name=l248 lab=VSS}
T {the compensation commands read the tail replica, with the tap forced} 890 3940 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 3900 0 0 {name=M32C l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 3930 0 0 {name=l249 lab=GT}
C {lab_pin.sym} 1240 3900 0 1 {name=l250 lab=SCB}
C {lab_pin.sym} 1280 3870 0 0 {name=l251 lab=VCAS}
C {lab_pin.sym} 1280 3900 0 0 {name=l252 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 3900 0 0 {name=M33C l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 3870 0 0 {name=l253 lab=GTOFF}
C {lab_pin.sym} 1660 3900 0 1 {name=l254 lab=SCB}
C {lab_pin.sym} 1700 3930 0 0 {name=l255 lab=VSS}
C {lab_pin.sym} 1700 3900 0 0 {name=l256 lab=VSS}
T {wire estimates} -40 4140 0 0 0.35 0.35 {}
C {capa.sym} 0 4320 0 0 {name=C1 value=150f m=1}
C {lab_pin.sym} 0 4290 0 0 {name=l261 lab=ATEST}
C {lab_pin.sym} 0 4350 0 0 {name=l262 lab=VSS}
T {wire estimate} 70 4360 0 0 0.16 0.16 {}
C {capa.sym} 420 4320 0 0 {name=C2 value=100f m=1}
C {lab_pin.sym} 420 4290 0 0 {name=l263 lab=VCAS}
C {lab_pin.sym} 420 4350 0 0 {name=l264 lab=VSS}
T {wire estimate} 490 4360 0 0 0.16 0.16 {}
C {capa.sym} 840 4320 0 0 {name=C3 value=60f m=1}
C {lab_pin.sym} 840 4290 0 0 {name=l265 lab=RTAIL}
C {lab_pin.sym} 840 4350 0 0 {name=l266 lab=VSS}
T {wire estimate} 910 4360 0 0 0.16 0.16 {}
C {capa.sym} 1260 4320 0 0 {name=C4 value=60f m=1}
C {lab_pin.sym} 1260 4290 0 0 {name=l267 lab=RBIAS}
C {lab_pin.sym} 1260 4350 0 0 {name=l268 lab=VSS}
T {wire estimate} 1330 4360 0 0 0.16 0.16 {}
C {capa.sym} 2100 4320 0 0 {name=C6 value=80f m=1}
C {lab_pin.sym} 2100 4290 0 0 {name=l271 lab=IP_TEST}
C {lab_pin.sym} 2100 4350 0 0 {name=l272 lab=VSS}
T {wire estimate} 2170 4360 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1560 0 0 {name=M35P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 1530 0 0 {name=l273 lab=VDDC}
C {lab_pin.sym} 2500 1560 0 1 {name=l274 lab=SEL2}
C {lab_pin.sym} 2540 1590 0 0 {name=l275 lab=SELB2C}
C {lab_pin.sym} 2540 1560 0 0 {name=l276 lab=VDDC}
T {sel2, as sel0 and sel1} 2590 1600 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 1560 0 0 {name=M35N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 1530 0 0 {name=l277 lab=SELB2C}
C {lab_pin.sym} 2920 1560 0 1 {name=l278 lab=SEL2}
C {lab_pin.sym} 2960 1590 0 0 {name=l279 lab=VSS}
C {lab_pin.sym} 2960 1560 0 0 {name=l280 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 1560 0 0 {name=M36 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 1530 0 0 {name=l281 lab=Q2B}
C {lab_pin.sym} 3340 1560 0 1 {name=l282 lab=SEL2}
C {lab_pin.sym} 3380 1590 0 0 {name=l283 lab=VSS}
C {lab_pin.sym} 3380 1560 0 0 {name=l284 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3780 1560 0 0 {name=M37 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3800 1530 0 0 {name=l285 lab=Q2}
C {lab_pin.sym} 3760 1560 0 1 {name=l286 lab=SELB2C}
C {lab_pin.sym} 3800 1590 0 0 {name=l287 lab=VSS}
C {lab_pin.sym} 3800 1560 0 0 {name=l288 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 1560 0 0 {name=M38 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 1530 0 0 {name=l289 lab=VDDA}
C {lab_pin.sym} 4180 1560 0 1 {name=l290 lab=Q2}
C {lab_pin.sym} 4220 1590 0 0 {name=l291 lab=Q2B}
C {lab_pin.sym} 4220 1560 0 0 {name=l292 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 4620 1560 0 0 {name=M39 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4640 1530 0 0 {name=l293 lab=VDDA}
C {lab_pin.sym} 4600 1560 0 1 {name=l294 lab=Q2B}
C {lab_pin.sym} 4640 1590 0 0 {name=l295 lab=Q2}
C {lab_pin.sym} 4640 1560 0 0 {name=l296 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 2280 0 0 {name=M25PD l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 2250 0 0 {name=l297 lab=VDDA}
C {lab_pin.sym} 2500 2280 0 1 {name=l298 lab=Q2B}
C {lab_pin.sym} 2540 2310 0 0 {name=l299 lab=SBB}
C {lab_pin.sym} 2540 2280 0 0 {name=l300 lab=VDDA}
T {sel2 input} 2590 2320 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 2280 0 0 {name=M25ND l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 2250 0 0 {name=l301 lab=SBB}
C {lab_pin.sym} 2920 2280 0 1 {name=l302 lab=Q2B}
C {lab_pin.sym} 2960 2310 0 0 {name=l303 lab=250}
C {lab_pin.sym} 2960 2280 0 0 {name=l304 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 2580 0 0 {name=M27PD l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 2550 0 0 {name=l305 lab=VDDA}
C {lab_pin.sym} 2500 2580 0 1 {name=l306 lab=Q2B}
C {lab_pin.sym} 2540 2610 0 0 {name=l307 lab=STB}
C {lab_pin.sym} 2540 2580 0 0 {name=l308 lab=VDDA}
T {sel2 input} 2590 2620 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 2580 0 0 {name=M27ND l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 2550 0 0 {name=l309 lab=STB}
C {lab_pin.sym} 2920 2580 0 1 {name=l310 lab=Q2B}
C {lab_pin.sym} 2960 2610 0 0 {name=l311 lab=270}
C {lab_pin.sym} 2960 2580 0 0 {name=l312 lab=VSS}
T {test taps, compensation with sel2 low for a and high for b} 2480 2760 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 2880 0 0 {name=M40PA l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 2850 0 0 {name=l313 lab=VDDA}
C {lab_pin.sym} 2500 2880 0 1 {name=l314 lab=SCB}
C {lab_pin.sym} 2540 2910 0 0 {name=l315 lab=NTA}
C {lab_pin.sym} 2540 2880 0 0 {name=l316 lab=VDDA}
T {tapa, nor of scb and q2} 2590 2920 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 2880 0 0 {name=M40PB l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 2850 0 0 {name=l317 lab=NTA}
C {lab_pin.sym} 2920 2880 0 1 {name=l318 lab=Q2}
C {lab_pin.sym} 2960 2910 0 0 {name=l319 lab=TAPA}
C {lab_pin.sym} 2960 2880 0 0 {name=l320 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 2880 0 0 {name=M40NA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 2850 0 0 {name=l321 lab=TAPA}
C {lab_pin.sym} 3340 2880 0 1 {name=l322 lab=SCB}
C {lab_pin.sym} 3380 2910 0 0 {name=l323 lab=VSS}
C {lab_pin.sym} 3380 2880 0 0 {name=l324 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3780 2880 0 0 {name=M40NB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3800 2850 0 0 {name=l325 lab=TAPA}
C {lab_pin.sym} 3760 2880 0 1 {name=l326 lab=Q2}
C {lab_pin.sym} 3800 2910 0 0 {name=l327 lab=VSS}
C {lab_pin.sym} 3800 2880 0 0 {name=l328 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 3180 0 0 {name=M41PA l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 3150 0 0 {name=l329 lab=VDDA}
C {lab_pin.sym} 2500 3180 0 1 {name=l330 lab=SCB}
C {lab_pin.sym} 2540 3210 0 0 {name=l331 lab=NTB}
C {lab_pin.sym} 2540 3180 0 0 {name=l332 lab=VDDA}
T {tapb, nor of scb and q2b} 2590 3220 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 3180 0 0 {name=M41PB l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 3150 0 0 {name=l333 lab=NTB}
C {lab_pin.sym} 2920 3180 0 1 {name=l334 lab=Q2B}
C {lab_pin.sym} 2960 3210 0 0 {name=l335 lab=TAPB}
C {lab_pin.sym} 2960 3180 0 0 {name=l336 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 3180 0 0 {name=M41NA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 3150 0 0 {name=l337 lab=TAPB}
C {lab_pin.sym} 3340 3180 0 1 {name=l338 lab=SCB}
C {lab_pin.sym} 3380 3210 0 0 {name=l339 lab=VSS}
C {lab_pin.sym} 3380 3180 0 0 {name=l340 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3780 3180 0 0 {name=M41NB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3800 3150 0 0 {name=l341 lab=TAPB}
C {lab_pin.sym} 3760 3180 0 1 {name=l342 lab=Q2B}
C {lab_pin.sym} 3800 3210 0 0 {name=l343 lab=VSS}
C {lab_pin.sym} 3800 3180 0 0 {name=l344 lab=VSS}
T {stack keepers} -40 4500 0 0 0.35 0.35 {}
T {each node inside a nand or nor stack gets a weak path to its rail, so that no node rests on leakage; about 0.3 ua at most where the device above conducts} 70 4580 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4700 0 0 {name=MK0 l=100u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4670 0 0 {name=l345 lab=250}
C {lab_pin.sym} -20 4700 0 1 {name=l346 lab=VDDA}
C {lab_pin.sym} 20 4730 0 0 {name=l347 lab=VSS}
C {lab_pin.sym} 20 4700 0 0 {name=l348 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 4700 0 0 {name=MK1 l=100u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 4670 0 0 {name=l349 lab=251}
C {lab_pin.sym} 400 4700 0 1 {name=l350 lab=VDDA}
C {lab_pin.sym} 440 4730 0 0 {name=l351 lab=VSS}
C {lab_pin.sym} 440 4700 0 0 {name=l352 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 4700 0 0 {name=MK2 l=100u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 4670 0 0 {name=l353 lab=252}
C {lab_pin.sym} 820 4700 0 1 {name=l354 lab=VDDA}
C {lab_pin.sym} 860 4730 0 0 {name=l355 lab=VSS}
C {lab_pin.sym} 860 4700 0 0 {name=l356 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 4700 0 0 {name=MK3 l=100u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 4670 0 0 {name=l357 lab=270}
C {lab_pin.sym} 1240 4700 0 1 {name=l358 lab=VDDA}
C {lab_pin.sym} 1280 4730 0 0 {name=l359 lab=VSS}
C {lab_pin.sym} 1280 4700 0 0 {name=l360 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 4700 0 0 {name=MK4 l=100u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 4670 0 0 {name=l361 lab=271}
C {lab_pin.sym} 1660 4700 0 1 {name=l362 lab=VDDA}
C {lab_pin.sym} 1700 4730 0 0 {name=l363 lab=VSS}
C {lab_pin.sym} 1700 4700 0 0 {name=l364 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 4700 0 0 {name=MK5 l=100u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 4670 0 0 {name=l365 lab=272}
C {lab_pin.sym} 2080 4700 0 1 {name=l366 lab=VDDA}
C {lab_pin.sym} 2120 4730 0 0 {name=l367 lab=VSS}
C {lab_pin.sym} 2120 4700 0 0 {name=l368 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 4700 0 0 {name=MK6 l=100u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 4670 0 0 {name=l369 lab=291}
C {lab_pin.sym} 2500 4700 0 1 {name=l370 lab=VDDA}
C {lab_pin.sym} 2540 4730 0 0 {name=l371 lab=VSS}
C {lab_pin.sym} 2540 4700 0 0 {name=l372 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 4700 0 0 {name=MK7 l=100u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 4670 0 0 {name=l373 lab=292}
C {lab_pin.sym} 2920 4700 0 1 {name=l374 lab=VDDA}
C {lab_pin.sym} 2960 4730 0 0 {name=l375 lab=VSS}
C {lab_pin.sym} 2960 4700 0 0 {name=l376 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 4700 0 0 {name=MK8 l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 4730 0 0 {name=l377 lab=NTA}
C {lab_pin.sym} 3340 4700 0 1 {name=l378 lab=VSS}
C {lab_pin.sym} 3380 4670 0 0 {name=l379 lab=VDDA}
C {lab_pin.sym} 3380 4700 0 0 {name=l380 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 3780 4700 0 0 {name=MK9 l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3800 4730 0 0 {name=l381 lab=NTB}
C {lab_pin.sym} 3760 4700 0 1 {name=l382 lab=VSS}
C {lab_pin.sym} 3800 4670 0 0 {name=l383 lab=VDDA}
C {lab_pin.sym} 3800 4700 0 0 {name=l384 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 5400 1560 0 0 {name=CLQ0 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 5400 1530 0 0 {name=l9001 lab=Q0}
C {lab_pin.sym} 5400 1590 0 0 {name=l9002 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 5800 1560 0 0 {name=CLQ0B model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 5800 1530 0 0 {name=l9003 lab=Q0B}
C {lab_pin.sym} 5800 1590 0 0 {name=l9004 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 5400 1860 0 0 {name=CLQ1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 5400 1830 0 0 {name=l9005 lab=Q1}
C {lab_pin.sym} 5400 1890 0 0 {name=l9006 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 5800 1860 0 0 {name=CLQ1B model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 5800 1830 0 0 {name=l9007 lab=Q1B}
C {lab_pin.sym} 5800 1890 0 0 {name=l9008 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 5400 2160 0 0 {name=CLQ2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 5400 2130 0 0 {name=l9009 lab=Q2}
C {lab_pin.sym} 5400 2190 0 0 {name=l9010 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 5800 2160 0 0 {name=CLQ2B model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 5800 2130 0 0 {name=l9011 lab=Q2B}
C {lab_pin.sym} 5800 2190 0 0 {name=l9012 lab=VSS}
T {about 100 ff on each latch node. the decoders' gates kick the weak latch as act rises, and through the 8 um pull-downs the kick would reach sel0 in the controller, past the 1.32 v rail} 5400 1460 0 0 0.16 0.16 {}
