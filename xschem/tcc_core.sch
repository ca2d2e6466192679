v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=VDDA}
C {iopin.sym} -400 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p2 lab=TCSTART0}
C {ipin.sym} -400 120 0 0 {name=p3 lab=TCSTART1}
C {ipin.sym} -400 160 0 0 {name=p4 lab=TCSTART2}
C {ipin.sym} -400 200 0 0 {name=p5 lab=TCSTART3}
C {ipin.sym} -400 240 0 0 {name=p6 lab=IP_START}
C {ipin.sym} -400 280 0 0 {name=p7 lab=IP_REF}
C {ipin.sym} -400 320 0 0 {name=p8 lab=IP_AMP1}
C {ipin.sym} -400 360 0 0 {name=p9 lab=IP_AMP2}
C {opin.sym} -400 400 0 0 {name=p10 lab=ICOMP}
C {opin.sym} -400 440 0 0 {name=p11 lab=AMP_OUT}
C {ipin.sym} -400 480 0 0 {name=p12 lab=MN_GATE}
C {ipin.sym} -400 520 0 0 {name=p13 lab=TAPA}
C {ipin.sym} -400 560 0 0 {name=p14 lab=TAPB}
T {amplifier and mn1 are joined at the level above, so that a testbench can break the loop there} -380 600 0 0 0.2 0.2 {}
T {start diode and r_start} -40 -75 0 0 0.35 0.35 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QD0 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
T {self-heating off in every npn13g2, since microamp currents heat them by far under 0.1 k and the thermal node stalls the operating point when hot} -200 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l11 lab=VND}
C {lab_pin.sym} -20 0 0 0 {name=l12 lab=VND}
C {lab_pin.sym} 20 30 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l14 lab=VSS}
T {tcc diode, 8 unit instances} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 160 0 0 {name=QD1 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 20 130 0 0 {name=l15 lab=VND}
C {lab_pin.sym} -20 160 0 0 {name=l16 lab=VND}
C {lab_pin.sym} 20 190 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 20 160 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 320 0 0 {name=QD2 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 20 290 0 0 {name=l19 lab=VND}
C {lab_pin.sym} -20 320 0 0 {name=l20 lab=VND}
C {lab_pin.sym} 20 350 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 20 320 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 480 0 0 {name=QD3 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 20 450 0 0 {name=l23 lab=VND}
C {lab_pin.sym} -20 480 0 0 {name=l24 lab=VND}
C {lab_pin.sym} 20 510 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 20 480 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 640 0 0 {name=QD4 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 20 610 0 0 {name=l27 lab=VND}
C {lab_pin.sym} -20 640 0 0 {name=l28 lab=VND}
C {lab_pin.sym} 20 670 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 20 640 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 800 0 0 {name=QD5 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 20 770 0 0 {name=l31 lab=VND}
C {lab_pin.sym} -20 800 0 0 {name=l32 lab=VND}
C {lab_pin.sym} 20 830 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 960 0 0 {name=QD6 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 20 930 0 0 {name=l35 lab=VND}
C {lab_pin.sym} -20 960 0 0 {name=l36 lab=VND}
C {lab_pin.sym} 20 990 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 20 960 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 1120 0 0 {name=QD7 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 20 1090 0 0 {name=l39 lab=VND}
C {lab_pin.sym} -20 1120 0 0 {name=l40 lab=VND}
C {lab_pin.sym} 20 1150 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 20 1120 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 1280 0 0 {name=RS0 w=1e-6 l=10.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1250 0 0 {name=l43 lab=IP_START}
C {lab_pin.sym} 0 1310 0 0 {name=l44 lab=VS1}
T {r_start, fixed for every code, ptat unit} 60 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1440 0 0 {name=RS1 w=1e-6 l=10.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1410 0 0 {name=l45 lab=VS1}
C {lab_pin.sym} 0 1470 0 0 {name=l46 lab=VS2}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=RS2 w=1e-6 l=10.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1570 0 0 {name=l47 lab=VS2}
C {lab_pin.sym} 0 1630 0 0 {name=l48 lab=VS3}
C {sg13g2_pr/rppd.sym} 0 1760 0 0 {name=RS3 w=1e-6 l=10.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1730 0 0 {name=l49 lab=VS3}
C {lab_pin.sym} 0 1790 0 0 {name=l50 lab=VND}
T {r_ref ladder, tap k sets t_start = 20 + k*55/15 c, code 0 at tap0} 560 85 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 600 160 0 0 {name=RL0_0 w=1e-6 l=10.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 130 0 0 {name=l53 lab=RB1}
C {lab_pin.sym} 600 190 0 0 {name=l54 lab=VSS}
T {r_ref base, unit pieces} 660 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 320 0 0 {name=RL0_1 w=1e-6 l=10.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 290 0 0 {name=l55 lab=RB2}
C {lab_pin.sym} 600 350 0 0 {name=l56 lab=RB1}
C {sg13g2_pr/rppd.sym} 600 480 0 0 {name=RL0_2 w=1e-6 l=10.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 450 0 0 {name=l57 lab=RB3}
C {lab_pin.sym} 600 510 0 0 {name=l58 lab=RB2}
C {sg13g2_pr/rppd.sym} 600 640 0 0 {name=RL0_3 w=1e-6 l=10.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 610 0 0 {name=l59 lab=RB4}
C {lab_pin.sym} 600 670 0 0 {name=l60 lab=RB3}
C {sg13g2_pr/rppd.sym} 600 800 0 0 {name=RL0_4 w=1e-6 l=10.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 770 0 0 {name=l61 lab=RB5}
C {lab_pin.sym} 600 830 0 0 {name=l62 lab=RB4}
C {sg13g2_pr/rppd.sym} 600 960 0 0 {name=RL0_5 w=1e-6 l=10.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 930 0 0 {name=l63 lab=RB6}
C {lab_pin.sym} 600 990 0 0 {name=l64 lab=RB5}
C {sg13g2_pr/rppd.sym} 600 1120 0 0 {name=RL0_6 w=1e-6 l=10.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1090 0 0 {name=l65 lab=RB7}
C {lab_pin.sym} 600 1150 0 0 {name=l66 lab=RB6}
C {sg13g2_pr/rppd.sym} 600 1280 0 0 {name=RL0_7 w=1e-6 l=10.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1250 0 0 {name=l67 lab=RB8}
C {lab_pin.sym} 600 1310 0 0 {name=l68 lab=RB7}
C {sg13g2_pr/rppd.sym} 600 1440 0 0 {name=RL0_8 w=1e-6 l=10.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1410 0 0 {name=l69 lab=RB9}
C {lab_pin.sym} 600 1470 0 0 {name=l70 lab=RB8}
C {sg13g2_pr/rppd.sym} 600 1600 0 0 {name=RL0_9 w=1e-6 l=10.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1570 0 0 {name=l71 lab=RB10}
C {lab_pin.sym} 600 1630 0 0 {name=l72 lab=RB9}
C {sg13g2_pr/rppd.sym} 600 1760 0 0 {name=RL0_10 w=1e-6 l=10.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1730 0 0 {name=l73 lab=RB11}
C {lab_pin.sym} 600 1790 0 0 {name=l74 lab=RB10}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RL0_11 w=1e-6 l=10.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l75 lab=RB12}
C {lab_pin.sym} 1200 30 0 0 {name=l76 lab=RB11}
C {sg13g2_pr/rppd.sym} 1200 160 0 0 {name=RL0_12 w=1e-6 l=10.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 130 0 0 {name=l77 lab=RB13}
C {lab_pin.sym} 1200 190 0 0 {name=l78 lab=RB12}
C {sg13g2_pr/rppd.sym} 1200 320 0 0 {name=RL0_13 w=1e-6 l=10.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 290 0 0 {name=l79 lab=RB14}
C {lab_pin.sym} 1200 350 0 0 {name=l80 lab=RB13}
C {sg13g2_pr/rppd.sym} 1200 480 0 0 {name=RL0_14 w=1e-6 l=10.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 450 0 0 {name=l81 lab=RB15}
C {lab_pin.sym} 1200 510 0 0 {name=l82 lab=RB14}
C {sg13g2_pr/rppd.sym} 1200 640 0 0 {name=RL0_15 w=1e-6 l=10.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 610 0 0 {name=l83 lab=RB16}
C {lab_pin.sym} 1200 670 0 0 {name=l84 lab=RB15}
C {sg13g2_pr/rppd.sym} 1200 800 0 0 {name=RL0_16 w=1e-6 l=10.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 770 0 0 {name=l85 lab=RB17}
C {lab_pin.sym} 1200 830 0 0 {name=l86 lab=RB16}
C {sg13g2_pr/rppd.sym} 1200 960 0 0 {name=RL0_17 w=1e-6 l=10.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 930 0 0 {name=l87 lab=RB18}
C {lab_pin.sym} 1200 990 0 0 {name=l88 lab=RB17}
C {sg13g2_pr/rppd.sym} 1200 1120 0 0 {name=RL0_18 w=1e-6 l=10.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1090 0 0 {name=l89 lab=RB19}
C {lab_pin.sym} 1200 1150 0 0 {name=l90 lab=RB18}
C {sg13g2_pr/rppd.sym} 1200 1280 0 0 {name=RL0_19 w=1e-6 l=10.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1250 0 0 {name=l91 lab=RB20}
C {lab_pin.sym} 1200 1310 0 0 {name=l92 lab=RB19}
C {sg13g2_pr/rppd.sym} 1200 1440 0 0 {name=RL0_20 w=1e-6 l=10.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1410 0 0 {name=l93 lab=RB21}
C {lab_pin.sym} 1200 1470 0 0 {name=l94 lab=RB20}
C {sg13g2_pr/rppd.sym} 1200 1600 0 0 {name=RL0_21 w=1e-6 l=10.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1570 0 0 {name=l95 lab=RB22}
C {lab_pin.sym} 1200 1630 0 0 {name=l96 lab=RB21}
C {sg13g2_pr/rppd.sym} 1200 1760 0 0 {name=RL0 w=1e-6 l=10.61e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1730 0 0 {name=l97 lab=TAP15}
C {lab_pin.sym} 1200 1790 0 0 {name=l98 lab=RB22}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=RL1 w=1e-6 l=3.64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l99 lab=TAP14}
C {lab_pin.sym} 1800 30 0 0 {name=l100 lab=TAP15}
C {sg13g2_pr/rppd.sym} 1800 160 0 0 {name=RL2 w=1e-6 l=3.73e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 130 0 0 {name=l101 lab=TAP13}
C {lab_pin.sym} 1800 190 0 0 {name=l102 lab=TAP14}
T {tap step for 55/15 c, lengths rounded to the 5 nm drawing grid} 1860 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 320 0 0 {name=RL3 w=1e-6 l=3.81e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 290 0 0 {name=l103 lab=TAP12}
C {lab_pin.sym} 1800 350 0 0 {name=l104 lab=TAP13}
C {sg13g2_pr/rppd.sym} 1800 480 0 0 {name=RL4 w=1e-6 l=3.905e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 450 0 0 {name=l105 lab=TAP11}
C {lab_pin.sym} 1800 510 0 0 {name=l106 lab=TAP12}
C {sg13g2_pr/rppd.sym} 1800 640 0 0 {name=RL5 w=1e-6 l=3.995e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 610 0 0 {name=l107 lab=TAP10}
C {lab_pin.sym} 1800 670 0 0 {name=l108 lab=TAP11}
C {sg13g2_pr/rppd.sym} 1800 800 0 0 {name=RL6 w=1e-6 l=4.095e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 770 0 0 {name=l109 lab=TAP9}
C {lab_pin.sym} 1800 830 0 0 {name=l110 lab=TAP10}
C {sg13g2_pr/rppd.sym} 1800 960 0 0 {name=RL7 w=1e-6 l=4.195e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 930 0 0 {name=l111 lab=TAP8}
C {lab_pin.sym} 1800 990 0 0 {name=l112 lab=TAP9}
C {sg13g2_pr/rppd.sym} 1800 1120 0 0 {name=RL8 w=1e-6 l=4.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1090 0 0 {name=l113 lab=TAP7}
C {lab_pin.sym} 1800 1150 0 0 {name=l114 lab=TAP8}
C {sg13g2_pr/rppd.sym} 1800 1280 0 0 {name=RL9 w=1e-6 l=4.405e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1250 0 0 {name=l115 lab=TAP6}
C {lab_pin.sym} 1800 1310 0 0 {name=l116 lab=TAP7}
C {sg13g2_pr/rppd.sym} 1800 1440 0 0 {name=RL10 w=1e-6 l=4.52e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1410 0 0 {name=l117 lab=TAP5}
C {lab_pin.sym} 1800 1470 0 0 {name=l118 lab=TAP6}
C {sg13g2_pr/rppd.sym} 1800 1600 0 0 {name=RL11 w=1e-6 l=4.64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1570 0 0 {name=l119 lab=TAP4}
C {lab_pin.sym} 1800 1630 0 0 {name=l120 lab=TAP5}
C {sg13g2_pr/rppd.sym} 1800 1760 0 0 {name=RL12 w=1e-6 l=4.76e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1730 0 0 {name=l121 lab=TAP3}
C {lab_pin.sym} 1800 1790 0 0 {name=l122 lab=TAP4}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=RL13 w=1e-6 l=4.89e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l123 lab=TAP2}
C {lab_pin.sym} 2400 30 0 0 {name=l124 lab=TAP3}
C {sg13g2_pr/rppd.sym} 2400 160 0 0 {name=RL14 w=1e-6 l=5.02e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 130 0 0 {name=l125 lab=TAP1}
C {lab_pin.sym} 2400 190 0 0 {name=l126 lab=TAP2}
C {sg13g2_pr/rppd.sym} 2400 320 0 0 {name=RL15 w=1e-6 l=5.16e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 290 0 0 {name=l127 lab=TAP0}
C {lab_pin.sym} 2400 350 0 0 {name=l128 lab=TAP1}
T {code complements} 2360 405 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 480 0 0 {name=MIP0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 450 0 0 {name=l129 lab=VDDA}
C {lab_pin.sym} 2380 480 0 0 {name=l130 lab=TCSTART0}
C {lab_pin.sym} 2420 510 0 0 {name=l131 lab=TB0}
C {lab_pin.sym} 2420 480 0 0 {name=l132 lab=VDDA}
T {code inverter} 2460 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 640 0 0 {name=MIN0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 610 0 0 {name=l133 lab=TB0}
C {lab_pin.sym} 2380 640 0 0 {name=l134 lab=TCSTART0}
C {lab_pin.sym} 2420 670 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 2420 640 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 800 0 0 {name=MIP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 770 0 0 {name=l137 lab=VDDA}
C {lab_pin.sym} 2380 800 0 0 {name=l138 lab=TCSTART1}
C {lab_pin.sym} 2420 830 0 0 {name=l139 lab=TB1}
C {lab_pin.sym} 2420 800 0 0 {name=l140 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 960 0 0 {name=MIN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 930 0 0 {name=l141 lab=TB1}
C {lab_pin.sym} 2380 960 0 0 {name=l142 lab=TCSTART1}
C {lab_pin.sym} 2420 990 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 2420 960 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1120 0 0 {name=MIP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1090 0 0 {name=l145 lab=VDDA}
C {lab_pin.sym} 2380 1120 0 0 {name=l146 lab=TCSTART2}
C {lab_pin.sym} 2420 1150 0 0 {name=l147 lab=TB2}
C {lab_pin.sym} 2420 1120 0 0 {name=l148 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1280 0 0 {name=MIN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1250 0 0 {name=l149 lab=TB2}
C {lab_pin.sym} 2380 1280 0 0 {name=l150 lab=TCSTART2}
C {lab_pin.sym} 2420 1310 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 2420 1280 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1440 0 0 {name=MIP3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1410 0 0 {name=l153 lab=VDDA}
C {lab_pin.sym} 2380 1440 0 0 {name=l154 lab=TCSTART3}
C {lab_pin.sym} 2420 1470 0 0 {name=l155 lab=TB3}
C {lab_pin.sym} 2420 1440 0 0 {name=l156 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1600 0 0 {name=MIN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1570 0 0 {name=l157 lab=TB3}
C {lab_pin.sym} 2380 1600 0 0 {name=l158 lab=TCSTART3}
C {lab_pin.sym} 2420 1630 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 2420 1600 0 0 {name=l160 lab=VSS}
T {tap selector, binary tree of hv nmos, no dc current in any switch} 2360 1685 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1760 0 0 {name=MX0_0a l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1730 0 0 {name=l161 lab=TAP0}
C {lab_pin.sym} 2380 1760 0 0 {name=l162 lab=TB0}
C {lab_pin.sym} 2420 1790 0 0 {name=l163 lab=S0_0}
C {lab_pin.sym} 2420 1760 0 0 {name=l164 lab=VSS}
T {tap switch, gate only load} 2460 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 0 0 0 {name=MX0_0b l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l165 lab=TAP1}
C {lab_pin.sym} 2980 0 0 0 {name=l166 lab=TCSTART0}
C {lab_pin.sym} 3020 30 0 0 {name=l167 lab=S0_0}
C {lab_pin.sym} 3020 0 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 160 0 0 {name=MX0_1a l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 130 0 0 {name=l169 lab=TAP2}
C {lab_pin.sym} 2980 160 0 0 {name=l170 lab=TB0}
C {lab_pin.sym} 3020 190 0 0 {name=l171 lab=S0_1}
C {lab_pin.sym} 3020 160 0 0 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 320 0 0 {name=MX0_1b l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 290 0 0 {name=l173 lab=TAP3}
C {lab_pin.sym} 2980 320 0 0 {name=l174 lab=TCSTART0}
C {lab_pin.sym} 3020 350 0 0 {name=l175 lab=S0_1}
C {lab_pin.sym} 3020 320 0 0 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 480 0 0 {name=MX0_2a l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 450 0 0 {name=l177 lab=TAP4}
C {lab_pin.sym} 2980 480 0 0 {name=l178 lab=TB0}
C {lab_pin.sym} 3020 510 0 0 {name=l179 lab=S0_2}
C {lab_pin.sym} 3020 480 0 0 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 640 0 0 {name=MX0_2b l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 610 0 0 {name=l181 lab=TAP5}
C {lab_pin.sym} 2980 640 0 0 {name=l182 lab=TCSTART0}
C {lab_pin.sym} 3020 670 0 0 {name=l183 lab=S0_2}
C {lab_pin.sym} 3020 640 0 0 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 800 0 0 {name=MX0_3a l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 770 0 0 {name=l185 lab=TAP6}
C {lab_pin.sym} 2980 800 0 0 {name=l186 lab=TB0}
C {lab_pin.sym} 3020 830 0 0 {name=l187 lab=S0_3}
C {lab_pin.sym} 3020 800 0 0 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 960 0 0 {name=MX0_3b l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 930 0 0 {name=l189 lab=TAP7}
C {lab_pin.sym} 2980 960 0 0 {name=l190 lab=TCSTART0}
C {lab_pin.sym} 3020 990 0 0 {name=l191 lab=S0_3}
C {lab_pin.sym} 3020 960 0 0 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 1120 0 0 {name=MX0_4a l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1090 0 0 {name=l193 lab=TAP8}
C {lab_pin.sym} 2980 1120 0 0 {name=l194 lab=TB0}
C {lab_pin.sym} 3020 1150 0 0 {name=l195 lab=S0_4}
C {lab_pin.sym} 3020 1120 0 0 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 1280 0 0 {name=MX0_4b l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1250 0 0 {name=l197 lab=TAP9}
C {lab_pin.sym} 2980 1280 0 0 {name=l198 lab=TCSTART0}
C {lab_pin.sym} 3020 1310 0 0 {name=l199 lab=S0_4}
C {lab_pin.sym} 3020 1280 0 0 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 1440 0 0 {name=MX0_5a l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1410 0 0 {name=l201 lab=TAP10}
C {lab_pin.sym} 2980 1440 0 0 {name=l202 lab=TB0}
C {lab_pin.sym} 3020 1470 0 0 {name=l203 lab=S0_5}
C {lab_pin.sym} 3020 1440 0 0 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 1600 0 0 {name=MX0_5b l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1570 0 0 {name=l205 lab=TAP11}
C {lab_pin.sym} 2980 1600 0 0 {name=l206 lab=TCSTART0}
C {lab_pin.sym} 3020 1630 0 0 {name=l207 lab=S0_5}
C {lab_pin.sym} 3020 1600 0 0 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 1760 0 0 {name=MX0_6a l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1730 0 0 {name=l209 lab=TAP12}
C {lab_pin.sym} 2980 1760 0 0 {name=l210 lab=TB0}
C {lab_pin.sym} 3020 1790 0 0 {name=l211 lab=S0_6}
C {lab_pin.sym} 3020 1760 0 0 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 0 0 0 {name=MX0_6b l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 0 {name=l213 lab=TAP13}
C {lab_pin.sym} 3580 0 0 0 {name=l214 lab=TCSTART0}
C {lab_pin.sym} 3620 30 0 0 {name=l215 lab=S0_6}
C {lab_pin.sym} 3620 0 0 0 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 160 0 0 {name=MX0_7a l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 130 0 0 {name=l217 lab=TAP14}
C {lab_pin.sym} 3580 160 0 0 {name=l218 lab=TB0}
C {lab_pin.sym} 3620 190 0 0 {name=l219 lab=S0_7}
C {lab_pin.sym} 3620 160 0 0 {name=l220 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 320 0 0 {name=MX0_7b l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 290 0 0 {name=l221 lab=TAP15}
C {lab_pin.sym} 3580 320 0 0 {name=l222 lab=TCSTART0}
C {lab_pin.sym} 3620 350 0 0 {name=l223 lab=S0_7}
C {lab_pin.sym} 3620 320 0 0 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 480 0 0 {name=MX1_0a l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 450 0 0 {name=l225 lab=S0_0}
C {lab_pin.sym} 3580 480 0 0 {name=l226 lab=TB1}
C {lab_pin.sym} 3620 510 0 0 {name=l227 lab=S1_0}
C {lab_pin.sym} 3620 480 0 0 {name=l228 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 640 0 0 {name=MX1_0b l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 610 0 0 {name=l229 lab=S0_1}
C {lab_pin.sym} 3580 640 0 0 {name=l230 lab=TCSTART1}
C {lab_pin.sym} 3620 670 0 0 {name=l231 lab=S1_0}
C {lab_pin.sym} 3620 640 0 0 {name=l232 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 800 0 0 {name=MX1_1a l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 770 0 0 {name=l233 lab=S0_2}
C {lab_pin.sym} 3580 800 0 0 {name=l234 lab=TB1}
C {lab_pin.sym} 3620 830 0 0 {name=l235 lab=S1_1}
C {lab_pin.sym} 3620 800 0 0 {name=l236 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 960 0 0 {name=MX1_1b l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 930 0 0 {name=l237 lab=S0_3}
C {lab_pin.sym} 3580 960 0 0 {name=l238 lab=TCSTART1}
C {lab_pin.sym} 3620 990 0 0 {name=l239 lab=S1_1}
C {lab_pin.sym} 3620 960 0 0 {name=l240 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 1120 0 0 {name=MX1_2a l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1090 0 0 {name=l241 lab=S0_4}
C {lab_pin.sym} 3580 1120 0 0 {name=l242 lab=TB1}
C {lab_pin.sym} 3620 1150 0 0 {name=l243 lab=S1_2}
C {lab_pin.sym} 3620 1120 0 0 {name=l244 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 1280 0 0 {name=MX1_2b l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1250 0 0 {name=l245 lab=S0_5}
C {lab_pin.sym} 3580 1280 0 0 {name=l246 lab=TCSTART1}
C {lab_pin.sym} 3620 1310 0 0 {name=l247 lab=S1_2}
C {lab_pin.sym} 3620 1280 0 0 {name=l248 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 1440 0 0 {name=MX1_3a l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1410 0 0 {name=l249 lab=S0_6}
C {lab_pin.sym} 3580 1440 0 0 {name=l250 lab=TB1}
C {lab_pin.sym} 3620 1470 0 0 {name=l251 lab=S1_3}
C {lab_pin.sym} 3620 1440 0 0 {name=l252 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 1600 0 0 {name=MX1_3b l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1570 0 0 {name=l253 lab=S0_7}
C {lab_pin.sym} 3580 1600 0 0 {name=l254 lab=TCSTART1}
C {lab_pin.sym} 3620 1630 0 0 {name=l255 lab=S1_3}
C {lab_pin.sym} 3620 1600 0 0 {name=l256 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 1760 0 0 {name=MX2_0a l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1730 0 0 {name=l257 lab=S1_0}
C {lab_pin.sym} 3580 1760 0 0 {name=l258 lab=TB2}
C {lab_pin.sym} 3620 1790 0 0 {name=l259 lab=S2_0}
C {lab_pin.sym} 3620 1760 0 0 {name=l260 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 0 0 0 {name=MX2_0b l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 0 {name=l261 lab=S1_1}
C {lab_pin.sym} 4180 0 0 0 {name=l262 lab=TCSTART2}
C {lab_pin.sym} 4220 30 0 0 {name=l263 lab=S2_0}
C {lab_pin.sym} 4220 0 0 0 {name=l264 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 160 0 0 {name=MX2_1a l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 130 0 0 {name=l265 lab=S1_2}
C {lab_pin.sym} 4180 160 0 0 {name=l266 lab=TB2}
C {lab_pin.sym} 4220 190 0 0 {name=l267 lab=S2_1}
C {lab_pin.sym} 4220 160 0 0 {name=l268 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 320 0 0 {name=MX2_1b l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 290 0 0 {name=l269 lab=S1_3}
C {lab_pin.sym} 4180 320 0 0 {name=l270 lab=TCSTART2}
C {lab_pin.sym} 4220 350 0 0 {name=l271 lab=S2_1}
C {lab_pin.sym} 4220 320 0 0 {name=l272 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 480 0 0 {name=MX3_0a l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 450 0 0 {name=l273 lab=S2_0}
C {lab_pin.sym} 4180 480 0 0 {name=l274 lab=TB3}
C {lab_pin.sym} 4220 510 0 0 {name=l275 lab=VCODE}
C {lab_pin.sym} 4220 480 0 0 {name=l276 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 640 0 0 {name=MX3_0b l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 610 0 0 {name=l277 lab=S2_1}
C {lab_pin.sym} 4180 640 0 0 {name=l278 lab=TCSTART3}
C {lab_pin.sym} 4220 670 0 0 {name=l279 lab=VCODE}
C {lab_pin.sym} 4220 640 0 0 {name=l280 lab=VSS}
T {amplifier bias} 4160 885 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 960 0 0 {name=MB1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 930 0 0 {name=l283 lab=IP_AMP1}
C {lab_pin.sym} 4180 960 0 0 {name=l284 lab=IP_AMP1}
C {lab_pin.sym} 4220 990 0 0 {name=l285 lab=VSS}
C {lab_pin.sym} 4220 960 0 0 {name=l286 lab=VSS}
T {receive ip_amp1} 4260 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 1120 0 0 {name=MB2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1090 0 0 {name=l287 lab=VBP1}
C {lab_pin.sym} 4180 1120 0 0 {name=l288 lab=IP_AMP1}
C {lab_pin.sym} 4220 1150 0 0 {name=l289 lab=VSS}
C {lab_pin.sym} 4220 1120 0 0 {name=l290 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 1280 0 0 {name=MB3 l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 1250 0 0 {name=l291 lab=VDDA}
C {lab_pin.sym} 4180 1280 0 0 {name=l292 lab=VBP1}
C {lab_pin.sym} 4220 1310 0 0 {name=l293 lab=VBP1}
C {lab_pin.sym} 4220 1280 0 0 {name=l294 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 1440 0 0 {name=MB4 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1410 0 0 {name=l295 lab=IP_AMP2}
C {lab_pin.sym} 4180 1440 0 0 {name=l296 lab=IP_AMP2}
C {lab_pin.sym} 4220 1470 0 0 {name=l297 lab=VSS}
C {lab_pin.sym} 4220 1440 0 0 {name=l298 lab=VSS}
T {receive ip_amp2} 4260 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 1600 0 0 {name=MB5 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1570 0 0 {name=l299 lab=VBP2}
C {lab_pin.sym} 4180 1600 0 0 {name=l300 lab=IP_AMP2}
C {lab_pin.sym} 4220 1630 0 0 {name=l301 lab=VSS}
C {lab_pin.sym} 4220 1600 0 0 {name=l302 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 1760 0 0 {name=MB6 l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 1730 0 0 {name=l303 lab=VDDA}
C {lab_pin.sym} 4180 1760 0 0 {name=l304 lab=VBP2}
C {lab_pin.sym} 4220 1790 0 0 {name=l305 lab=VBP2}
C {lab_pin.sym} 4220 1760 0 0 {name=l306 lab=VDDA}
T {first stage, pmos pair for the 0.6 to 1 v inputs} 4760 -75 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 0 0 0 {name=MAT l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 -30 0 0 {name=l307 lab=VDDA}
C {lab_pin.sym} 4780 0 0 0 {name=l308 lab=VBP1}
C {lab_pin.sym} 4820 30 0 0 {name=l309 lab=VTL}
C {lab_pin.sym} 4820 0 0 0 {name=l310 lab=VDDA}
T {tail 10 ua} 4860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 160 0 0 {name=MA1 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 130 0 0 {name=l311 lab=VTL}
C {lab_pin.sym} 4780 160 0 0 {name=l312 lab=IP_START}
C {lab_pin.sym} 4820 190 0 0 {name=l313 lab=NLD}
C {lab_pin.sym} 4820 160 0 0 {name=l314 lab=VTL}
T {pair 8/4 in own well, low gm for the loop} 4860 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 320 0 0 {name=MA2 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 290 0 0 {name=l315 lab=VTL}
C {lab_pin.sym} 4780 320 0 0 {name=l316 lab=VPTAT}
C {lab_pin.sym} 4820 350 0 0 {name=l317 lab=O1}
C {lab_pin.sym} 4820 320 0 0 {name=l318 lab=VTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 480 0 0 {name=ML1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 450 0 0 {name=l319 lab=NLD}
C {lab_pin.sym} 4780 480 0 0 {name=l320 lab=NLD}
C {lab_pin.sym} 4820 510 0 0 {name=l321 lab=VSS}
C {lab_pin.sym} 4820 480 0 0 {name=l322 lab=VSS}
T {load 4/4 at 5 ua} 4860 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 640 0 0 {name=ML2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 610 0 0 {name=l323 lab=O1}
C {lab_pin.sym} 4780 640 0 0 {name=l324 lab=NLD}
C {lab_pin.sym} 4820 670 0 0 {name=l325 lab=VSS}
C {lab_pin.sym} 4820 640 0 0 {name=l326 lab=VSS}
T {second stage} 4760 725 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 800 0 0 {name=MN2 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 770 0 0 {name=l327 lab=AMP_OUT}
C {lab_pin.sym} 4780 800 0 0 {name=l328 lab=O1}
C {lab_pin.sym} 4820 830 0 0 {name=l329 lab=VSS}
C {lab_pin.sym} 4820 800 0 0 {name=l330 lab=VSS}
T {twice the load at twice the current, low offset} 4860 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 960 0 0 {name=MAP2 l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 930 0 0 {name=l331 lab=VDDA}
C {lab_pin.sym} 4780 960 0 0 {name=l332 lab=VBP2}
C {lab_pin.sym} 4820 990 0 0 {name=l333 lab=AMP_OUT}
C {lab_pin.sym} 4820 960 0 0 {name=l334 lab=VDDA}
T {load 10 ua} 4860 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4800 1120 0 0 {name=RZ w=1e-6 l=96e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4800 1090 0 0 {name=l335 lab=AMP_OUT}
C {lab_pin.sym} 4800 1150 0 0 {name=l336 lab=NCZ}
T {nulling resistor above 1/gm of mn2} 4860 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4800 1280 0 0 {name=CM model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4800 1250 0 0 {name=l337 lab=NCZ}
C {lab_pin.sym} 4800 1310 0 0 {name=l338 lab=O1}
T {miller cap 3 pf} 4860 1260 0 0 0.2 0.2 {}
T {compensation current} 4760 1365 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 1440 0 0 {name=MN1 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 1410 0 0 {name=l339 lab=NM3}
C {lab_pin.sym} 4780 1440 0 0 {name=l340 lab=MN_GATE}
C {lab_pin.sym} 4820 1470 0 0 {name=l341 lab=VSS}
C {lab_pin.sym} 4820 1440 0 0 {name=l342 lab=VSS}
T {mn1, off below t_start} 4860 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 1600 0 0 {name=MP3A l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 1570 0 0 {name=l343 lab=VDDA}
C {lab_pin.sym} 4780 1600 0 0 {name=l344 lab=NM3}
C {lab_pin.sym} 4820 1630 0 0 {name=l345 lab=NM3}
C {lab_pin.sym} 4820 1600 0 0 {name=l346 lab=VDDA}
T {mp3 mirror} 4860 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 1760 0 0 {name=MP3B l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 1730 0 0 {name=l347 lab=VDDA}
C {lab_pin.sym} 4780 1760 0 0 {name=l348 lab=NM3}
C {lab_pin.sym} 4820 1790 0 0 {name=l349 lab=IP_START}
C {lab_pin.sym} 4820 1760 0 0 {name=l350 lab=VDDA}
T {feeds i_c into vn} 4860 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 0 0 0 {name=MP3C l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 -30 0 0 {name=l351 lab=VDDA}
C {lab_pin.sym} 5380 0 0 0 {name=l352 lab=NM3}
C {lab_pin.sym} 5420 30 0 0 {name=l353 lab=ICOMP}
C {lab_pin.sym} 5420 0 0 0 {name=l354 lab=VDDA}
T {icomp copy} 5460 -20 0 0 0.2 0.2 {}
T {test taps above code 0} 5960 -75 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 6000 0 0 0 {name=RLB_0 w=1e-6 l=10.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6000 -30 0 0 {name=l355 lab=LB1}
C {lab_pin.sym} 6000 30 0 0 {name=l356 lab=TAP0}
T {tap b step, unit pieces} 6060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6000 160 0 0 {name=RLB_1 w=1e-6 l=10.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6000 130 0 0 {name=l357 lab=LB2}
C {lab_pin.sym} 6000 190 0 0 {name=l358 lab=LB1}
C {sg13g2_pr/rppd.sym} 6000 320 0 0 {name=RLB_2 w=1e-6 l=10.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6000 290 0 0 {name=l359 lab=LB3}
C {lab_pin.sym} 6000 350 0 0 {name=l360 lab=LB2}
C {sg13g2_pr/rppd.sym} 6000 480 0 0 {name=RLB_3 w=1e-6 l=10.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6000 450 0 0 {name=l361 lab=LB4}
C {lab_pin.sym} 6000 510 0 0 {name=l362 lab=LB3}
C {sg13g2_pr/rppd.sym} 6000 640 0 0 {name=RLB w=1e-6 l=6.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6000 610 0 0 {name=l363 lab=VTAPB}
C {lab_pin.sym} 6000 670 0 0 {name=l364 lab=LB4}
T {tap b, start near -10 c} 6060 620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6000 800 0 0 {name=RLA_0 w=1e-6 l=10.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6000 770 0 0 {name=l365 lab=LA1}
C {lab_pin.sym} 6000 830 0 0 {name=l366 lab=VTAPB}
C {sg13g2_pr/rppd.sym} 6000 960 0 0 {name=RLA_1 w=1e-6 l=10.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6000 930 0 0 {name=l367 lab=LA2}
C {lab_pin.sym} 6000 990 0 0 {name=l368 lab=LA1}
C {sg13g2_pr/rppd.sym} 6000 1120 0 0 {name=RLA_2 w=1e-6 l=10.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6000 1090 0 0 {name=l369 lab=LA3}
C {lab_pin.sym} 6000 1150 0 0 {name=l370 lab=LA2}
C {sg13g2_pr/rppd.sym} 6000 1280 0 0 {name=RLA_3 w=1e-6 l=10.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6000 1250 0 0 {name=l371 lab=LA4}
C {lab_pin.sym} 6000 1310 0 0 {name=l372 lab=LA3}
C {sg13g2_pr/rppd.sym} 6000 1440 0 0 {name=RLA_4 w=1e-6 l=10.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6000 1410 0 0 {name=l373 lab=LA5}
C {lab_pin.sym} 6000 1470 0 0 {name=l374 lab=LA4}
C {sg13g2_pr/rppd.sym} 6000 1600 0 0 {name=RLA_5 w=1e-6 l=10.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6000 1570 0 0 {name=l375 lab=LA6}
C {lab_pin.sym} 6000 1630 0 0 {name=l376 lab=LA5}
C {sg13g2_pr/rppd.sym} 6000 1760 0 0 {name=RLA_6 w=1e-6 l=10.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6000 1730 0 0 {name=l377 lab=LA7}
C {lab_pin.sym} 6000 1790 0 0 {name=l378 lab=LA6}
C {sg13g2_pr/rppd.sym} 6600 0 0 0 {name=RLA_7 w=1e-6 l=10.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6600 -30 0 0 {name=l379 lab=LA8}
C {lab_pin.sym} 6600 30 0 0 {name=l380 lab=LA7}
C {sg13g2_pr/rppd.sym} 6600 160 0 0 {name=RLA_8 w=1e-6 l=10.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6600 130 0 0 {name=l381 lab=LA9}
C {lab_pin.sym} 6600 190 0 0 {name=l382 lab=LA8}
C {sg13g2_pr/rppd.sym} 6600 320 0 0 {name=RLA_9 w=1e-6 l=10.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6600 290 0 0 {name=l383 lab=LA10}
C {lab_pin.sym} 6600 350 0 0 {name=l384 lab=LA9}
C {sg13g2_pr/rppd.sym} 6600 480 0 0 {name=RLA w=1e-6 l=5.92e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6600 450 0 0 {name=l385 lab=IP_REF}
C {lab_pin.sym} 6600 510 0 0 {name=l386 lab=LA10}
T {tap a at the top, start near -60 c} 6660 460 0 0 0.2 0.2 {}
T {test tap selection, a tap overrides the code} 7160 -75 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7200 0 0 0 {name=MTAP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7220 -30 0 0 {name=l387 lab=VDDA}
C {lab_pin.sym} 7180 0 0 0 {name=l388 lab=TAPA}
C {lab_pin.sym} 7220 30 0 0 {name=l389 lab=TAPAN}
C {lab_pin.sym} 7220 0 0 0 {name=l390 lab=VDDA}
T {tapa inverter} 7260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7200 160 0 0 {name=MTAN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 130 0 0 {name=l391 lab=TAPAN}
C {lab_pin.sym} 7180 160 0 0 {name=l392 lab=TAPA}
C {lab_pin.sym} 7220 190 0 0 {name=l393 lab=VSS}
C {lab_pin.sym} 7220 160 0 0 {name=l394 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 7200 320 0 0 {name=MTBP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7220 290 0 0 {name=l395 lab=VDDA}
C {lab_pin.sym} 7180 320 0 0 {name=l396 lab=TAPB}
C {lab_pin.sym} 7220 350 0 0 {name=l397 lab=TAPBN}
C {lab_pin.sym} 7220 320 0 0 {name=l398 lab=VDDA}
T {tapb inverter} 7260 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7200 480 0 0 {name=MTBN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 450 0 0 {name=l399 lab=TAPBN}
C {lab_pin.sym} 7180 480 0 0 {name=l400 lab=TAPB}
C {lab_pin.sym} 7220 510 0 0 {name=l401 lab=VSS}
C {lab_pin.sym} 7220 480 0 0 {name=l402 lab=VSS}
T {code is high while both taps are low. the weak pull-up replaces a cmos nor, so no stacked node rests on leakage, and it draws current only in test mode} 7260 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7200 800 0 0 {name=MCP l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7220 770 0 0 {name=l403 lab=VDDA}
C {lab_pin.sym} 7180 800 0 0 {name=l404 lab=VSS}
C {lab_pin.sym} 7220 830 0 0 {name=l405 lab=CODE}
C {lab_pin.sym} 7220 800 0 0 {name=l406 lab=VDDA}
T {weak pull-up} 7260 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7200 960 0 0 {name=MCNA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 930 0 0 {name=l407 lab=CODE}
C {lab_pin.sym} 7180 960 0 0 {name=l408 lab=TAPA}
C {lab_pin.sym} 7220 990 0 0 {name=l409 lab=VSS}
C {lab_pin.sym} 7220 960 0 0 {name=l410 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 7200 1120 0 0 {name=MCNB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 1090 0 0 {name=l411 lab=CODE}
C {lab_pin.sym} 7180 1120 0 0 {name=l412 lab=TAPB}
C {lab_pin.sym} 7220 1150 0 0 {name=l413 lab=VSS}
C {lab_pin.sym} 7220 1120 0 0 {name=l414 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 7200 1280 0 0 {name=MXC l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 1250 0 0 {name=l415 lab=VCODE}
C {lab_pin.sym} 7180 1280 0 0 {name=l416 lab=CODE}
C {lab_pin.sym} 7220 1310 0 0 {name=l417 lab=VPTAT}
C {lab_pin.sym} 7220 1280 0 0 {name=l418 lab=VSS}
T {code tap switch} 7260 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7200 1440 0 0 {name=MXAN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 1410 0 0 {name=l419 lab=IP_REF}
C {lab_pin.sym} 7180 1440 0 0 {name=l420 lab=TAPA}
C {lab_pin.sym} 7220 1470 0 0 {name=l421 lab=VPTAT}
C {lab_pin.sym} 7220 1440 0 0 {name=l422 lab=VSS}
T {transmission gates, the taps reach 1.6 v} 7260 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7200 1600 0 0 {name=MXAP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7220 1570 0 0 {name=l423 lab=VPTAT}
C {lab_pin.sym} 7180 1600 0 0 {name=l424 lab=TAPAN}
C {lab_pin.sym} 7220 1630 0 0 {name=l425 lab=IP_REF}
C {lab_pin.sym} 7220 1600 0 0 {name=l426 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 7200 1760 0 0 {name=MXBN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 1730 0 0 {name=l427 lab=VTAPB}
C {lab_pin.sym} 7180 1760 0 0 {name=l428 lab=TAPB}
C {lab_pin.sym} 7220 1790 0 0 {name=l429 lab=VPTAT}
C {lab_pin.sym} 7220 1760 0 0 {name=l430 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 7800 0 0 0 {name=MXBP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7820 -30 0 0 {name=l431 lab=VPTAT}
C {lab_pin.sym} 7780 0 0 0 {name=l432 lab=TAPBN}
C {lab_pin.sym} 7820 30 0 0 {name=l433 lab=VTAPB}
C {lab_pin.sym} 7820 0 0 0 {name=l434 lab=VDDA}
T {keep-alive} 8360 -75 0 0 0.35 0.35 {}
T {about 1 na flows through mp3a under the start temperature, so that mp3, icomp and the shaper below it carry current instead of resting on leakage} 8360 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 8400 160 0 0 {name=MK1 l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 8420 130 0 0 {name=l435 lab=VDDA}
C {lab_pin.sym} 8380 160 0 0 {name=l436 lab=VBP1}
C {lab_pin.sym} 8420 190 0 0 {name=l437 lab=KA}
C {lab_pin.sym} 8420 160 0 0 {name=l438 lab=VDDA}
T {1/160 of the tail bias} 8460 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 8400 320 0 0 {name=MK2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8420 290 0 0 {name=l439 lab=KA}
C {lab_pin.sym} 8380 320 0 0 {name=l440 lab=KA}
C {lab_pin.sym} 8420 350 0 0 {name=l441 lab=VSS}
C {lab_pin.sym} 8420 320 0 0 {name=l442 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 8400 480 0 0 {name=MK3 l=24u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8420 450 0 0 {name=l443 lab=NKEEP}
C {lab_pin.sym} 8380 480 0 0 {name=l444 lab=KA}
C {lab_pin.sym} 8420 510 0 0 {name=l445 lab=VSS}
C {lab_pin.sym} 8420 480 0 0 {name=l446 lab=VSS}
T {1/190, about 1 na} 8460 460 0 0 0.2 0.2 {}
T {keep-alive sink} 8360 565 0 0 0.35 0.35 {}
T {mp3e sinks the keep-alive from nm3 as a source follower. its gate sits one vsg of mp3f below the replica mp3d, both at the current of mk3, so nm3 rests where mp3a carries that current. a newton iterate that lifts nm3 above that level meets a conductance that grows with it, where a plain current sink left nm3 with almost none and the step across a knee diverged} 8360 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 8400 680 0 0 {name=MP3F l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 8420 650 0 0 {name=l447 lab=NM3R}
C {lab_pin.sym} 8380 680 0 0 {name=l448 lab=NKEEP}
C {lab_pin.sym} 8420 710 0 0 {name=l449 lab=NKEEP}
C {lab_pin.sym} 8420 680 0 0 {name=l450 lab=VDDA}
T {one vsg below nm3r} 8460 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 8400 840 0 0 {name=MP3D l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 8420 810 0 0 {name=l451 lab=VDDA}
C {lab_pin.sym} 8380 840 0 0 {name=l452 lab=NM3R}
C {lab_pin.sym} 8420 870 0 0 {name=l453 lab=NM3R}
C {lab_pin.sym} 8420 840 0 0 {name=l454 lab=VDDA}
T {mp3a at its keep-alive} 8460 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 8400 1000 0 0 {name=MP3E l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 8420 970 0 0 {name=l455 lab=NM3}
C {lab_pin.sym} 8380 1000 0 0 {name=l456 lab=NKEEP}
C {lab_pin.sym} 8420 1030 0 0 {name=l457 lab=VSS}
C {lab_pin.sym} 8420 1000 0 0 {name=l458 lab=VDDA}
T {about 1 na at rest} 8460 980 0 0 0.2 0.2 {}
