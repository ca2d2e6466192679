v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -1000 0 0 {name=p1 lab=VDDC}
C {iopin.sym} -600 -960 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -920 0 0 {name=p3 lab=DINP}
C {ipin.sym} -600 -880 0 0 {name=p4 lab=DINN}
C {ipin.sym} -600 -840 0 0 {name=p5 lab=IP_PD}
C {opin.sym} -600 -800 0 0 {name=p6 lab=GP}
C {opin.sym} -600 -760 0 0 {name=p7 lab=GN}
T {tail bias} -300 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -450 0 0 {name=MBIAS l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -480 0 0 {name=l8 lab=IP_PD}
C {lab_pin.sym} -320 -450 0 0 {name=l9 lab=IP_PD}
C {lab_pin.sym} -280 -420 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} -280 -450 0 0 {name=l11 lab=VSS}
T {ip_pd diode, one unit} -250 -460 0 0 0.2 0.2 {}
T {input stage} 300 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -950 0 0 {name=R1P w=1e-6 l=4.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -980 0 0 {name=l12 lab=VDDC}
C {lab_pin.sym} 300 -920 0 0 {name=l13 lab=S1N}
T {1.25 kohm, 0.56 v swing at 0.45 ma} 330 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -950 0 0 {name=R1N w=1e-6 l=4.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -980 0 0 {name=l14 lab=VDDC}
C {lab_pin.sym} 700 -920 0 0 {name=l15 lab=S1P}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -750 0 0 {name=M1P l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -780 0 0 {name=l16 lab=S1N}
C {lab_pin.sym} 280 -750 0 0 {name=l17 lab=DINP}
C {lab_pin.sym} 320 -720 0 0 {name=l18 lab=T1}
C {lab_pin.sym} 320 -750 0 0 {name=l19 lab=VSS}
T {input pair} 350 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -750 0 0 {name=M1N l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -780 0 0 {name=l20 lab=S1P}
C {lab_pin.sym} 680 -750 0 0 {name=l21 lab=DINN}
C {lab_pin.sym} 720 -720 0 0 {name=l22 lab=T1}
C {lab_pin.sym} 720 -750 0 0 {name=l23 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -550 0 0 {name=M1TAIL l=0.5u w=1u ng=1 m=45 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -580 0 0 {name=l24 lab=T1}
C {lab_pin.sym} 480 -550 0 0 {name=l25 lab=IP_PD}
C {lab_pin.sym} 520 -520 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 520 -550 0 0 {name=l27 lab=VSS}
T {0.45 ma, 45 units} 550 -560 0 0 0.2 0.2 {}
C {capa.sym} 900 -750 0 0 {name=CWS1P value=10f m=1}
C {lab_pin.sym} 900 -780 0 0 {name=l28 lab=S1P}
C {lab_pin.sym} 900 -720 0 0 {name=l29 lab=VSS}
T {wire estimate} 930 -760 0 0 0.2 0.2 {}
C {capa.sym} 1050 -750 0 0 {name=CWS1N value=10f m=1}
C {lab_pin.sym} 1050 -780 0 0 {name=l30 lab=S1N}
C {lab_pin.sym} 1050 -720 0 0 {name=l31 lab=VSS}
T {wire estimate} 1080 -760 0 0 0.2 0.2 {}
T {gate driver} 1500 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 -950 0 0 {name=R2P w=6e-6 l=6.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -980 0 0 {name=l32 lab=VDDC}
C {lab_pin.sym} 1500 -920 0 0 {name=l33 lab=GP}
T {about 320 ohm, 0.6 v swing at 2 ma, 0.47 v when cold} 1530 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1900 -950 0 0 {name=R2N w=6e-6 l=6.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 -980 0 0 {name=l34 lab=VDDC}
C {lab_pin.sym} 1900 -920 0 0 {name=l35 lab=GN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -750 0 0 {name=M2P l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -780 0 0 {name=l36 lab=GP}
C {lab_pin.sym} 1480 -750 0 0 {name=l37 lab=S1N}
C {lab_pin.sym} 1520 -720 0 0 {name=l38 lab=T2}
C {lab_pin.sym} 1520 -750 0 0 {name=l39 lab=VSS}
T {small pair keeps the first stage load low} 1550 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -750 0 0 {name=M2N l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -780 0 0 {name=l40 lab=GN}
C {lab_pin.sym} 1880 -750 0 0 {name=l41 lab=S1P}
C {lab_pin.sym} 1920 -720 0 0 {name=l42 lab=T2}
C {lab_pin.sym} 1920 -750 0 0 {name=l43 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -550 0 0 {name=M2TAIL l=0.5u w=1u ng=1 m=200 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -580 0 0 {name=l44 lab=T2}
C {lab_pin.sym} 1680 -550 0 0 {name=l45 lab=IP_PD}
C {lab_pin.sym} 1720 -520 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 1720 -550 0 0 {name=l47 lab=VSS}
T {2 ma, 200 units} 1750 -560 0 0 0.2 0.2 {}
C {capa.sym} 2200 -750 0 0 {name=CWGP value=20f m=1}
C {lab_pin.sym} 2200 -780 0 0 {name=l48 lab=GP}
C {lab_pin.sym} 2200 -720 0 0 {name=l49 lab=VSS}
T {wire estimate} 2230 -760 0 0 0.2 0.2 {}
C {capa.sym} 2350 -750 0 0 {name=CWGN value=20f m=1}
C {lab_pin.sym} 2350 -780 0 0 {name=l50 lab=GN}
C {lab_pin.sym} 2350 -720 0 0 {name=l51 lab=VSS}
T {wire estimate} 2380 -760 0 0 0.2 0.2 {}
