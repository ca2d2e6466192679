v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=VDDA}
C {iopin.sym} -400 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p2 lab=MODSET0}
C {ipin.sym} -400 120 0 0 {name=p3 lab=MODSET1}
C {ipin.sym} -400 160 0 0 {name=p4 lab=MODSET2}
C {ipin.sym} -400 200 0 0 {name=p5 lab=MODSET3}
C {ipin.sym} -400 240 0 0 {name=p6 lab=MODSET4}
C {ipin.sym} -400 280 0 0 {name=p7 lab=MODSET5}
C {ipin.sym} -400 320 0 0 {name=p8 lab=MODSET6}
C {ipin.sym} -400 360 0 0 {name=p9 lab=IP_DAC}
C {iopin.sym} -400 400 0 0 {name=p10 lab=IBASE}
T {ptat reference} -40 -75 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MR l=4u w=2u ng=1 m=19 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l11 lab=IP_DAC}
C {lab_pin.sym} -20 0 0 0 {name=l12 lab=IP_DAC}
C {lab_pin.sym} 20 30 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l14 lab=VSS}
T {reference, 19 units take 10 ua, so that code 127 reaches 14 ma at -40 c on the slow corners} 60 -20 0 0 0.2 0.2 {}
T {binary bits} -40 85 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=MB0 l=4u w=2u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l15 lab=NB0}
C {lab_pin.sym} -20 160 0 0 {name=l16 lab=IP_DAC}
C {lab_pin.sym} 20 190 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 20 160 0 0 {name=l18 lab=VSS}
T {lsb 3 units, about 1.6 ua} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=MS0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l19 lab=IBASE}
C {lab_pin.sym} -20 320 0 0 {name=l20 lab=MODSET0}
C {lab_pin.sym} 20 350 0 0 {name=l21 lab=NB0}
C {lab_pin.sym} 20 320 0 0 {name=l22 lab=VSS}
T {drain switch, code pin high turns the bit on} 60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=MB1 l=4u w=2u ng=1 m=6 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l23 lab=NB1}
C {lab_pin.sym} -20 480 0 0 {name=l24 lab=IP_DAC}
C {lab_pin.sym} 20 510 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 20 480 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 640 0 0 {name=MS1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l27 lab=IBASE}
C {lab_pin.sym} -20 640 0 0 {name=l28 lab=MODSET1}
C {lab_pin.sym} 20 670 0 0 {name=l29 lab=NB1}
C {lab_pin.sym} 20 640 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MB2 l=4u w=2u ng=1 m=12 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l31 lab=NB2}
C {lab_pin.sym} -20 800 0 0 {name=l32 lab=IP_DAC}
C {lab_pin.sym} 20 830 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 960 0 0 {name=MS2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l35 lab=IBASE}
C {lab_pin.sym} -20 960 0 0 {name=l36 lab=MODSET2}
C {lab_pin.sym} 20 990 0 0 {name=l37 lab=NB2}
C {lab_pin.sym} 20 960 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1120 0 0 {name=MB3 l=4u w=2u ng=1 m=24 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 0 {name=l39 lab=NB3}
C {lab_pin.sym} -20 1120 0 0 {name=l40 lab=IP_DAC}
C {lab_pin.sym} 20 1150 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 20 1120 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1280 0 0 {name=MS3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 0 {name=l43 lab=IBASE}
C {lab_pin.sym} -20 1280 0 0 {name=l44 lab=MODSET3}
C {lab_pin.sym} 20 1310 0 0 {name=l45 lab=NB3}
C {lab_pin.sym} 20 1280 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1440 0 0 {name=MB4 l=4u w=2u ng=1 m=48 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 0 {name=l47 lab=NB4}
C {lab_pin.sym} -20 1440 0 0 {name=l48 lab=IP_DAC}
C {lab_pin.sym} 20 1470 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 20 1440 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=MS4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l51 lab=IBASE}
C {lab_pin.sym} -20 1600 0 0 {name=l52 lab=MODSET4}
C {lab_pin.sym} 20 1630 0 0 {name=l53 lab=NB4}
C {lab_pin.sym} 20 1600 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1760 0 0 {name=MB5 l=4u w=2u ng=1 m=96 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 0 {name=l55 lab=NB5}
C {lab_pin.sym} -20 1760 0 0 {name=l56 lab=IP_DAC}
C {lab_pin.sym} 20 1790 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 20 1760 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MS5 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l59 lab=IBASE}
C {lab_pin.sym} 580 0 0 0 {name=l60 lab=MODSET5}
C {lab_pin.sym} 620 30 0 0 {name=l61 lab=NB5}
C {lab_pin.sym} 620 0 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 160 0 0 {name=MB6 l=4u w=2u ng=1 m=192 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 130 0 0 {name=l63 lab=NB6}
C {lab_pin.sym} 580 160 0 0 {name=l64 lab=IP_DAC}
C {lab_pin.sym} 620 190 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 620 160 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 320 0 0 {name=MS6 l=0.45u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 290 0 0 {name=l67 lab=IBASE}
C {lab_pin.sym} 580 320 0 0 {name=l68 lab=MODSET6}
C {lab_pin.sym} 620 350 0 0 {name=l69 lab=NB6}
C {lab_pin.sym} 620 320 0 0 {name=l70 lab=VSS}
T {wire estimates} 560 405 0 0 0.35 0.35 {}
C {capa.sym} 600 480 0 0 {name=CW1 value=40f m=1}
C {lab_pin.sym} 600 450 0 0 {name=l71 lab=IP_DAC}
C {lab_pin.sym} 600 510 0 0 {name=l72 lab=VSS}
T {wire estimate, gate line} 660 460 0 0 0.2 0.2 {}
C {capa.sym} 600 640 0 0 {name=CW2 value=60f m=1}
C {lab_pin.sym} 600 610 0 0 {name=l73 lab=IBASE}
C {lab_pin.sym} 600 670 0 0 {name=l74 lab=VSS}
T {wire estimate, to the summing diode} 660 620 0 0 0.2 0.2 {}
