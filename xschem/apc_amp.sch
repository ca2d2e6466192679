v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p0 lab=VDDA}
C {iopin.sym} -600 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -600 80 0 0 {name=p2 lab=EN}
C {ipin.sym} -600 120 0 0 {name=p3 lab=VBG}
C {iopin.sym} -600 160 0 0 {name=p4 lab=MPD}
C {iopin.sym} -600 200 0 0 {name=p5 lab=CAPC}
C {ipin.sym} -600 240 0 0 {name=p6 lab=APCSET0}
C {ipin.sym} -600 280 0 0 {name=p7 lab=APCSET1}
C {ipin.sym} -600 320 0 0 {name=p8 lab=APCSET2}
C {ipin.sym} -600 360 0 0 {name=p9 lab=APCSET3}
C {ipin.sym} -600 400 0 0 {name=p10 lab=APCSET4}
C {ipin.sym} -600 440 0 0 {name=p11 lab=IP_APC1}
C {ipin.sym} -600 480 0 0 {name=p12 lab=IP_APC2}
C {ipin.sym} -600 520 0 0 {name=p13 lab=IMODCOPY}
C {opin.sym} -600 560 0 0 {name=p14 lab=IBIASREF}
C {opin.sym} -600 600 0 0 {name=p15 lab=ICLAMP}
C {ipin.sym} -600 640 0 0 {name=p16 lab=CEILSET0}
C {ipin.sym} -600 680 0 0 {name=p17 lab=CEILSET1}
C {ipin.sym} -600 720 0 0 {name=p18 lab=CEILSET2}
C {ipin.sym} -600 760 0 0 {name=p19 lab=CEILSET3}
C {ipin.sym} -600 800 0 0 {name=p20 lab=CEILSET4}
C {iopin.sym} -600 840 0 0 {name=p21 lab=VI}
C {opin.sym} -600 880 0 0 {name=p22 lab=VIA}
T {enable} -40 -60 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 120 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 0 {name=l1 lab=ENB}
C {lab_pin.sym} -20 120 0 1 {name=l2 lab=EN}
C {lab_pin.sym} 20 90 0 0 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 120 0 0 {name=l4 lab=VDDA}
T {minimum inverter} 70 160 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 120 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 90 0 0 {name=l5 lab=ENB}
C {lab_pin.sym} 400 120 0 1 {name=l6 lab=EN}
C {lab_pin.sym} 440 150 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 440 120 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 120 0 0 {name=M3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 90 0 0 {name=l9 lab=CAPC}
C {lab_pin.sym} 820 120 0 1 {name=l10 lab=ENB}
C {lab_pin.sym} 860 150 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 860 120 0 0 {name=l12 lab=VSS}
T {empties capc while disabled, soft start} 910 160 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 120 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 150 0 0 {name=l13 lab=VI}
C {lab_pin.sym} 1240 120 0 1 {name=l14 lab=EN}
C {lab_pin.sym} 1280 90 0 0 {name=l15 lab=VDDA}
C {lab_pin.sym} 1280 120 0 0 {name=l16 lab=VDDA}
T {turns the reference off} 1330 160 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 120 0 0 {name=M5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 150 0 0 {name=l17 lab=VCTRL}
C {lab_pin.sym} 1660 120 0 1 {name=l18 lab=EN}
C {lab_pin.sym} 1700 90 0 0 {name=l19 lab=VDDA}
C {lab_pin.sym} 1700 120 0 0 {name=l20 lab=VDDA}
T {turns the output off} 1750 160 0 0 0.16 0.16 {}
T {bias from ip_apc1 and ip_apc2} -40 360 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 540 0 0 {name=M6 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l21 lab=IP_APC1}
C {lab_pin.sym} -20 540 0 1 {name=l22 lab=IP_APC1}
C {lab_pin.sym} 20 570 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 540 0 0 {name=l24 lab=VSS}
T {unit nmos, 10 ua} 70 580 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 540 0 0 {name=M7 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 510 0 0 {name=l25 lab=IP_APC2}
C {lab_pin.sym} 400 540 0 1 {name=l26 lab=IP_APC2}
C {lab_pin.sym} 440 570 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 440 540 0 0 {name=l28 lab=VSS}
T {unit nmos, 10 ua} 490 580 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 540 0 0 {name=M8 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 510 0 0 {name=l29 lab=PT}
C {lab_pin.sym} 820 540 0 1 {name=l30 lab=IP_APC1}
C {lab_pin.sym} 860 570 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 860 540 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 540 0 0 {name=M9 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 570 0 0 {name=l33 lab=PT}
C {lab_pin.sym} 1240 540 0 1 {name=l34 lab=PT}
C {lab_pin.sym} 1280 510 0 0 {name=l35 lab=VDDA}
C {lab_pin.sym} 1280 540 0 0 {name=l36 lab=VDDA}
T {unit pmos, 10 ua} 1330 580 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 540 0 0 {name=M10 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 510 0 0 {name=l37 lab=VCP}
C {lab_pin.sym} 1660 540 0 1 {name=l38 lab=IP_APC1}
C {lab_pin.sym} 1700 570 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1700 540 0 0 {name=l40 lab=VSS}
T {half unit, 5 ua} 1750 580 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 540 0 0 {name=M11 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 0 {name=l41 lab=VCP}
C {lab_pin.sym} 2080 540 0 1 {name=l42 lab=VCP}
C {lab_pin.sym} 2120 510 0 0 {name=l43 lab=VDDA}
C {lab_pin.sym} 2120 540 0 0 {name=l44 lab=VDDA}
T {low w/l sets the top mirror vds} 2170 580 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 840 0 0 {name=M12 l=2u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l45 lab=VCN}
C {lab_pin.sym} -20 840 0 1 {name=l46 lab=PT}
C {lab_pin.sym} 20 810 0 0 {name=l47 lab=VDDA}
C {lab_pin.sym} 20 840 0 0 {name=l48 lab=VDDA}
T {half unit, 5 ua} 70 880 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 840 0 0 {name=M13 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 810 0 0 {name=l49 lab=VCN}
C {lab_pin.sym} 400 840 0 1 {name=l50 lab=VCN}
C {lab_pin.sym} 440 870 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 440 840 0 0 {name=l52 lab=VSS}
T {low w/l sets the sink vds} 490 880 0 0 0.16 0.16 {}
T {folded cascode error amplifier} -40 1080 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1260 0 0 {name=M14 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 0 {name=l53 lab=TAIL}
C {lab_pin.sym} -20 1260 0 1 {name=l54 lab=PT}
C {lab_pin.sym} 20 1230 0 0 {name=l55 lab=VDDA}
C {lab_pin.sym} 20 1260 0 0 {name=l56 lab=VDDA}
T {tail 10 ua} 70 1300 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1260 0 0 {name=M15 l=1u w=80u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1290 0 0 {name=l57 lab=F1}
C {lab_pin.sym} 400 1260 0 1 {name=l58 lab=VREF}
C {lab_pin.sym} 440 1230 0 0 {name=l59 lab=TAIL}
C {lab_pin.sym} 440 1260 0 0 {name=l60 lab=TAIL}
T {wide for gm in weak inversion} 490 1300 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1260 0 0 {name=M16 l=1u w=80u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1290 0 0 {name=l61 lab=F2}
C {lab_pin.sym} 820 1260 0 1 {name=l62 lab=MPD}
C {lab_pin.sym} 860 1230 0 0 {name=l63 lab=TAIL}
C {lab_pin.sym} 860 1260 0 0 {name=l64 lab=TAIL}
T {wide for gm in weak inversion} 910 1300 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1260 0 0 {name=M17 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1230 0 0 {name=l65 lab=F1}
C {lab_pin.sym} 1240 1260 0 1 {name=l66 lab=IP_APC1}
C {lab_pin.sym} 1280 1290 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1280 1260 0 0 {name=l68 lab=VSS}
T {5 ua pair plus 5 ua fold} 1330 1300 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1260 0 0 {name=M18 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1230 0 0 {name=l69 lab=F2}
C {lab_pin.sym} 1660 1260 0 1 {name=l70 lab=IP_APC1}
C {lab_pin.sym} 1700 1290 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1700 1260 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1260 0 0 {name=M19 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1230 0 0 {name=l73 lab=D1}
C {lab_pin.sym} 2080 1260 0 1 {name=l74 lab=VCN}
C {lab_pin.sym} 2120 1290 0 0 {name=l75 lab=F1}
C {lab_pin.sym} 2120 1260 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1560 0 0 {name=M20 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l77 lab=CAPC}
C {lab_pin.sym} -20 1560 0 1 {name=l78 lab=VCN}
C {lab_pin.sym} 20 1590 0 0 {name=l79 lab=F2}
C {lab_pin.sym} 20 1560 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1560 0 0 {name=M21 l=2u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1590 0 0 {name=l81 lab=E1}
C {lab_pin.sym} 400 1560 0 1 {name=l82 lab=D1}
C {lab_pin.sym} 440 1530 0 0 {name=l83 lab=VDDA}
C {lab_pin.sym} 440 1560 0 0 {name=l84 lab=VDDA}
T {wide-swing cascode mirror} 490 1600 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1560 0 0 {name=M22 l=2u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1590 0 0 {name=l85 lab=E2}
C {lab_pin.sym} 820 1560 0 1 {name=l86 lab=D1}
C {lab_pin.sym} 860 1530 0 0 {name=l87 lab=VDDA}
C {lab_pin.sym} 860 1560 0 0 {name=l88 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1560 0 0 {name=M23 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1590 0 0 {name=l89 lab=D1}
C {lab_pin.sym} 1240 1560 0 1 {name=l90 lab=VCP}
C {lab_pin.sym} 1280 1530 0 0 {name=l91 lab=E1}
C {lab_pin.sym} 1280 1560 0 0 {name=l92 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1560 0 0 {name=M24 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1590 0 0 {name=l93 lab=CAPC}
C {lab_pin.sym} 1660 1560 0 1 {name=l94 lab=VCP}
C {lab_pin.sym} 1700 1530 0 0 {name=l95 lab=E2}
C {lab_pin.sym} 1700 1560 0 0 {name=l96 lab=VDDA}
T {vbg buffer, vref and ceiling reference} -40 1800 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1980 0 0 {name=M25 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1950 0 0 {name=l97 lab=BT}
C {lab_pin.sym} -20 1980 0 1 {name=l98 lab=IP_APC2}
C {lab_pin.sym} 20 2010 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 20 1980 0 0 {name=l100 lab=VSS}
T {2.5 ua tail keeps the buffer gm low} 70 2020 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1980 0 0 {name=M26 l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1950 0 0 {name=l101 lab=DA}
C {lab_pin.sym} 400 1980 0 1 {name=l102 lab=TOP}
C {lab_pin.sym} 440 2010 0 0 {name=l103 lab=BT}
C {lab_pin.sym} 440 1980 0 0 {name=l104 lab=VSS}
T {wide pair keeps the tail above 0.2 v} 490 2020 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1980 0 0 {name=M27 l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1950 0 0 {name=l105 lab=VIA}
C {lab_pin.sym} 820 1980 0 1 {name=l106 lab=VBGS}
C {lab_pin.sym} 860 2010 0 0 {name=l107 lab=BT}
C {lab_pin.sym} 860 1980 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1980 0 0 {name=M28 l=2u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2010 0 0 {name=l109 lab=DA}
C {lab_pin.sym} 1240 1980 0 1 {name=l110 lab=DA}
C {lab_pin.sym} 1280 1950 0 0 {name=l111 lab=VDDA}
C {lab_pin.sym} 1280 1980 0 0 {name=l112 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1980 0 0 {name=M29 l=2u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2010 0 0 {name=l113 lab=VIA}
C {lab_pin.sym} 1660 1980 0 1 {name=l114 lab=DA}
C {lab_pin.sym} 1700 1950 0 0 {name=l115 lab=VDDA}
C {lab_pin.sym} 1700 1980 0 0 {name=l116 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1980 0 0 {name=M30 l=4u w=5u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2010 0 0 {name=l117 lab=TOP}
C {lab_pin.sym} 2080 1980 0 1 {name=l118 lab=VI}
C {lab_pin.sym} 2120 1950 0 0 {name=l119 lab=VDDA}
C {lab_pin.sym} 2120 1980 0 0 {name=l120 lab=VDDA}
T {forces vbg across the string, four array units} 2170 2020 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 0 2280 0 0 {name=C1 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2250 0 0 {name=l121 lab=VI}
C {lab_pin.sym} 0 2310 0 0 {name=l122 lab=NZ}
T {2 pf miller} 70 2320 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 420 2280 0 0 {name=R15 w=1e-6 l=171u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 2250 0 0 {name=l123 lab=NZ}
C {lab_pin.sym} 420 2310 0 0 {name=l124 lab=TOP}
T {45 kohm puts the miller zero near the second pole, which the ceiling and clamp gates on vi pull down near the crossover. 15 kohm left 47.6 to 51 degrees of margin} 490 2320 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 840 2280 0 0 {name=R1 w=1e-6 l=63u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 2250 0 0 {name=l125 lab=TOP}
C {lab_pin.sym} 840 2310 0 0 {name=l126 lab=S1}
T {eight matched units, vref at the middle} 910 2320 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 1260 2280 0 0 {name=R2 w=1e-6 l=63u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 2250 0 0 {name=l127 lab=S1}
C {lab_pin.sym} 1260 2310 0 0 {name=l128 lab=S2}
C {sg13g2_pr/rppd.sym} 1680 2280 0 0 {name=R3 w=1e-6 l=63u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 2250 0 0 {name=l129 lab=S2}
C {lab_pin.sym} 1680 2310 0 0 {name=l130 lab=S3}
C {sg13g2_pr/rppd.sym} 2100 2280 0 0 {name=R4 w=1e-6 l=63u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 2250 0 0 {name=l131 lab=S3}
C {lab_pin.sym} 2100 2310 0 0 {name=l132 lab=VREF}
C {sg13g2_pr/rppd.sym} 0 2580 0 0 {name=R5 w=1e-6 l=63u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2550 0 0 {name=l133 lab=VREF}
C {lab_pin.sym} 0 2610 0 0 {name=l134 lab=S5}
C {sg13g2_pr/rppd.sym} 420 2580 0 0 {name=R6 w=1e-6 l=63u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 2550 0 0 {name=l135 lab=S5}
C {lab_pin.sym} 420 2610 0 0 {name=l136 lab=S6}
C {sg13g2_pr/rppd.sym} 840 2580 0 0 {name=R7 w=1e-6 l=63u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 2550 0 0 {name=l137 lab=S6}
C {lab_pin.sym} 840 2610 0 0 {name=l138 lab=S7}
C {sg13g2_pr/rppd.sym} 1260 2580 0 0 {name=R8 w=1e-6 l=63u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 2550 0 0 {name=l139 lab=S7}
C {lab_pin.sym} 1260 2610 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2580 0 0 {name=M47 l=14u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2550 0 0 {name=l231 lab=TOP}
C {lab_pin.sym} 1660 2580 0 1 {name=l232 lab=IP_APC1}
C {lab_pin.sym} 1700 2610 0 0 {name=l233 lab=VSS}
C {lab_pin.sym} 1700 2580 0 0 {name=l234 lab=VSS}
T {ptat share, 3.4 %, ip_apc1 rises faster than t} 1750 2620 0 0 0.16 0.16 {}
T {ceiling, trimmed reference less imodcopy} -40 2820 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3000 0 0 {name=M32 l=2u w=4u ng=1 m=20 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 0 {name=l235 lab=IMODCOPY}
C {lab_pin.sym} -20 3000 0 1 {name=l236 lab=IMODCOPY}
C {lab_pin.sym} 20 3030 0 0 {name=l237 lab=VSS}
C {lab_pin.sym} 20 3000 0 0 {name=l238 lab=VSS}
T {imodcopy diode, 20 units} 70 3040 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3000 0 0 {name=M33 l=2u w=4u ng=1 m=20 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2970 0 0 {name=l239 lab=IBIASREF}
C {lab_pin.sym} 400 3000 0 1 {name=l240 lab=IMODCOPY}
C {lab_pin.sym} 440 3030 0 0 {name=l241 lab=VSS}
C {lab_pin.sym} 440 3000 0 0 {name=l242 lab=VSS}
T {subtracts imodcopy from the trimmed reference. its drain at ibiasref sits 0.7 to 1.2 v above m32, so the copy runs a few percent high at low codes, which the ceiling rows at modset 13 bound} 490 3040 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 3000 0 0 {name=M31 l=4u w=5u ng=1 m=66 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2970 0 0 {name=l243 lab=VDDA}
C {lab_pin.sym} 820 3000 0 1 {name=l244 lab=VI}
C {lab_pin.sym} 860 3030 0 0 {name=l245 lab=Y}
C {lab_pin.sym} 860 3000 0 0 {name=l246 lab=VDDA}
T {fixed part, 66 units} 910 3040 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 3000 0 0 {name=M34 l=4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2970 0 0 {name=l247 lab=VDDA}
C {lab_pin.sym} 1240 3000 0 1 {name=l248 lab=VI}
C {lab_pin.sym} 1280 3030 0 0 {name=l249 lab=YS0}
C {lab_pin.sym} 1280 3000 0 0 {name=l250 lab=VDDA}
T {ceilset0, one unit} 1330 3040 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 3000 0 0 {name=M35 l=4u w=5u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2970 0 0 {name=l251 lab=VDDA}
C {lab_pin.sym} 1660 3000 0 1 {name=l252 lab=VI}
C {lab_pin.sym} 1700 3030 0 0 {name=l253 lab=YS1}
C {lab_pin.sym} 1700 3000 0 0 {name=l254 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 3000 0 0 {name=M36 l=4u w=5u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2970 0 0 {name=l255 lab=VDDA}
C {lab_pin.sym} 2080 3000 0 1 {name=l256 lab=VI}
C {lab_pin.sym} 2120 3030 0 0 {name=l257 lab=YS2}
C {lab_pin.sym} 2120 3000 0 0 {name=l258 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3300 0 0 {name=M37 l=4u w=5u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3270 0 0 {name=l259 lab=VDDA}
C {lab_pin.sym} -20 3300 0 1 {name=l260 lab=VI}
C {lab_pin.sym} 20 3330 0 0 {name=l261 lab=YS3}
C {lab_pin.sym} 20 3300 0 0 {name=l262 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 3300 0 0 {name=M48 l=4u w=5u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3270 0 0 {name=l263 lab=VDDA}
C {lab_pin.sym} 400 3300 0 1 {name=l264 lab=VI}
C {lab_pin.sym} 440 3330 0 0 {name=l265 lab=YS4}
C {lab_pin.sym} 440 3300 0 0 {name=l266 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 3300 0 0 {name=M49 l=4u w=1.25u ng=1 m=66 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 3270 0 0 {name=l267 lab=VDDA}
C {lab_pin.sym} 820 3300 0 1 {name=l268 lab=VI}
C {lab_pin.sym} 860 3330 0 0 {name=l269 lab=ICLAMP}
C {lab_pin.sym} 860 3300 0 0 {name=l270 lab=VDDA}
T {clamp copy, quarter-width units} 910 3340 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 3300 0 0 {name=M50 l=4u w=1.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 3270 0 0 {name=l271 lab=VDDA}
C {lab_pin.sym} 1240 3300 0 1 {name=l272 lab=VI}
C {lab_pin.sym} 1280 3330 0 0 {name=l273 lab=KS0}
C {lab_pin.sym} 1280 3300 0 0 {name=l274 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 3300 0 0 {name=M51 l=4u w=1.25u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 3270 0 0 {name=l275 lab=VDDA}
C {lab_pin.sym} 1660 3300 0 1 {name=l276 lab=VI}
C {lab_pin.sym} 1700 3330 0 0 {name=l277 lab=KS1}
C {lab_pin.sym} 1700 3300 0 0 {name=l278 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 3300 0 0 {name=M52 l=4u w=1.25u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 3270 0 0 {name=l279 lab=VDDA}
C {lab_pin.sym} 2080 3300 0 1 {name=l280 lab=VI}
C {lab_pin.sym} 2120 3330 0 0 {name=l281 lab=KS2}
C {lab_pin.sym} 2120 3300 0 0 {name=l282 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3600 0 0 {name=M53 l=4u w=1.25u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3570 0 0 {name=l283 lab=VDDA}
C {lab_pin.sym} -20 3600 0 1 {name=l284 lab=VI}
C {lab_pin.sym} 20 3630 0 0 {name=l285 lab=KS3}
C {lab_pin.sym} 20 3600 0 0 {name=l286 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 3600 0 0 {name=M54 l=4u w=1.25u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3570 0 0 {name=l287 lab=VDDA}
C {lab_pin.sym} 400 3600 0 1 {name=l288 lab=VI}
C {lab_pin.sym} 440 3630 0 0 {name=l289 lab=KS4}
C {lab_pin.sym} 440 3600 0 0 {name=l290 lab=VDDA}
T {ceilset switches} -40 3840 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4020 0 0 {name=M55 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3990 0 0 {name=l291 lab=VDDA}
C {lab_pin.sym} -20 4020 0 1 {name=l292 lab=CEILSET0}
C {lab_pin.sym} 20 4050 0 0 {name=l293 lab=CEILSETB0}
C {lab_pin.sym} 20 4020 0 0 {name=l294 lab=VDDA}
T {code inverter} 70 4060 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 4020 0 0 {name=M56 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3990 0 0 {name=l295 lab=CEILSETB0}
C {lab_pin.sym} 400 4020 0 1 {name=l296 lab=CEILSET0}
C {lab_pin.sym} 440 4050 0 0 {name=l297 lab=VSS}
C {lab_pin.sym} 440 4020 0 0 {name=l298 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 4020 0 0 {name=M57 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 3990 0 0 {name=l299 lab=YS0}
C {lab_pin.sym} 820 4020 0 1 {name=l300 lab=CEILSETB0}
C {lab_pin.sym} 860 4050 0 0 {name=l301 lab=Y}
C {lab_pin.sym} 860 4020 0 0 {name=l302 lab=VDDA}
T {width in step with the group} 910 4060 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 4020 0 0 {name=M58 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 3990 0 0 {name=l303 lab=KS0}
C {lab_pin.sym} 1240 4020 0 1 {name=l304 lab=CEILSET0}
C {lab_pin.sym} 1280 4050 0 0 {name=l305 lab=ICLAMP}
C {lab_pin.sym} 1280 4020 0 0 {name=l306 lab=VSS}
T {nmos, iclamp sits near 0.8 v} 1330 4060 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 4020 0 0 {name=M59 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 3990 0 0 {name=l307 lab=VDDA}
C {lab_pin.sym} 1660 4020 0 1 {name=l308 lab=CEILSET1}
C {lab_pin.sym} 1700 4050 0 0 {name=l309 lab=CEILSETB1}
C {lab_pin.sym} 1700 4020 0 0 {name=l310 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 4020 0 0 {name=M60 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 3990 0 0 {name=l311 lab=CEILSETB1}
C {lab_pin.sym} 2080 4020 0 1 {name=l312 lab=CEILSET1}
C {lab_pin.sym} 2120 4050 0 0 {name=l313 lab=VSS}
C {lab_pin.sym} 2120 4020 0 0 {name=l314 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4320 0 0 {name=M61 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4290 0 0 {name=l315 lab=YS1}
C {lab_pin.sym} -20 4320 0 1 {name=l316 lab=CEILSETB1}
C {lab_pin.sym} 20 4350 0 0 {name=l317 lab=Y}
C {lab_pin.sym} 20 4320 0 0 {name=l318 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 4320 0 0 {name=M62 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 4290 0 0 {name=l319 lab=KS1}
C {lab_pin.sym} 400 4320 0 1 {name=l320 lab=CEILSET1}
C {lab_pin.sym} 440 4350 0 0 {name=l321 lab=ICLAMP}
C {lab_pin.sym} 440 4320 0 0 {name=l322 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 4320 0 0 {name=M63 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 4290 0 0 {name=l323 lab=VDDA}
C {lab_pin.sym} 820 4320 0 1 {name=l324 lab=CEILSET2}
C {lab_pin.sym} 860 4350 0 0 {name=l325 lab=CEILSETB2}
C {lab_pin.sym} 860 4320 0 0 {name=l326 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 4320 0 0 {name=M64 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 4290 0 0 {name=l327 lab=CEILSETB2}
C {lab_pin.sym} 1240 4320 0 1 {name=l328 lab=CEILSET2}
C {lab_pin.sym} 1280 4350 0 0 {name=l329 lab=VSS}
C {lab_pin.sym} 1280 4320 0 0 {name=l330 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 4320 0 0 {name=M65 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 4290 0 0 {name=l331 lab=YS2}
C {lab_pin.sym} 1660 4320 0 1 {name=l332 lab=CEILSETB2}
C {lab_pin.sym} 1700 4350 0 0 {name=l333 lab=Y}
C {lab_pin.sym} 1700 4320 0 0 {name=l334 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 4320 0 0 {name=M66 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 4290 0 0 {name=l335 lab=KS2}
C {lab_pin.sym} 2080 4320 0 1 {name=l336 lab=CEILSET2}
C {lab_pin.sym} 2120 4350 0 0 {name=l337 lab=ICLAMP}
C {lab_pin.sym} 2120 4320 0 0 {name=l338 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4620 0 0 {name=M67 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4590 0 0 {name=l339 lab=VDDA}
C {lab_pin.sym} -20 4620 0 1 {name=l340 lab=CEILSET3}
C {lab_pin.sym} 20 4650 0 0 {name=l341 lab=CEILSETB3}
C {lab_pin.sym} 20 4620 0 0 {name=l342 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 4620 0 0 {name=M68 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 4590 0 0 {name=l343 lab=CEILSETB3}
C {lab_pin.sym} 400 4620 0 1 {name=l344 lab=CEILSET3}
C {lab_pin.sym} 440 4650 0 0 {name=l345 lab=VSS}
C {lab_pin.sym} 440 4620 0 0 {name=l346 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 4620 0 0 {name=M69 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 4590 0 0 {name=l347 lab=YS3}
C {lab_pin.sym} 820 4620 0 1 {name=l348 lab=CEILSETB3}
C {lab_pin.sym} 860 4650 0 0 {name=l349 lab=Y}
C {lab_pin.sym} 860 4620 0 0 {name=l350 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 4620 0 0 {name=M70 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 4590 0 0 {name=l351 lab=KS3}
C {lab_pin.sym} 1240 4620 0 1 {name=l352 lab=CEILSET3}
C {lab_pin.sym} 1280 4650 0 0 {name=l353 lab=ICLAMP}
C {lab_pin.sym} 1280 4620 0 0 {name=l354 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 4620 0 0 {name=M71 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 4590 0 0 {name=l355 lab=VDDA}
C {lab_pin.sym} 1660 4620 0 1 {name=l356 lab=CEILSET4}
C {lab_pin.sym} 1700 4650 0 0 {name=l357 lab=CEILSETB4}
C {lab_pin.sym} 1700 4620 0 0 {name=l358 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 4620 0 0 {name=M72 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 4590 0 0 {name=l359 lab=CEILSETB4}
C {lab_pin.sym} 2080 4620 0 1 {name=l360 lab=CEILSET4}
C {lab_pin.sym} 2120 4650 0 0 {name=l361 lab=VSS}
C {lab_pin.sym} 2120 4620 0 0 {name=l362 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4920 0 0 {name=M73 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4890 0 0 {name=l363 lab=YS4}
C {lab_pin.sym} -20 4920 0 1 {name=l364 lab=CEILSETB4}
C {lab_pin.sym} 20 4950 0 0 {name=l365 lab=Y}
C {lab_pin.sym} 20 4920 0 0 {name=l366 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 4920 0 0 {name=M74 l=0.45u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 4890 0 0 {name=l367 lab=KS4}
C {lab_pin.sym} 400 4920 0 1 {name=l368 lab=CEILSET4}
C {lab_pin.sym} 440 4950 0 0 {name=l369 lab=ICLAMP}
C {lab_pin.sym} 440 4920 0 0 {name=l370 lab=VSS}
T {transconductor and output} -40 5160 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 5340 0 0 {name=M38 l=1u w=80u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5310 0 0 {name=l169 lab=VCTRL}
C {lab_pin.sym} -20 5340 0 1 {name=l170 lab=CAPC}
C {lab_pin.sym} 20 5370 0 0 {name=l171 lab=SL}
C {lab_pin.sym} 20 5340 0 0 {name=l172 lab=VSS}
T {wide for gm in weak inversion} 70 5380 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 5340 0 0 {name=M39 l=2u w=4u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 5310 0 0 {name=l173 lab=SL}
C {lab_pin.sym} 400 5340 0 1 {name=l174 lab=IP_APC2}
C {lab_pin.sym} 440 5370 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 440 5340 0 0 {name=l176 lab=VSS}
T {80 ua, drives the ceiling device into saturation} 490 5380 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 5340 0 0 {name=M40 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 5370 0 0 {name=l177 lab=VCTRL}
C {lab_pin.sym} 820 5340 0 1 {name=l178 lab=VCTRL}
C {lab_pin.sym} 860 5310 0 0 {name=l179 lab=VDDA}
C {lab_pin.sym} 860 5340 0 0 {name=l180 lab=VDDA}
T {half unit, 1/32 of the output} 910 5380 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 5340 0 0 {name=M41 l=1u w=10u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 5370 0 0 {name=l181 lab=IBIASREF}
C {lab_pin.sym} 1240 5340 0 1 {name=l182 lab=VCTRL}
C {lab_pin.sym} 1280 5310 0 0 {name=l183 lab=Y}
C {lab_pin.sym} 1280 5340 0 0 {name=l184 lab=VDDA}
T {16 units, cascodes the ceiling device} 1330 5380 0 0 0.16 0.16 {}
T {mpd ladder} -40 5580 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 0 5760 0 0 {name=R9 w=1e-6 l=46.44u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 5730 0 0 {name=l185 lab=MPD}
C {lab_pin.sym} 0 5790 0 0 {name=l186 lab=VSS}
T {12 kohm, 50 ua at vref} 70 5800 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 420 5760 0 0 {name=R10 w=2e-6 l=122.15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 5730 0 0 {name=l187 lab=MPD}
C {lab_pin.sym} 420 5790 0 0 {name=l188 lab=L0}
T {37.1 ua at vref with its switch} 490 5800 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 5760 0 0 {name=M42 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 5730 0 0 {name=l189 lab=L0}
C {lab_pin.sym} 820 5760 0 1 {name=l190 lab=APCSET0}
C {lab_pin.sym} 860 5790 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 860 5760 0 0 {name=l192 lab=VSS}
T {ron 2.3 % of its leg} 910 5800 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 1260 5760 0 0 {name=R11 w=2e-6 l=60.96u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 5730 0 0 {name=l193 lab=MPD}
C {lab_pin.sym} 1260 5790 0 0 {name=l194 lab=L1}
T {74.2 ua at vref with its switch} 1330 5800 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 5760 0 0 {name=M43 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 5730 0 0 {name=l195 lab=L1}
C {lab_pin.sym} 1660 5760 0 1 {name=l196 lab=APCSET1}
C {lab_pin.sym} 1700 5790 0 0 {name=l197 lab=VSS}
C {lab_pin.sym} 1700 5760 0 0 {name=l198 lab=VSS}
C {sg13g2_pr/rppd.sym} 2100 5760 0 0 {name=R12 w=2e-6 l=30.35u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 5730 0 0 {name=l199 lab=MPD}
C {lab_pin.sym} 2100 5790 0 0 {name=l200 lab=L2}
T {148.4 ua at vref with its switch} 2170 5800 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 6060 0 0 {name=M44 l=0.45u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 6030 0 0 {name=l201 lab=L2}
C {lab_pin.sym} -20 6060 0 1 {name=l202 lab=APCSET2}
C {lab_pin.sym} 20 6090 0 0 {name=l203 lab=VSS}
C {lab_pin.sym} 20 6060 0 0 {name=l204 lab=VSS}
C {sg13g2_pr/rppd.sym} 420 6060 0 0 {name=R13 w=2e-6 l=15.04u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 6030 0 0 {name=l205 lab=MPD}
C {lab_pin.sym} 420 6090 0 0 {name=l206 lab=L3}
T {296.8 ua at vref with its switch} 490 6100 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 6060 0 0 {name=M45 l=0.45u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 6030 0 0 {name=l207 lab=L3}
C {lab_pin.sym} 820 6060 0 1 {name=l208 lab=APCSET3}
C {lab_pin.sym} 860 6090 0 0 {name=l209 lab=VSS}
C {lab_pin.sym} 860 6060 0 0 {name=l210 lab=VSS}
C {sg13g2_pr/rppd.sym} 1260 6060 0 0 {name=R14 w=2e-6 l=7.39u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 6030 0 0 {name=l211 lab=MPD}
C {lab_pin.sym} 1260 6090 0 0 {name=l212 lab=L4}
T {593.6 ua at vref with its switch} 1330 6100 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 6060 0 0 {name=M46 l=0.45u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 6030 0 0 {name=l213 lab=L4}
C {lab_pin.sym} 1660 6060 0 1 {name=l214 lab=APCSET4}
C {lab_pin.sym} 1700 6090 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 1700 6060 0 0 {name=l216 lab=VSS}
T {wire estimates} -40 6300 0 0 0.35 0.35 {}
C {capa.sym} 0 6480 0 0 {name=C2 value=60f m=1}
C {lab_pin.sym} 0 6450 0 0 {name=l217 lab=CAPC}
C {lab_pin.sym} 0 6510 0 0 {name=l218 lab=VSS}
T {wire estimate} 70 6520 0 0 0.16 0.16 {}
C {capa.sym} 420 6480 0 0 {name=C3 value=60f m=1}
C {lab_pin.sym} 420 6450 0 0 {name=l219 lab=MPD}
C {lab_pin.sym} 420 6510 0 0 {name=l220 lab=VSS}
T {wire estimate} 490 6520 0 0 0.16 0.16 {}
C {capa.sym} 840 6480 0 0 {name=C4 value=120f m=1}
C {lab_pin.sym} 840 6450 0 0 {name=l221 lab=IBIASREF}
C {lab_pin.sym} 840 6510 0 0 {name=l222 lab=VSS}
T {wire estimate} 910 6520 0 0 0.16 0.16 {}
C {capa.sym} 1260 6480 0 0 {name=C5 value=120f m=1}
C {lab_pin.sym} 1260 6450 0 0 {name=l223 lab=IMODCOPY}
C {lab_pin.sym} 1260 6510 0 0 {name=l224 lab=VSS}
T {wire estimate} 1330 6520 0 0 0.16 0.16 {}
C {capa.sym} 1680 6480 0 0 {name=C6 value=60f m=1}
C {lab_pin.sym} 1680 6450 0 0 {name=l225 lab=VBG}
C {lab_pin.sym} 1680 6510 0 0 {name=l226 lab=VSS}
T {wire estimate} 1750 6520 0 0 0.16 0.16 {}
C {capa.sym} 2100 6480 0 0 {name=C7 value=80f m=1}
C {lab_pin.sym} 2100 6450 0 0 {name=l227 lab=IP_APC1}
C {lab_pin.sym} 2100 6510 0 0 {name=l228 lab=VSS}
T {wire estimate} 2170 6520 0 0 0.16 0.16 {}
C {capa.sym} 0 6780 0 0 {name=C8 value=80f m=1}
C {lab_pin.sym} 0 6750 0 0 {name=l229 lab=IP_APC2}
C {lab_pin.sym} 0 6810 0 0 {name=l230 lab=VSS}
T {wire estimate} 70 6820 0 0 0.16 0.16 {}
C {capa.sym} 420 6780 0 0 {name=C9 value=80f m=1}
C {lab_pin.sym} 420 6750 0 0 {name=l371 lab=VI}
C {lab_pin.sym} 420 6810 0 0 {name=l372 lab=VSS}
T {wire estimate} 490 6820 0 0 0.16 0.16 {}
C {capa.sym} 840 6780 0 0 {name=C10 value=60f m=1}
C {lab_pin.sym} 840 6750 0 0 {name=l373 lab=Y}
C {lab_pin.sym} 840 6810 0 0 {name=l374 lab=VSS}
T {wire estimate} 910 6820 0 0 0.16 0.16 {}
C {capa.sym} 1260 6780 0 0 {name=C11 value=60f m=1}
C {lab_pin.sym} 1260 6750 0 0 {name=l375 lab=ICLAMP}
C {lab_pin.sym} 1260 6810 0 0 {name=l376 lab=VSS}
T {wire estimate} 1330 6820 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3640 2600 0 0 {name=MSSP l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 2630 0 0 {name=l400 lab=VBGS}
C {lab_pin.sym} 3620 2600 0 1 {name=l401 lab=ENB}
C {lab_pin.sym} 3660 2570 0 0 {name=l402 lab=VBG}
C {lab_pin.sym} 3660 2600 0 0 {name=l403 lab=VBG}
T {on with en, a long channel into csoft: the buffer's reference reaches 90 % about 26 us after en at slow_hot, slower than the buffer starts from its rail, so the ceiling and clamp rise with it and do not overshoot at enable. no current from vbg while en is low} 3690 2590 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 2800 0 0 {name=MSSN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 2770 0 0 {name=l404 lab=VBGS}
C {lab_pin.sym} 3620 2800 0 1 {name=l405 lab=ENB}
C {lab_pin.sym} 3660 2830 0 0 {name=l406 lab=VSS}
C {lab_pin.sym} 3660 2800 0 0 {name=l407 lab=VSS}
T {empties csoft while en is low} 3690 2790 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 3640 3000 0 0 {name=CSOFT model=cap_cmim w=35u l=35u m=1 spiceprefix=X}
C {lab_pin.sym} 3640 2970 0 0 {name=l408 lab=VBGS}
C {lab_pin.sym} 3640 3030 0 0 {name=l409 lab=VSS}
T {1.8 pf, with the gate of m27} 3690 2990 0 0 0.16 0.16 {}
C {ipin.sym} -600 960 0 0 {name=p23 lab=PESET0}
C {ipin.sym} -600 1000 0 0 {name=p24 lab=PESET1}
C {ipin.sym} -600 1040 0 0 {name=p25 lab=PESET2}
T {ceiling copy of the tap current, peset x 2.5 % of m33} 4200 2820 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 3000 0 0 {name=M33T0 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 2970 0 0 {name=l410 lab=CT0}
C {lab_pin.sym} 4180 3000 0 1 {name=l411 lab=IMODCOPY}
C {lab_pin.sym} 4220 3030 0 0 {name=l412 lab=VSS}
C {lab_pin.sym} 4220 3000 0 0 {name=l413 lab=VSS}
T {half unit, 2.5 % of m33} 4270 3040 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 3300 0 0 {name=MST0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 3270 0 0 {name=l414 lab=IBIASREF}
C {lab_pin.sym} 4180 3300 0 1 {name=l415 lab=PESET0}
C {lab_pin.sym} 4220 3330 0 0 {name=l416 lab=CT0}
C {lab_pin.sym} 4220 3300 0 0 {name=l417 lab=VSS}
T {drain switch, as for every slice trim here, since a trim switched at its gate failed once} 4270 3340 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4620 3000 0 0 {name=M33T1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4640 2970 0 0 {name=l418 lab=CT1}
C {lab_pin.sym} 4600 3000 0 1 {name=l419 lab=IMODCOPY}
C {lab_pin.sym} 4640 3030 0 0 {name=l420 lab=VSS}
C {lab_pin.sym} 4640 3000 0 0 {name=l421 lab=VSS}
T {one unit} 4690 3040 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4620 3300 0 0 {name=MST1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4640 3270 0 0 {name=l422 lab=IBIASREF}
C {lab_pin.sym} 4600 3300 0 1 {name=l423 lab=PESET1}
C {lab_pin.sym} 4640 3330 0 0 {name=l424 lab=CT1}
C {lab_pin.sym} 4640 3300 0 0 {name=l425 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5040 3000 0 0 {name=M33T2 l=2u w=4u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5060 2970 0 0 {name=l426 lab=CT2}
C {lab_pin.sym} 5020 3000 0 1 {name=l427 lab=IMODCOPY}
C {lab_pin.sym} 5060 3030 0 0 {name=l428 lab=VSS}
C {lab_pin.sym} 5060 3000 0 0 {name=l429 lab=VSS}
T {two units} 5110 3040 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5040 3300 0 0 {name=MST2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5060 3270 0 0 {name=l430 lab=IBIASREF}
C {lab_pin.sym} 5020 3300 0 1 {name=l431 lab=PESET2}
C {lab_pin.sym} 5060 3330 0 0 {name=l432 lab=CT2}
C {lab_pin.sym} 5060 3300 0 0 {name=l433 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 3600 0 0 {name=MKT0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 3570 0 0 {name=l434 lab=CT0}
C {lab_pin.sym} 4180 3600 0 1 {name=l435 lab=ENB}
C {lab_pin.sym} 4220 3630 0 0 {name=l436 lab=VSS}
C {lab_pin.sym} 4220 3600 0 0 {name=l437 lab=VSS}
T {holds the slice drain at vss while en is low, when the slice and its switch are both off} 4270 3640 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4620 3600 0 0 {name=MKT1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4640 3570 0 0 {name=l438 lab=CT1}
C {lab_pin.sym} 4600 3600 0 1 {name=l439 lab=ENB}
C {lab_pin.sym} 4640 3630 0 0 {name=l440 lab=VSS}
C {lab_pin.sym} 4640 3600 0 0 {name=l441 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5040 3600 0 0 {name=MKT2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5060 3570 0 0 {name=l442 lab=CT2}
C {lab_pin.sym} 5020 3600 0 1 {name=l443 lab=ENB}
C {lab_pin.sym} 5060 3630 0 0 {name=l444 lab=VSS}
C {lab_pin.sym} 5060 3600 0 0 {name=l445 lab=VSS}
