v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -1200 0 0 {name=p0 lab=VDDC}
C {iopin.sym} -600 -1160 0 0 {name=p1 lab=VSS}
C {ipin.sym} -600 -1120 0 0 {name=p2 lab=PESET0}
C {ipin.sym} -600 -1080 0 0 {name=p3 lab=PESET1}
C {ipin.sym} -600 -1040 0 0 {name=p4 lab=PESET2}
C {ipin.sym} -600 -1000 0 0 {name=p5 lab=IP_TAP}
C {ipin.sym} -600 -960 0 0 {name=p6 lab=DATAP}
C {ipin.sym} -600 -920 0 0 {name=p7 lab=DATAN}
C {ipin.sym} -600 -880 0 0 {name=p8 lab=VH}
C {opin.sym} -600 -840 0 0 {name=p9 lab=TP0}
C {opin.sym} -600 -800 0 0 {name=p10 lab=TN0}
C {opin.sym} -600 -760 0 0 {name=p11 lab=TP1}
C {opin.sym} -600 -720 0 0 {name=p12 lab=TN1}
C {opin.sym} -600 -680 0 0 {name=p13 lab=TP2}
C {opin.sym} -600 -640 0 0 {name=p14 lab=TN2}
T {code down to vddc} -40 -1260 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -1150 0 0 {name=MCP0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -1180 0 0 {name=l0 lab=VDDC}
C {lab_pin.sym} -20 -1150 0 0 {name=l1 lab=PESET0}
C {lab_pin.sym} 20 -1120 0 0 {name=l2 lab=PB0}
C {lab_pin.sym} 20 -1150 0 0 {name=l3 lab=VDDC}
T {hv gates take peset at vdda} 50 -1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -950 0 0 {name=MCN0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -980 0 0 {name=l4 lab=PB0}
C {lab_pin.sym} -20 -950 0 0 {name=l5 lab=PESET0}
C {lab_pin.sym} 20 -920 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 20 -950 0 0 {name=l7 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 -750 0 0 {name=CPB0 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -780 0 0 {name=l8 lab=PB0}
C {lab_pin.sym} 0 -720 0 0 {name=l9 lab=VSS}
T {0.15 pf takes the kick of a code edge through the hv gates, which the thin gates below must not see} 30 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -550 0 0 {name=MCK0 l=20u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -580 0 0 {name=l10 lab=PB0}
C {lab_pin.sym} -20 -550 0 0 {name=l11 lab=VDDC}
C {lab_pin.sym} 20 -520 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 20 -550 0 0 {name=l13 lab=VSS}
T {about 0.2 ua, which holds pb a few mv under vddc, so that vh's steps coupled through the cut switches never take a thin gate past the core supply} 50 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -1150 0 0 {name=MCP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -1180 0 0 {name=l14 lab=VDDC}
C {lab_pin.sym} 400 -1150 0 0 {name=l15 lab=PESET1}
C {lab_pin.sym} 440 -1120 0 0 {name=l16 lab=PB1}
C {lab_pin.sym} 440 -1150 0 0 {name=l17 lab=VDDC}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -950 0 0 {name=MCN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -980 0 0 {name=l18 lab=PB1}
C {lab_pin.sym} 400 -950 0 0 {name=l19 lab=PESET1}
C {lab_pin.sym} 440 -920 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 440 -950 0 0 {name=l21 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 420 -750 0 0 {name=CPB1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 -780 0 0 {name=l22 lab=PB1}
C {lab_pin.sym} 420 -720 0 0 {name=l23 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -550 0 0 {name=MCK1 l=20u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -580 0 0 {name=l24 lab=PB1}
C {lab_pin.sym} 400 -550 0 0 {name=l25 lab=VDDC}
C {lab_pin.sym} 440 -520 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 440 -550 0 0 {name=l27 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -1150 0 0 {name=MCP2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -1180 0 0 {name=l28 lab=VDDC}
C {lab_pin.sym} 820 -1150 0 0 {name=l29 lab=PESET2}
C {lab_pin.sym} 860 -1120 0 0 {name=l30 lab=PB2}
C {lab_pin.sym} 860 -1150 0 0 {name=l31 lab=VDDC}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 -950 0 0 {name=MCN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -980 0 0 {name=l32 lab=PB2}
C {lab_pin.sym} 820 -950 0 0 {name=l33 lab=PESET2}
C {lab_pin.sym} 860 -920 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 860 -950 0 0 {name=l35 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 840 -750 0 0 {name=CPB2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 -780 0 0 {name=l36 lab=PB2}
C {lab_pin.sym} 840 -720 0 0 {name=l37 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 -550 0 0 {name=MCK2 l=20u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -580 0 0 {name=l38 lab=PB2}
C {lab_pin.sym} 820 -550 0 0 {name=l39 lab=VDDC}
C {lab_pin.sym} 860 -520 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 860 -550 0 0 {name=l41 lab=VSS}
T {bias} 1400 -1260 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -1150 0 0 {name=MEN0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -1180 0 0 {name=l42 lab=IP_TAP}
C {lab_pin.sym} 1380 -1150 0 0 {name=l43 lab=PESET0}
C {lab_pin.sym} 1420 -1120 0 0 {name=l44 lab=BT}
C {lab_pin.sym} 1420 -1150 0 0 {name=l45 lab=VSS}
T {in parallel, so the ptat copy flows while any group is on and stops at code 0} 1450 -1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 -1150 0 0 {name=MEN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -1180 0 0 {name=l46 lab=IP_TAP}
C {lab_pin.sym} 1800 -1150 0 0 {name=l47 lab=PESET1}
C {lab_pin.sym} 1840 -1120 0 0 {name=l48 lab=BT}
C {lab_pin.sym} 1840 -1150 0 0 {name=l49 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 -1150 0 0 {name=MEN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -1180 0 0 {name=l50 lab=IP_TAP}
C {lab_pin.sym} 2220 -1150 0 0 {name=l51 lab=PESET2}
C {lab_pin.sym} 2260 -1120 0 0 {name=l52 lab=BT}
C {lab_pin.sym} 2260 -1150 0 0 {name=l53 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -950 0 0 {name=MBD l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -980 0 0 {name=l54 lab=BT}
C {lab_pin.sym} 1380 -950 0 0 {name=l55 lab=BT}
C {lab_pin.sym} 1420 -920 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 1420 -950 0 0 {name=l57 lab=VSS}
T {diode, one unit of 10 ua at 27 c, wide for a small vdsat in the tails} 1450 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -750 0 0 {name=MBK l=20u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -780 0 0 {name=l58 lab=BT}
C {lab_pin.sym} 1380 -750 0 0 {name=l59 lab=VDDC}
C {lab_pin.sym} 1420 -720 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} 1420 -750 0 0 {name=l61 lab=VSS}
T {about 0.2 ua, so that bt sits at vss at code 0 and does not rest on leakage} 1450 -760 0 0 0.2 0.2 {}
T {delay stage} 2800 -1260 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 2800 -1150 0 0 {name=RDP w=0.5e-6 l=18.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -1180 0 0 {name=l62 lab=VH}
C {lab_pin.sym} 2800 -1120 0 0 {name=l63 lab=D1P}
T {on vh, so that its levels are those of the main gates} 2830 -1160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3200 -1150 0 0 {name=RDN w=0.5e-6 l=18.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 -1180 0 0 {name=l64 lab=VH}
C {lab_pin.sym} 3200 -1120 0 0 {name=l65 lab=D1N}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -950 0 0 {name=MDP l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -980 0 0 {name=l66 lab=D1N}
C {lab_pin.sym} 2780 -950 0 0 {name=l67 lab=DATAP}
C {lab_pin.sym} 2820 -920 0 0 {name=l68 lab=T1}
C {lab_pin.sym} 2820 -950 0 0 {name=l69 lab=VSS}
T {narrow, to load the gate driver's inputs little} 2850 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -950 0 0 {name=MDN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -980 0 0 {name=l70 lab=D1P}
C {lab_pin.sym} 3180 -950 0 0 {name=l71 lab=DATAN}
C {lab_pin.sym} 3220 -920 0 0 {name=l72 lab=T1}
C {lab_pin.sym} 3220 -950 0 0 {name=l73 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -750 0 0 {name=MDT l=0.5u w=4u ng=1 m=7 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -780 0 0 {name=l74 lab=T1}
C {lab_pin.sym} 2980 -750 0 0 {name=l75 lab=BT}
C {lab_pin.sym} 3020 -720 0 0 {name=l76 lab=VSS}
C {lab_pin.sym} 3020 -750 0 0 {name=l77 lab=VSS}
T {7 units of the ptat copy} 3050 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 -750 0 0 {name=MDK l=20u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -780 0 0 {name=l78 lab=T1}
C {lab_pin.sym} 3380 -750 0 0 {name=l79 lab=VDDC}
C {lab_pin.sym} 3420 -720 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} 3420 -750 0 0 {name=l81 lab=VSS}
T {keeps t1 off leakage at code 0, where the input pair's gates still move} 3450 -760 0 0 0.2 0.2 {}
C {capa.sym} 3600 -950 0 0 {name=CWD1P value=5f m=1}
C {lab_pin.sym} 3600 -980 0 0 {name=l82 lab=D1P}
C {lab_pin.sym} 3600 -920 0 0 {name=l83 lab=VSS}
T {wire estimate} 3630 -960 0 0 0.2 0.2 {}
C {capa.sym} 3750 -950 0 0 {name=CWD1N value=5f m=1}
C {lab_pin.sym} 3750 -980 0 0 {name=l84 lab=D1N}
C {lab_pin.sym} 3750 -920 0 0 {name=l85 lab=VSS}
T {wire estimate} 3780 -960 0 0 0.2 0.2 {}
T {last stage, group 0, 2.5 tail units} 4400 -1260 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -1150 0 0 {name=MKP0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 -1180 0 0 {name=l86 lab=VH}
C {lab_pin.sym} 4380 -1150 0 0 {name=l87 lab=PB0}
C {lab_pin.sym} 4420 -1120 0 0 {name=l88 lab=LP0}
C {lab_pin.sym} 4420 -1150 0 0 {name=l89 lab=VH}
T {load cut from vh while the group is off} 4450 -1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -1150 0 0 {name=MKN0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 -1180 0 0 {name=l90 lab=VH}
C {lab_pin.sym} 4780 -1150 0 0 {name=l91 lab=PB0}
C {lab_pin.sym} 4820 -1120 0 0 {name=l92 lab=LN0}
C {lab_pin.sym} 4820 -1150 0 0 {name=l93 lab=VH}
T {one for each load, so that the high side carries nothing through its switch and sits at vh} 4850 -1160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4400 -950 0 0 {name=RLP0 w=0.5e-6 l=5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4400 -980 0 0 {name=l94 lab=LP0}
C {lab_pin.sym} 4400 -920 0 0 {name=l95 lab=TP0}
T {sets a swing near the main gates' 0.52 v} 4430 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4800 -950 0 0 {name=RLN0 w=0.5e-6 l=5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4800 -980 0 0 {name=l96 lab=LN0}
C {lab_pin.sym} 4800 -920 0 0 {name=l97 lab=TN0}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 -750 0 0 {name=MLP0 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 -780 0 0 {name=l98 lab=TP0}
C {lab_pin.sym} 4380 -750 0 0 {name=l99 lab=D1P}
C {lab_pin.sym} 4420 -720 0 0 {name=l100 lab=TL0}
C {lab_pin.sym} 4420 -750 0 0 {name=l101 lab=VSS}
T {inverts: the outp side of the tap is on while the delayed data is low} 4450 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 -750 0 0 {name=MLN0 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 -780 0 0 {name=l102 lab=TN0}
C {lab_pin.sym} 4780 -750 0 0 {name=l103 lab=D1N}
C {lab_pin.sym} 4820 -720 0 0 {name=l104 lab=TL0}
C {lab_pin.sym} 4820 -750 0 0 {name=l105 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 -550 0 0 {name=MLT0 l=0.5u w=4u ng=1 m=13 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 -580 0 0 {name=l106 lab=TL0}
C {lab_pin.sym} 4580 -550 0 0 {name=l107 lab=BT}
C {lab_pin.sym} 4620 -520 0 0 {name=l108 lab=VSS}
C {lab_pin.sym} 4620 -550 0 0 {name=l109 lab=VSS}
T {13 units, over the group's share, so that its gates keep pace with the largest group's} 4650 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 -350 0 0 {name=MZP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 -380 0 0 {name=l110 lab=TP0}
C {lab_pin.sym} 4380 -350 0 0 {name=l111 lab=PB0}
C {lab_pin.sym} 4420 -320 0 0 {name=l112 lab=VSS}
C {lab_pin.sym} 4420 -350 0 0 {name=l113 lab=VSS}
T {tap gate to vss while the group is off} 4450 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 -350 0 0 {name=MZN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 -380 0 0 {name=l114 lab=TN0}
C {lab_pin.sym} 4780 -350 0 0 {name=l115 lab=PB0}
C {lab_pin.sym} 4820 -320 0 0 {name=l116 lab=VSS}
C {lab_pin.sym} 4820 -350 0 0 {name=l117 lab=VSS}
C {capa.sym} 4400 -150 0 0 {name=CWTP0 value=10f m=1}
C {lab_pin.sym} 4400 -180 0 0 {name=l118 lab=TP0}
C {lab_pin.sym} 4400 -120 0 0 {name=l119 lab=VSS}
T {wire estimate} 4430 -160 0 0 0.2 0.2 {}
C {capa.sym} 4800 -150 0 0 {name=CWTN0 value=10f m=1}
C {lab_pin.sym} 4800 -180 0 0 {name=l120 lab=TN0}
C {lab_pin.sym} 4800 -120 0 0 {name=l121 lab=VSS}
T {wire estimate} 4830 -160 0 0 0.2 0.2 {}
T {last stage, group 1, 5 tail units} 5800 -1260 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 -1150 0 0 {name=MKP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5820 -1180 0 0 {name=l122 lab=VH}
C {lab_pin.sym} 5780 -1150 0 0 {name=l123 lab=PB1}
C {lab_pin.sym} 5820 -1120 0 0 {name=l124 lab=LP1}
C {lab_pin.sym} 5820 -1150 0 0 {name=l125 lab=VH}
C {sg13g2_pr/sg13_lv_pmos.sym} 6200 -1150 0 0 {name=MKN1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6220 -1180 0 0 {name=l126 lab=VH}
C {lab_pin.sym} 6180 -1150 0 0 {name=l127 lab=PB1}
C {lab_pin.sym} 6220 -1120 0 0 {name=l128 lab=LN1}
C {lab_pin.sym} 6220 -1150 0 0 {name=l129 lab=VH}
C {sg13g2_pr/rppd.sym} 5800 -950 0 0 {name=RLP1 w=0.5e-6 l=4.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5800 -980 0 0 {name=l130 lab=LP1}
C {lab_pin.sym} 5800 -920 0 0 {name=l131 lab=TP1}
C {sg13g2_pr/rppd.sym} 6200 -950 0 0 {name=RLN1 w=0.5e-6 l=4.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6200 -980 0 0 {name=l132 lab=LN1}
C {lab_pin.sym} 6200 -920 0 0 {name=l133 lab=TN1}
C {sg13g2_pr/sg13_lv_nmos.sym} 5800 -750 0 0 {name=MLP1 l=0.13u w=3.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5820 -780 0 0 {name=l134 lab=TP1}
C {lab_pin.sym} 5780 -750 0 0 {name=l135 lab=D1P}
C {lab_pin.sym} 5820 -720 0 0 {name=l136 lab=TL1}
C {lab_pin.sym} 5820 -750 0 0 {name=l137 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 -750 0 0 {name=MLN1 l=0.13u w=3.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6220 -780 0 0 {name=l138 lab=TN1}
C {lab_pin.sym} 6180 -750 0 0 {name=l139 lab=D1N}
C {lab_pin.sym} 6220 -720 0 0 {name=l140 lab=TL1}
C {lab_pin.sym} 6220 -750 0 0 {name=l141 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 -550 0 0 {name=MLT1 l=0.5u w=4u ng=1 m=19 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 -580 0 0 {name=l142 lab=TL1}
C {lab_pin.sym} 5980 -550 0 0 {name=l143 lab=BT}
C {lab_pin.sym} 6020 -520 0 0 {name=l144 lab=VSS}
C {lab_pin.sym} 6020 -550 0 0 {name=l145 lab=VSS}
T {19 units, over the group's share, so that its gates keep pace with the largest group's} 6050 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5800 -350 0 0 {name=MZP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5820 -380 0 0 {name=l146 lab=TP1}
C {lab_pin.sym} 5780 -350 0 0 {name=l147 lab=PB1}
C {lab_pin.sym} 5820 -320 0 0 {name=l148 lab=VSS}
C {lab_pin.sym} 5820 -350 0 0 {name=l149 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 -350 0 0 {name=MZN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6220 -380 0 0 {name=l150 lab=TN1}
C {lab_pin.sym} 6180 -350 0 0 {name=l151 lab=PB1}
C {lab_pin.sym} 6220 -320 0 0 {name=l152 lab=VSS}
C {lab_pin.sym} 6220 -350 0 0 {name=l153 lab=VSS}
C {capa.sym} 5800 -150 0 0 {name=CWTP1 value=10f m=1}
C {lab_pin.sym} 5800 -180 0 0 {name=l154 lab=TP1}
C {lab_pin.sym} 5800 -120 0 0 {name=l155 lab=VSS}
T {wire estimate} 5830 -160 0 0 0.2 0.2 {}
C {capa.sym} 6200 -150 0 0 {name=CWTN1 value=10f m=1}
C {lab_pin.sym} 6200 -180 0 0 {name=l156 lab=TN1}
C {lab_pin.sym} 6200 -120 0 0 {name=l157 lab=VSS}
T {wire estimate} 6230 -160 0 0 0.2 0.2 {}
T {last stage, group 2, 10 tail units} 7200 -1260 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 -1150 0 0 {name=MKP2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7220 -1180 0 0 {name=l158 lab=VH}
C {lab_pin.sym} 7180 -1150 0 0 {name=l159 lab=PB2}
C {lab_pin.sym} 7220 -1120 0 0 {name=l160 lab=LP2}
C {lab_pin.sym} 7220 -1150 0 0 {name=l161 lab=VH}
C {sg13g2_pr/sg13_lv_pmos.sym} 7600 -1150 0 0 {name=MKN2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7620 -1180 0 0 {name=l162 lab=VH}
C {lab_pin.sym} 7580 -1150 0 0 {name=l163 lab=PB2}
C {lab_pin.sym} 7620 -1120 0 0 {name=l164 lab=LN2}
C {lab_pin.sym} 7620 -1150 0 0 {name=l165 lab=VH}
C {sg13g2_pr/rppd.sym} 7200 -950 0 0 {name=RLP2 w=1e-6 l=6.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7200 -980 0 0 {name=l166 lab=LP2}
C {lab_pin.sym} 7200 -920 0 0 {name=l167 lab=TP2}
C {sg13g2_pr/rppd.sym} 7600 -950 0 0 {name=RLN2 w=1e-6 l=6.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7600 -980 0 0 {name=l168 lab=LN2}
C {lab_pin.sym} 7600 -920 0 0 {name=l169 lab=TN2}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 -750 0 0 {name=MLP2 l=0.13u w=6.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 -780 0 0 {name=l170 lab=TP2}
C {lab_pin.sym} 7180 -750 0 0 {name=l171 lab=D1P}
C {lab_pin.sym} 7220 -720 0 0 {name=l172 lab=TL2}
C {lab_pin.sym} 7220 -750 0 0 {name=l173 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 7600 -750 0 0 {name=MLN2 l=0.13u w=6.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7620 -780 0 0 {name=l174 lab=TN2}
C {lab_pin.sym} 7580 -750 0 0 {name=l175 lab=D1N}
C {lab_pin.sym} 7620 -720 0 0 {name=l176 lab=TL2}
C {lab_pin.sym} 7620 -750 0 0 {name=l177 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 7400 -550 0 0 {name=MLT2 l=0.5u w=4u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7420 -580 0 0 {name=l178 lab=TL2}
C {lab_pin.sym} 7380 -550 0 0 {name=l179 lab=BT}
C {lab_pin.sym} 7420 -520 0 0 {name=l180 lab=VSS}
C {lab_pin.sym} 7420 -550 0 0 {name=l181 lab=VSS}
T {32 units, the main gate driver's current by the group's share} 7450 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 -350 0 0 {name=MZP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 -380 0 0 {name=l182 lab=TP2}
C {lab_pin.sym} 7180 -350 0 0 {name=l183 lab=PB2}
C {lab_pin.sym} 7220 -320 0 0 {name=l184 lab=VSS}
C {lab_pin.sym} 7220 -350 0 0 {name=l185 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 7600 -350 0 0 {name=MZN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7620 -380 0 0 {name=l186 lab=TN2}
C {lab_pin.sym} 7580 -350 0 0 {name=l187 lab=PB2}
C {lab_pin.sym} 7620 -320 0 0 {name=l188 lab=VSS}
C {lab_pin.sym} 7620 -350 0 0 {name=l189 lab=VSS}
C {capa.sym} 7200 -150 0 0 {name=CWTP2 value=10f m=1}
C {lab_pin.sym} 7200 -180 0 0 {name=l190 lab=TP2}
C {lab_pin.sym} 7200 -120 0 0 {name=l191 lab=VSS}
T {wire estimate} 7230 -160 0 0 0.2 0.2 {}
C {capa.sym} 7600 -150 0 0 {name=CWTN2 value=10f m=1}
C {lab_pin.sym} 7600 -180 0 0 {name=l192 lab=TN2}
C {lab_pin.sym} 7600 -120 0 0 {name=l193 lab=VSS}
T {wire estimate} 7630 -160 0 0 0.2 0.2 {}
