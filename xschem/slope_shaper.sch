v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=VDDA}
C {iopin.sym} -400 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p2 lab=TCSLOPE0}
C {ipin.sym} -400 120 0 0 {name=p3 lab=TCSLOPE1}
C {ipin.sym} -400 160 0 0 {name=p4 lab=TCSLOPE2}
C {ipin.sym} -400 200 0 0 {name=p5 lab=TCSLOPE3}
C {ipin.sym} -400 240 0 0 {name=p6 lab=ICOMP}
C {iopin.sym} -400 280 0 0 {name=p7 lab=IBASE}
C {opin.sym} -400 360 0 0 {name=p9 lab=IMODREF}
C {opin.sym} -400 400 0 0 {name=p10 lab=IMODCOPY}
C {ipin.sym} -400 480 0 0 {name=p12 lab=ICLAMP}
T {r_slope ladder, icomp enters at the top and flows through all of it} -40 -75 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RSL0 w=1e-6 l=3.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l12 lab=SL1}
C {lab_pin.sym} 0 30 0 0 {name=l13 lab=G0}
T {r_slope step, 0.92 kohm} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 160 0 0 {name=RSL1 w=1e-6 l=3.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 130 0 0 {name=l14 lab=SL2}
C {lab_pin.sym} 0 190 0 0 {name=l15 lab=SL1}
C {sg13g2_pr/rppd.sym} 0 320 0 0 {name=RSL2 w=1e-6 l=3.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 290 0 0 {name=l16 lab=SL3}
C {lab_pin.sym} 0 350 0 0 {name=l17 lab=SL2}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=RSL3 w=1e-6 l=3.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 450 0 0 {name=l18 lab=SL4}
C {lab_pin.sym} 0 510 0 0 {name=l19 lab=SL3}
C {sg13g2_pr/rppd.sym} 0 640 0 0 {name=RSL4 w=1e-6 l=3.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 610 0 0 {name=l20 lab=SL5}
C {lab_pin.sym} 0 670 0 0 {name=l21 lab=SL4}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RSL5 w=1e-6 l=3.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l22 lab=SL6}
C {lab_pin.sym} 0 830 0 0 {name=l23 lab=SL5}
C {sg13g2_pr/rppd.sym} 0 960 0 0 {name=RSL6 w=1e-6 l=3.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 930 0 0 {name=l24 lab=SL7}
C {lab_pin.sym} 0 990 0 0 {name=l25 lab=SL6}
C {sg13g2_pr/rppd.sym} 0 1120 0 0 {name=RSL7 w=1e-6 l=3.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1090 0 0 {name=l26 lab=SL8}
C {lab_pin.sym} 0 1150 0 0 {name=l27 lab=SL7}
C {sg13g2_pr/rppd.sym} 0 1280 0 0 {name=RSL8 w=1e-6 l=3.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1250 0 0 {name=l28 lab=SL9}
C {lab_pin.sym} 0 1310 0 0 {name=l29 lab=SL8}
C {sg13g2_pr/rppd.sym} 0 1440 0 0 {name=RSL9 w=1e-6 l=3.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1410 0 0 {name=l30 lab=SL10}
C {lab_pin.sym} 0 1470 0 0 {name=l31 lab=SL9}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=RSL10 w=1e-6 l=3.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1570 0 0 {name=l32 lab=SL11}
C {lab_pin.sym} 0 1630 0 0 {name=l33 lab=SL10}
C {sg13g2_pr/rppd.sym} 0 1760 0 0 {name=RSL11 w=1e-6 l=3.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1730 0 0 {name=l34 lab=SL12}
C {lab_pin.sym} 0 1790 0 0 {name=l35 lab=SL11}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RSL12 w=1e-6 l=3.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l36 lab=SL13}
C {lab_pin.sym} 600 30 0 0 {name=l37 lab=SL12}
C {sg13g2_pr/rppd.sym} 600 160 0 0 {name=RSL13 w=1e-6 l=3.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 130 0 0 {name=l38 lab=SL14}
C {lab_pin.sym} 600 190 0 0 {name=l39 lab=SL13}
C {sg13g2_pr/rppd.sym} 600 320 0 0 {name=RSL14 w=1e-6 l=3.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 290 0 0 {name=l40 lab=ICOMP}
C {lab_pin.sym} 600 350 0 0 {name=l41 lab=SL14}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 480 0 0 {name=MD l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 450 0 0 {name=l42 lab=G0}
C {lab_pin.sym} 580 480 0 0 {name=l43 lab=G0}
C {lab_pin.sym} 620 510 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 620 480 0 0 {name=l45 lab=VSS}
T {square-law diode, strong inversion} 660 460 0 0 0.2 0.2 {}
C {capa.sym} 600 640 0 0 {name=CW1 value=30f m=1}
C {lab_pin.sym} 600 610 0 0 {name=l46 lab=VSL}
C {lab_pin.sym} 600 670 0 0 {name=l47 lab=VSS}
T {wire estimate, tap line} 660 620 0 0 0.2 0.2 {}
T {code complements and tap selector} 560 725 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 800 0 0 {name=MIP0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l48 lab=VDDA}
C {lab_pin.sym} 580 800 0 0 {name=l49 lab=TCSLOPE0}
C {lab_pin.sym} 620 830 0 0 {name=l50 lab=TB0}
C {lab_pin.sym} 620 800 0 0 {name=l51 lab=VDDA}
T {code inverter} 660 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 960 0 0 {name=MIN0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 930 0 0 {name=l52 lab=TB0}
C {lab_pin.sym} 580 960 0 0 {name=l53 lab=TCSLOPE0}
C {lab_pin.sym} 620 990 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 620 960 0 0 {name=l55 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1120 0 0 {name=MIP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1090 0 0 {name=l56 lab=VDDA}
C {lab_pin.sym} 580 1120 0 0 {name=l57 lab=TCSLOPE1}
C {lab_pin.sym} 620 1150 0 0 {name=l58 lab=TB1}
C {lab_pin.sym} 620 1120 0 0 {name=l59 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1280 0 0 {name=MIN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1250 0 0 {name=l60 lab=TB1}
C {lab_pin.sym} 580 1280 0 0 {name=l61 lab=TCSLOPE1}
C {lab_pin.sym} 620 1310 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 620 1280 0 0 {name=l63 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1440 0 0 {name=MIP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1410 0 0 {name=l64 lab=VDDA}
C {lab_pin.sym} 580 1440 0 0 {name=l65 lab=TCSLOPE2}
C {lab_pin.sym} 620 1470 0 0 {name=l66 lab=TB2}
C {lab_pin.sym} 620 1440 0 0 {name=l67 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1600 0 0 {name=MIN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=l68 lab=TB2}
C {lab_pin.sym} 580 1600 0 0 {name=l69 lab=TCSLOPE2}
C {lab_pin.sym} 620 1630 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 620 1600 0 0 {name=l71 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1760 0 0 {name=MIP3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1730 0 0 {name=l72 lab=VDDA}
C {lab_pin.sym} 580 1760 0 0 {name=l73 lab=TCSLOPE3}
C {lab_pin.sym} 620 1790 0 0 {name=l74 lab=TB3}
C {lab_pin.sym} 620 1760 0 0 {name=l75 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MIN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l76 lab=TB3}
C {lab_pin.sym} 1180 0 0 0 {name=l77 lab=TCSLOPE3}
C {lab_pin.sym} 1220 30 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l79 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 160 0 0 {name=MX0_0a l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 130 0 0 {name=l80 lab=G0}
C {lab_pin.sym} 1180 160 0 0 {name=l81 lab=TB0}
C {lab_pin.sym} 1220 190 0 0 {name=l82 lab=S0_0}
C {lab_pin.sym} 1220 160 0 0 {name=l83 lab=VSS}
T {tap switch, gate only load} 1260 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 320 0 0 {name=MX0_0b l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 290 0 0 {name=l84 lab=SL1}
C {lab_pin.sym} 1180 320 0 0 {name=l85 lab=TCSLOPE0}
C {lab_pin.sym} 1220 350 0 0 {name=l86 lab=S0_0}
C {lab_pin.sym} 1220 320 0 0 {name=l87 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 480 0 0 {name=MX0_1a l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 450 0 0 {name=l88 lab=SL2}
C {lab_pin.sym} 1180 480 0 0 {name=l89 lab=TB0}
C {lab_pin.sym} 1220 510 0 0 {name=l90 lab=S0_1}
C {lab_pin.sym} 1220 480 0 0 {name=l91 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 640 0 0 {name=MX0_1b l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 610 0 0 {name=l92 lab=SL3}
C {lab_pin.sym} 1180 640 0 0 {name=l93 lab=TCSLOPE0}
C {lab_pin.sym} 1220 670 0 0 {name=l94 lab=S0_1}
C {lab_pin.sym} 1220 640 0 0 {name=l95 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 800 0 0 {name=MX0_2a l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l96 lab=SL4}
C {lab_pin.sym} 1180 800 0 0 {name=l97 lab=TB0}
C {lab_pin.sym} 1220 830 0 0 {name=l98 lab=S0_2}
C {lab_pin.sym} 1220 800 0 0 {name=l99 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 960 0 0 {name=MX0_2b l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l100 lab=SL5}
C {lab_pin.sym} 1180 960 0 0 {name=l101 lab=TCSLOPE0}
C {lab_pin.sym} 1220 990 0 0 {name=l102 lab=S0_2}
C {lab_pin.sym} 1220 960 0 0 {name=l103 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1120 0 0 {name=MX0_3a l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1090 0 0 {name=l104 lab=SL6}
C {lab_pin.sym} 1180 1120 0 0 {name=l105 lab=TB0}
C {lab_pin.sym} 1220 1150 0 0 {name=l106 lab=S0_3}
C {lab_pin.sym} 1220 1120 0 0 {name=l107 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1280 0 0 {name=MX0_3b l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1250 0 0 {name=l108 lab=SL7}
C {lab_pin.sym} 1180 1280 0 0 {name=l109 lab=TCSLOPE0}
C {lab_pin.sym} 1220 1310 0 0 {name=l110 lab=S0_3}
C {lab_pin.sym} 1220 1280 0 0 {name=l111 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1440 0 0 {name=MX0_4a l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1410 0 0 {name=l112 lab=SL8}
C {lab_pin.sym} 1180 1440 0 0 {name=l113 lab=TB0}
C {lab_pin.sym} 1220 1470 0 0 {name=l114 lab=S0_4}
C {lab_pin.sym} 1220 1440 0 0 {name=l115 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1600 0 0 {name=MX0_4b l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l116 lab=SL9}
C {lab_pin.sym} 1180 1600 0 0 {name=l117 lab=TCSLOPE0}
C {lab_pin.sym} 1220 1630 0 0 {name=l118 lab=S0_4}
C {lab_pin.sym} 1220 1600 0 0 {name=l119 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1760 0 0 {name=MX0_5a l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1730 0 0 {name=l120 lab=SL10}
C {lab_pin.sym} 1180 1760 0 0 {name=l121 lab=TB0}
C {lab_pin.sym} 1220 1790 0 0 {name=l122 lab=S0_5}
C {lab_pin.sym} 1220 1760 0 0 {name=l123 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=MX0_5b l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l124 lab=SL11}
C {lab_pin.sym} 1780 0 0 0 {name=l125 lab=TCSLOPE0}
C {lab_pin.sym} 1820 30 0 0 {name=l126 lab=S0_5}
C {lab_pin.sym} 1820 0 0 0 {name=l127 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 160 0 0 {name=MX0_6a l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 130 0 0 {name=l128 lab=SL12}
C {lab_pin.sym} 1780 160 0 0 {name=l129 lab=TB0}
C {lab_pin.sym} 1820 190 0 0 {name=l130 lab=S0_6}
C {lab_pin.sym} 1820 160 0 0 {name=l131 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 320 0 0 {name=MX0_6b l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 290 0 0 {name=l132 lab=SL13}
C {lab_pin.sym} 1780 320 0 0 {name=l133 lab=TCSLOPE0}
C {lab_pin.sym} 1820 350 0 0 {name=l134 lab=S0_6}
C {lab_pin.sym} 1820 320 0 0 {name=l135 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 480 0 0 {name=MX0_7a l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 450 0 0 {name=l136 lab=SL14}
C {lab_pin.sym} 1780 480 0 0 {name=l137 lab=TB0}
C {lab_pin.sym} 1820 510 0 0 {name=l138 lab=S0_7}
C {lab_pin.sym} 1820 480 0 0 {name=l139 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 640 0 0 {name=MX0_7b l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 610 0 0 {name=l140 lab=ICOMP}
C {lab_pin.sym} 1780 640 0 0 {name=l141 lab=TCSLOPE0}
C {lab_pin.sym} 1820 670 0 0 {name=l142 lab=S0_7}
C {lab_pin.sym} 1820 640 0 0 {name=l143 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 800 0 0 {name=MX1_0a l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l144 lab=S0_0}
C {lab_pin.sym} 1780 800 0 0 {name=l145 lab=TB1}
C {lab_pin.sym} 1820 830 0 0 {name=l146 lab=S1_0}
C {lab_pin.sym} 1820 800 0 0 {name=l147 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 960 0 0 {name=MX1_0b l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 930 0 0 {name=l148 lab=S0_1}
C {lab_pin.sym} 1780 960 0 0 {name=l149 lab=TCSLOPE1}
C {lab_pin.sym} 1820 990 0 0 {name=l150 lab=S1_0}
C {lab_pin.sym} 1820 960 0 0 {name=l151 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1120 0 0 {name=MX1_1a l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1090 0 0 {name=l152 lab=S0_2}
C {lab_pin.sym} 1780 1120 0 0 {name=l153 lab=TB1}
C {lab_pin.sym} 1820 1150 0 0 {name=l154 lab=S1_1}
C {lab_pin.sym} 1820 1120 0 0 {name=l155 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1280 0 0 {name=MX1_1b l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1250 0 0 {name=l156 lab=S0_3}
C {lab_pin.sym} 1780 1280 0 0 {name=l157 lab=TCSLOPE1}
C {lab_pin.sym} 1820 1310 0 0 {name=l158 lab=S1_1}
C {lab_pin.sym} 1820 1280 0 0 {name=l159 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1440 0 0 {name=MX1_2a l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1410 0 0 {name=l160 lab=S0_4}
C {lab_pin.sym} 1780 1440 0 0 {name=l161 lab=TB1}
C {lab_pin.sym} 1820 1470 0 0 {name=l162 lab=S1_2}
C {lab_pin.sym} 1820 1440 0 0 {name=l163 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1600 0 0 {name=MX1_2b l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 0 {name=l164 lab=S0_5}
C {lab_pin.sym} 1780 1600 0 0 {name=l165 lab=TCSLOPE1}
C {lab_pin.sym} 1820 1630 0 0 {name=l166 lab=S1_2}
C {lab_pin.sym} 1820 1600 0 0 {name=l167 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1760 0 0 {name=MX1_3a l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1730 0 0 {name=l168 lab=S0_6}
C {lab_pin.sym} 1780 1760 0 0 {name=l169 lab=TB1}
C {lab_pin.sym} 1820 1790 0 0 {name=l170 lab=S1_3}
C {lab_pin.sym} 1820 1760 0 0 {name=l171 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=MX1_3b l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l172 lab=S0_7}
C {lab_pin.sym} 2380 0 0 0 {name=l173 lab=TCSLOPE1}
C {lab_pin.sym} 2420 30 0 0 {name=l174 lab=S1_3}
C {lab_pin.sym} 2420 0 0 0 {name=l175 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 160 0 0 {name=MX2_0a l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 130 0 0 {name=l176 lab=S1_0}
C {lab_pin.sym} 2380 160 0 0 {name=l177 lab=TB2}
C {lab_pin.sym} 2420 190 0 0 {name=l178 lab=S2_0}
C {lab_pin.sym} 2420 160 0 0 {name=l179 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 320 0 0 {name=MX2_0b l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 290 0 0 {name=l180 lab=S1_1}
C {lab_pin.sym} 2380 320 0 0 {name=l181 lab=TCSLOPE2}
C {lab_pin.sym} 2420 350 0 0 {name=l182 lab=S2_0}
C {lab_pin.sym} 2420 320 0 0 {name=l183 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 480 0 0 {name=MX2_1a l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 450 0 0 {name=l184 lab=S1_2}
C {lab_pin.sym} 2380 480 0 0 {name=l185 lab=TB2}
C {lab_pin.sym} 2420 510 0 0 {name=l186 lab=S2_1}
C {lab_pin.sym} 2420 480 0 0 {name=l187 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 640 0 0 {name=MX2_1b l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 610 0 0 {name=l188 lab=S1_3}
C {lab_pin.sym} 2380 640 0 0 {name=l189 lab=TCSLOPE2}
C {lab_pin.sym} 2420 670 0 0 {name=l190 lab=S2_1}
C {lab_pin.sym} 2420 640 0 0 {name=l191 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 800 0 0 {name=MX3_0a l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 770 0 0 {name=l192 lab=S2_0}
C {lab_pin.sym} 2380 800 0 0 {name=l193 lab=TB3}
C {lab_pin.sym} 2420 830 0 0 {name=l194 lab=VSL}
C {lab_pin.sym} 2420 800 0 0 {name=l195 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 960 0 0 {name=MX3_0b l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 930 0 0 {name=l196 lab=S2_1}
C {lab_pin.sym} 2380 960 0 0 {name=l197 lab=TCSLOPE3}
C {lab_pin.sym} 2420 990 0 0 {name=l198 lab=VSL}
C {lab_pin.sym} 2420 960 0 0 {name=l199 lab=VSS}
T {shaped current, n1 times the diode, gate raised by i_c*r_slope} 2360 1045 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1120 0 0 {name=MSA l=4u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1090 0 0 {name=l200 lab=IBASE}
C {lab_pin.sym} 2380 1120 0 0 {name=l201 lab=VSL}
C {lab_pin.sym} 2420 1150 0 0 {name=l202 lab=VSS}
C {lab_pin.sym} 2420 1120 0 0 {name=l203 lab=VSS}
T {n1 = 2 copies of the diode into the sum} 2460 1100 0 0 0.2 0.2 {}
T {summing mirror, mod_dac sinks ibase from this line} 2360 1685 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1760 0 0 {name=MPS l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1730 0 0 {name=l216 lab=VDDA}
C {lab_pin.sym} 2380 1760 0 0 {name=l217 lab=IBASE}
C {lab_pin.sym} 2420 1790 0 0 {name=l218 lab=IBASE}
C {lab_pin.sym} 2420 1760 0 0 {name=l219 lab=VDDA}
T {summing diode on the ibase line, up to 0.35 ma} 2460 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 0 0 0 {name=MPOA l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l220 lab=VDDA}
C {lab_pin.sym} 2980 0 0 0 {name=l221 lab=IBASEF}
C {lab_pin.sym} 3020 30 0 0 {name=l222 lab=IMODREF}
C {lab_pin.sym} 3020 0 0 0 {name=l223 lab=VDDA}
T {imodref 1:1} 3060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 160 0 0 {name=MPOB l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 130 0 0 {name=l224 lab=VDDA}
C {lab_pin.sym} 2980 160 0 0 {name=l225 lab=IBASEF}
C {lab_pin.sym} 3020 190 0 0 {name=l226 lab=IMODCOPY}
C {lab_pin.sym} 3020 160 0 0 {name=l227 lab=VDDA}
T {imodcopy 1:1} 3060 140 0 0 0.2 0.2 {}
C {capa.sym} 3000 320 0 0 {name=CW2 value=50f m=1}
C {lab_pin.sym} 3000 290 0 0 {name=l228 lab=IBASE}
C {lab_pin.sym} 3000 350 0 0 {name=l229 lab=VSS}
T {wire estimate, summing line} 3060 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3600 0 0 0 {name=RF w=0.5e-6 l=37e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 -30 0 0 {name=l260 lab=IBASE}
C {lab_pin.sym} 3600 30 0 0 {name=l261 lab=IBASEF}
T {about 100 kohm, 0.15 us with cf and the gates. a bit's sink drain, discharged while its switch is off, draws its charge from the line at each code step, and the outputs' gates must not pass that pulse to imodref} 3660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 160 0 0 {name=CF model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 3600 130 0 0 {name=l262 lab=IBASEF}
C {lab_pin.sym} 3600 190 0 0 {name=l263 lab=VDDA}
T {filter capacitor to vdda, the outputs' source, so a supply step leaves their vgs alone} 3660 140 0 0 0.2 0.2 {}
T {clamp, the overflow above i_max is taken back at every output} 2960 405 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 480 0 0 {name=MPZ l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 450 0 0 {name=l230 lab=VDDA}
C {lab_pin.sym} 2980 480 0 0 {name=l231 lab=IBASEF}
C {lab_pin.sym} 3020 510 0 0 {name=l232 lab=Z}
C {lab_pin.sym} 3020 480 0 0 {name=l233 lab=VDDA}
T {quarter copy of the sum} 3060 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 640 0 0 {name=MNM l=2u w=4u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 610 0 0 {name=l234 lab=Z}
C {lab_pin.sym} 2980 640 0 0 {name=l235 lab=ICLAMP}
C {lab_pin.sym} 3020 670 0 0 {name=l236 lab=VSS}
C {lab_pin.sym} 3020 640 0 0 {name=l237 lab=VSS}
T {i_max/4 sink, with mnmf and the code parts 12 of the 16 iclamp units at peset 0} 3060 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 800 0 0 {name=MNO l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 770 0 0 {name=l238 lab=Z}
C {lab_pin.sym} 2980 800 0 0 {name=l239 lab=Z}
C {lab_pin.sym} 3020 830 0 0 {name=l240 lab=VSS}
C {lab_pin.sym} 3020 800 0 0 {name=l241 lab=VSS}
T {overflow diode, off below the clamp} 3060 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 960 0 0 {name=MNOA l=1u w=4.2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 930 0 0 {name=l242 lab=IMODREF}
C {lab_pin.sym} 2980 960 0 0 {name=l243 lab=Z}
C {lab_pin.sym} 3020 990 0 0 {name=l244 lab=VSS}
C {lab_pin.sym} 3020 960 0 0 {name=l245 lab=VSS}
T {overflow x4.2, the extra 5 % flattens the clamp} 3060 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 1120 0 0 {name=MNOB l=1u w=4.2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1090 0 0 {name=l246 lab=IMODCOPY}
C {lab_pin.sym} 2980 1120 0 0 {name=l247 lab=Z}
C {lab_pin.sym} 3020 1150 0 0 {name=l248 lab=VSS}
C {lab_pin.sym} 3020 1120 0 0 {name=l249 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 1440 0 0 {name=MNR l=2u w=4u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1410 0 0 {name=l254 lab=ICLAMP}
C {lab_pin.sym} 2980 1440 0 1 {name=l255 lab=ICLAMP}
C {lab_pin.sym} 3020 1470 0 0 {name=l256 lab=VSS}
C {lab_pin.sym} 3020 1440 0 0 {name=l257 lab=VSS}
T {iclamp diode, 16 units} 3070 1480 0 0 0.2 0.2 {}
T {clamp reference from apc_amp} 2960 1365 0 0 0.35 0.35 {}
C {ipin.sym} -400 520 0 0 {name=p13 lab=PESET0}
C {ipin.sym} -400 560 0 0 {name=p14 lab=PESET1}
C {ipin.sym} -400 600 0 0 {name=p15 lab=PESET2}
T {clamp with the tap, i_max cut a quarter unit a code step, within 0.9 % of 12 / (1 + w) units of 16} 4200 405 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 480 0 0 {name=MPI0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 450 0 0 {name=l264 lab=VDDA}
C {lab_pin.sym} 4180 480 0 1 {name=l265 lab=PESET0}
C {lab_pin.sym} 4220 510 0 0 {name=l266 lab=PESETB0}
C {lab_pin.sym} 4220 480 0 0 {name=l267 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 640 0 0 {name=MNI0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 610 0 0 {name=l268 lab=PESETB0}
C {lab_pin.sym} 4180 640 0 1 {name=l269 lab=PESET0}
C {lab_pin.sym} 4220 670 0 0 {name=l270 lab=VSS}
C {lab_pin.sym} 4220 640 0 0 {name=l271 lab=VSS}
T {code inverter} 4270 680 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4620 480 0 0 {name=MPI1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4640 450 0 0 {name=l272 lab=VDDA}
C {lab_pin.sym} 4600 480 0 1 {name=l273 lab=PESET1}
C {lab_pin.sym} 4640 510 0 0 {name=l274 lab=PESETB1}
C {lab_pin.sym} 4640 480 0 0 {name=l275 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 4620 640 0 0 {name=MNI1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4640 610 0 0 {name=l276 lab=PESETB1}
C {lab_pin.sym} 4600 640 0 1 {name=l277 lab=PESET1}
C {lab_pin.sym} 4640 670 0 0 {name=l278 lab=VSS}
C {lab_pin.sym} 4640 640 0 0 {name=l279 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 5040 480 0 0 {name=MPI2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5060 450 0 0 {name=l280 lab=VDDA}
C {lab_pin.sym} 5020 480 0 1 {name=l281 lab=PESET2}
C {lab_pin.sym} 5060 510 0 0 {name=l282 lab=PESETB2}
C {lab_pin.sym} 5060 480 0 0 {name=l283 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 5040 640 0 0 {name=MNI2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5060 610 0 0 {name=l284 lab=PESETB2}
C {lab_pin.sym} 5020 640 0 1 {name=l285 lab=PESET2}
C {lab_pin.sym} 5060 670 0 0 {name=l286 lab=VSS}
C {lab_pin.sym} 5060 640 0 0 {name=l287 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5460 640 0 0 {name=MNMF l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5480 610 0 0 {name=l288 lab=Z}
C {lab_pin.sym} 5440 640 0 1 {name=l289 lab=ICLAMP}
C {lab_pin.sym} 5480 670 0 0 {name=l290 lab=VSS}
C {lab_pin.sym} 5480 640 0 0 {name=l291 lab=VSS}
T {quarter unit beside mnm, 10.25 units fixed} 5530 680 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5880 640 0 0 {name=MNMT0 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5900 610 0 0 {name=l292 lab=ZT0}
C {lab_pin.sym} 5860 640 0 1 {name=l293 lab=ICLAMP}
C {lab_pin.sym} 5900 670 0 0 {name=l294 lab=VSS}
C {lab_pin.sym} 5900 640 0 0 {name=l295 lab=VSS}
T {0.25 unit, on at peset0 low} 5950 680 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5880 960 0 0 {name=MZS0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5900 930 0 0 {name=l296 lab=Z}
C {lab_pin.sym} 5860 960 0 1 {name=l297 lab=PESETB0}
C {lab_pin.sym} 5900 990 0 0 {name=l298 lab=ZT0}
C {lab_pin.sym} 5900 960 0 0 {name=l299 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 6300 640 0 0 {name=MNMT1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6320 610 0 0 {name=l300 lab=ZT1}
C {lab_pin.sym} 6280 640 0 1 {name=l301 lab=ICLAMP}
C {lab_pin.sym} 6320 670 0 0 {name=l302 lab=VSS}
C {lab_pin.sym} 6320 640 0 0 {name=l303 lab=VSS}
T {0.5 unit} 6370 680 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6300 960 0 0 {name=MZS1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6320 930 0 0 {name=l304 lab=Z}
C {lab_pin.sym} 6280 960 0 1 {name=l305 lab=PESETB1}
C {lab_pin.sym} 6320 990 0 0 {name=l306 lab=ZT1}
C {lab_pin.sym} 6320 960 0 0 {name=l307 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 6720 640 0 0 {name=MNMT2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6740 610 0 0 {name=l308 lab=ZT2}
C {lab_pin.sym} 6700 640 0 1 {name=l309 lab=ICLAMP}
C {lab_pin.sym} 6740 670 0 0 {name=l310 lab=VSS}
C {lab_pin.sym} 6740 640 0 0 {name=l311 lab=VSS}
T {one unit} 6790 680 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6720 960 0 0 {name=MZS2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6740 930 0 0 {name=l312 lab=Z}
C {lab_pin.sym} 6700 960 0 1 {name=l313 lab=PESETB2}
C {lab_pin.sym} 6740 990 0 0 {name=l314 lab=ZT2}
C {lab_pin.sym} 6740 960 0 0 {name=l315 lab=VSS}
