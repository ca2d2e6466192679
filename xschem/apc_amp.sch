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
C {lab_pin.sym} 860 1950 0 0 {name=l105 lab=VI}
C {lab_pin.sym} 820 1980 0 1 {name=l106 lab=VBG}
C {lab_pin.sym} 860 2010 0 0 {name=l107 lab=BT}
C {lab_pin.sym} 860 1980 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1980 0 0 {name=M28 l=2u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2010 0 0 {name=l109 lab=DA}
C {lab_pin.sym} 1240 1980 0 1 {name=l110 lab=DA}
C {lab_pin.sym} 1280 1950 0 0 {name=l111 lab=VDDA}
C {lab_pin.sym} 1280 1980 0 0 {name=l112 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1980 0 0 {name=M29 l=2u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2010 0 0 {name=l113 lab=VI}
C {lab_pin.sym} 1660 1980 0 1 {name=l114 lab=DA}
C {lab_pin.sym} 1700 1950 0 0 {name=l115 lab=VDDA}
C {lab_pin.sym} 1700 1980 0 0 {name=l116 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1980 0 0 {name=M30 l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2010 0 0 {name=l117 lab=TOP}
C {lab_pin.sym} 2080 1980 0 1 {name=l118 lab=VI}
C {lab_pin.sym} 2120 1950 0 0 {name=l119 lab=VDDA}
C {lab_pin.sym} 2120 1980 0 0 {name=l120 lab=VDDA}
T {forces vbg across the string} 2170 2020 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 0 2280 0 0 {name=C1 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2250 0 0 {name=l121 lab=VI}
C {lab_pin.sym} 0 2310 0 0 {name=l122 lab=NZ}
T {2 pf miller, below 4 % overshoot at every corner} 70 2320 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 420 2280 0 0 {name=R15 w=1e-6 l=57u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 2250 0 0 {name=l123 lab=NZ}
C {lab_pin.sym} 420 2310 0 0 {name=l124 lab=TOP}
T {15 kohm moves the miller zero left} 490 2320 0 0 0.16 0.16 {}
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
T {ceiling, 210 ua less imodcopy} -40 2820 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3000 0 0 {name=M31 l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3030 0 0 {name=l141 lab=X}
C {lab_pin.sym} -20 3000 0 1 {name=l142 lab=VI}
C {lab_pin.sym} 20 2970 0 0 {name=l143 lab=VDDA}
C {lab_pin.sym} 20 3000 0 0 {name=l144 lab=VDDA}
T {copy of vbg over the string} 70 3040 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3000 0 0 {name=M32 l=2u w=4u ng=1 m=20 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2970 0 0 {name=l145 lab=IMODCOPY}
C {lab_pin.sym} 400 3000 0 1 {name=l146 lab=IMODCOPY}
C {lab_pin.sym} 440 3030 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 440 3000 0 0 {name=l148 lab=VSS}
T {20 units, 1/20 copy} 490 3040 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3000 0 0 {name=M33 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2970 0 0 {name=l149 lab=X}
C {lab_pin.sym} 820 3000 0 1 {name=l150 lab=IMODCOPY}
C {lab_pin.sym} 860 3030 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 860 3000 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3000 0 0 {name=M34 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2970 0 0 {name=l153 lab=X}
C {lab_pin.sym} 1240 3000 0 1 {name=l154 lab=X}
C {lab_pin.sym} 1280 3030 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 1280 3000 0 0 {name=l156 lab=VSS}
T {long, holds the copy within 1.3 % over vds} 1330 3040 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 3000 0 0 {name=M35 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2970 0 0 {name=l157 lab=VC}
C {lab_pin.sym} 1660 3000 0 1 {name=l158 lab=X}
C {lab_pin.sym} 1700 3030 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 1700 3000 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 3000 0 0 {name=M36 l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 3030 0 0 {name=l161 lab=VC}
C {lab_pin.sym} 2080 3000 0 1 {name=l162 lab=VC}
C {lab_pin.sym} 2120 2970 0 0 {name=l163 lab=VDDA}
C {lab_pin.sym} 2120 3000 0 0 {name=l164 lab=VDDA}
T {unit of the ceiling device} 2170 3040 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3300 0 0 {name=M37 l=2u w=20u ng=1 m=20 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3330 0 0 {name=l165 lab=Y}
C {lab_pin.sym} -20 3300 0 1 {name=l166 lab=VC}
C {lab_pin.sym} 20 3270 0 0 {name=l167 lab=VDDA}
C {lab_pin.sym} 20 3300 0 0 {name=l168 lab=VDDA}
T {20 units, triode below the ceiling} 70 3340 0 0 0.16 0.16 {}
T {transconductor and output} -40 3540 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3720 0 0 {name=M38 l=1u w=80u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3690 0 0 {name=l169 lab=VCTRL}
C {lab_pin.sym} -20 3720 0 1 {name=l170 lab=CAPC}
C {lab_pin.sym} 20 3750 0 0 {name=l171 lab=SL}
C {lab_pin.sym} 20 3720 0 0 {name=l172 lab=VSS}
T {wide for gm in weak inversion} 70 3760 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3720 0 0 {name=M39 l=2u w=4u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3690 0 0 {name=l173 lab=SL}
C {lab_pin.sym} 400 3720 0 1 {name=l174 lab=IP_APC2}
C {lab_pin.sym} 440 3750 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 440 3720 0 0 {name=l176 lab=VSS}
T {80 ua, drives the ceiling device into saturation} 490 3760 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 3720 0 0 {name=M40 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 3750 0 0 {name=l177 lab=VCTRL}
C {lab_pin.sym} 820 3720 0 1 {name=l178 lab=VCTRL}
C {lab_pin.sym} 860 3690 0 0 {name=l179 lab=VDDA}
C {lab_pin.sym} 860 3720 0 0 {name=l180 lab=VDDA}
T {half unit, 1/32 of the output} 910 3760 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 3720 0 0 {name=M41 l=1u w=10u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 3750 0 0 {name=l181 lab=IBIASREF}
C {lab_pin.sym} 1240 3720 0 1 {name=l182 lab=VCTRL}
C {lab_pin.sym} 1280 3690 0 0 {name=l183 lab=Y}
C {lab_pin.sym} 1280 3720 0 0 {name=l184 lab=VDDA}
T {16 units, cascodes the ceiling device} 1330 3760 0 0 0.16 0.16 {}
T {mpd ladder} -40 3960 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 0 4140 0 0 {name=R9 w=1e-6 l=46.44u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4110 0 0 {name=l185 lab=MPD}
C {lab_pin.sym} 0 4170 0 0 {name=l186 lab=VSS}
T {12 kohm, 50 ua at vref} 70 4180 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 420 4140 0 0 {name=R10 w=2e-6 l=122.15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 4110 0 0 {name=l187 lab=MPD}
C {lab_pin.sym} 420 4170 0 0 {name=l188 lab=L0}
T {37.1 ua at vref with its switch} 490 4180 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 4140 0 0 {name=M42 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 4110 0 0 {name=l189 lab=L0}
C {lab_pin.sym} 820 4140 0 1 {name=l190 lab=APCSET0}
C {lab_pin.sym} 860 4170 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 860 4140 0 0 {name=l192 lab=VSS}
T {ron 2.3 % of its leg} 910 4180 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 1260 4140 0 0 {name=R11 w=2e-6 l=60.96u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 4110 0 0 {name=l193 lab=MPD}
C {lab_pin.sym} 1260 4170 0 0 {name=l194 lab=L1}
T {74.2 ua at vref with its switch} 1330 4180 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 4140 0 0 {name=M43 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 4110 0 0 {name=l195 lab=L1}
C {lab_pin.sym} 1660 4140 0 1 {name=l196 lab=APCSET1}
C {lab_pin.sym} 1700 4170 0 0 {name=l197 lab=VSS}
C {lab_pin.sym} 1700 4140 0 0 {name=l198 lab=VSS}
C {sg13g2_pr/rppd.sym} 2100 4140 0 0 {name=R12 w=2e-6 l=30.35u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 4110 0 0 {name=l199 lab=MPD}
C {lab_pin.sym} 2100 4170 0 0 {name=l200 lab=L2}
T {148.4 ua at vref with its switch} 2170 4180 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4440 0 0 {name=M44 l=0.45u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4410 0 0 {name=l201 lab=L2}
C {lab_pin.sym} -20 4440 0 1 {name=l202 lab=APCSET2}
C {lab_pin.sym} 20 4470 0 0 {name=l203 lab=VSS}
C {lab_pin.sym} 20 4440 0 0 {name=l204 lab=VSS}
C {sg13g2_pr/rppd.sym} 420 4440 0 0 {name=R13 w=2e-6 l=15.04u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 4410 0 0 {name=l205 lab=MPD}
C {lab_pin.sym} 420 4470 0 0 {name=l206 lab=L3}
T {296.8 ua at vref with its switch} 490 4480 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 4440 0 0 {name=M45 l=0.45u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 4410 0 0 {name=l207 lab=L3}
C {lab_pin.sym} 820 4440 0 1 {name=l208 lab=APCSET3}
C {lab_pin.sym} 860 4470 0 0 {name=l209 lab=VSS}
C {lab_pin.sym} 860 4440 0 0 {name=l210 lab=VSS}
C {sg13g2_pr/rppd.sym} 1260 4440 0 0 {name=R14 w=2e-6 l=7.39u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 4410 0 0 {name=l211 lab=MPD}
C {lab_pin.sym} 1260 4470 0 0 {name=l212 lab=L4}
T {593.6 ua at vref with its switch} 1330 4480 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 4440 0 0 {name=M46 l=0.45u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 4410 0 0 {name=l213 lab=L4}
C {lab_pin.sym} 1660 4440 0 1 {name=l214 lab=APCSET4}
C {lab_pin.sym} 1700 4470 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 1700 4440 0 0 {name=l216 lab=VSS}
T {wire estimates} -40 4680 0 0 0.35 0.35 {}
C {capa.sym} 0 4860 0 0 {name=C2 value=60f m=1}
C {lab_pin.sym} 0 4830 0 0 {name=l217 lab=CAPC}
C {lab_pin.sym} 0 4890 0 0 {name=l218 lab=VSS}
T {wire estimate} 70 4900 0 0 0.16 0.16 {}
C {capa.sym} 420 4860 0 0 {name=C3 value=60f m=1}
C {lab_pin.sym} 420 4830 0 0 {name=l219 lab=MPD}
C {lab_pin.sym} 420 4890 0 0 {name=l220 lab=VSS}
T {wire estimate} 490 4900 0 0 0.16 0.16 {}
C {capa.sym} 840 4860 0 0 {name=C4 value=120f m=1}
C {lab_pin.sym} 840 4830 0 0 {name=l221 lab=IBIASREF}
C {lab_pin.sym} 840 4890 0 0 {name=l222 lab=VSS}
T {wire estimate} 910 4900 0 0 0.16 0.16 {}
C {capa.sym} 1260 4860 0 0 {name=C5 value=120f m=1}
C {lab_pin.sym} 1260 4830 0 0 {name=l223 lab=IMODCOPY}
C {lab_pin.sym} 1260 4890 0 0 {name=l224 lab=VSS}
T {wire estimate} 1330 4900 0 0 0.16 0.16 {}
C {capa.sym} 1680 4860 0 0 {name=C6 value=60f m=1}
C {lab_pin.sym} 1680 4830 0 0 {name=l225 lab=VBG}
C {lab_pin.sym} 1680 4890 0 0 {name=l226 lab=VSS}
T {wire estimate} 1750 4900 0 0 0.16 0.16 {}
C {capa.sym} 2100 4860 0 0 {name=C7 value=80f m=1}
C {lab_pin.sym} 2100 4830 0 0 {name=l227 lab=IP_APC1}
C {lab_pin.sym} 2100 4890 0 0 {name=l228 lab=VSS}
T {wire estimate} 2170 4900 0 0 0.16 0.16 {}
C {capa.sym} 0 5160 0 0 {name=C8 value=80f m=1}
C {lab_pin.sym} 0 5130 0 0 {name=l229 lab=IP_APC2}
C {lab_pin.sym} 0 5190 0 0 {name=l230 lab=VSS}
T {wire estimate} 70 5200 0 0 0.16 0.16 {}
