v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -1200 0 0 {name=p0 lab=VSS}
C {ipin.sym} -600 -1160 0 0 {name=p1 lab=VBN}
C {iopin.sym} -600 -1120 0 0 {name=p2 lab=MIDP}
C {iopin.sym} -600 -1080 0 0 {name=p3 lab=MIDN}
C {ipin.sym} -600 -1040 0 0 {name=p4 lab=TP0}
C {ipin.sym} -600 -1000 0 0 {name=p5 lab=TN0}
C {ipin.sym} -600 -960 0 0 {name=p6 lab=TP1}
C {ipin.sym} -600 -920 0 0 {name=p7 lab=TN1}
C {ipin.sym} -600 -880 0 0 {name=p8 lab=TP2}
C {ipin.sym} -600 -840 0 0 {name=p9 lab=TN2}
T {group 0, 2.5 tail units} 0 -1260 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1150 0 0 {name=MTP0 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -1180 0 0 {name=l0 lab=MIDP}
C {lab_pin.sym} -20 -1150 0 0 {name=l1 lab=TP0}
C {lab_pin.sym} 20 -1120 0 0 {name=l2 lab=TT0}
C {lab_pin.sym} 20 -1150 0 0 {name=l3 lab=VSS}
T {4 um a tail unit, the main switch's density, so the group's tail node sits at the main tail's} 50 -1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -1150 0 0 {name=MTN0 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -1180 0 0 {name=l4 lab=MIDN}
C {lab_pin.sym} 380 -1150 0 0 {name=l5 lab=TN0}
C {lab_pin.sym} 420 -1120 0 0 {name=l6 lab=TT0}
C {lab_pin.sym} 420 -1150 0 0 {name=l7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -950 0 0 {name=MTS0 l=1.5u w=222u ng=37 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -980 0 0 {name=l8 lab=TT0}
C {lab_pin.sym} 180 -950 0 0 {name=l9 lab=VBN}
C {lab_pin.sym} 220 -920 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 220 -950 0 0 {name=l11 lab=VSS}
T {37 fingers of the tail unit, 2.5 units rounded down, because a slice carries about 1 % more than the tail per finger} 250 -960 0 0 0.2 0.2 {}
C {capa.sym} 200 -750 0 0 {name=CWTT0 value=10f m=1}
C {lab_pin.sym} 200 -780 0 0 {name=l12 lab=TT0}
C {lab_pin.sym} 200 -720 0 0 {name=l13 lab=VSS}
T {wire estimate} 230 -760 0 0 0.2 0.2 {}
T {group 1, 5 tail units} 1400 -1260 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -1150 0 0 {name=MTP1 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -1180 0 0 {name=l14 lab=MIDP}
C {lab_pin.sym} 1380 -1150 0 0 {name=l15 lab=TP1}
C {lab_pin.sym} 1420 -1120 0 0 {name=l16 lab=TT1}
C {lab_pin.sym} 1420 -1150 0 0 {name=l17 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -1150 0 0 {name=MTN1 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -1180 0 0 {name=l18 lab=MIDN}
C {lab_pin.sym} 1780 -1150 0 0 {name=l19 lab=TN1}
C {lab_pin.sym} 1820 -1120 0 0 {name=l20 lab=TT1}
C {lab_pin.sym} 1820 -1150 0 0 {name=l21 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -950 0 0 {name=MTS1 l=1.5u w=450u ng=75 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -980 0 0 {name=l22 lab=TT1}
C {lab_pin.sym} 1580 -950 0 0 {name=l23 lab=VBN}
C {lab_pin.sym} 1620 -920 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 1620 -950 0 0 {name=l25 lab=VSS}
T {75 fingers of the tail unit} 1650 -960 0 0 0.2 0.2 {}
C {capa.sym} 1600 -750 0 0 {name=CWTT1 value=10f m=1}
C {lab_pin.sym} 1600 -780 0 0 {name=l26 lab=TT1}
C {lab_pin.sym} 1600 -720 0 0 {name=l27 lab=VSS}
T {wire estimate} 1630 -760 0 0 0.2 0.2 {}
T {group 2, 10 tail units} 2800 -1260 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -1150 0 0 {name=MTP2 l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -1180 0 0 {name=l28 lab=MIDP}
C {lab_pin.sym} 2780 -1150 0 0 {name=l29 lab=TP2}
C {lab_pin.sym} 2820 -1120 0 0 {name=l30 lab=TT2}
C {lab_pin.sym} 2820 -1150 0 0 {name=l31 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -1150 0 0 {name=MTN2 l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -1180 0 0 {name=l32 lab=MIDN}
C {lab_pin.sym} 3180 -1150 0 0 {name=l33 lab=TN2}
C {lab_pin.sym} 3220 -1120 0 0 {name=l34 lab=TT2}
C {lab_pin.sym} 3220 -1150 0 0 {name=l35 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -950 0 0 {name=MTS2 l=1.5u w=900u ng=150 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -980 0 0 {name=l36 lab=TT2}
C {lab_pin.sym} 2980 -950 0 0 {name=l37 lab=VBN}
C {lab_pin.sym} 3020 -920 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 3020 -950 0 0 {name=l39 lab=VSS}
T {150 fingers of the tail unit} 3050 -960 0 0 0.2 0.2 {}
C {capa.sym} 3000 -750 0 0 {name=CWTT2 value=10f m=1}
C {lab_pin.sym} 3000 -780 0 0 {name=l40 lab=TT2}
C {lab_pin.sym} 3000 -720 0 0 {name=l41 lab=VSS}
T {wire estimate} 3030 -760 0 0 0.2 0.2 {}
