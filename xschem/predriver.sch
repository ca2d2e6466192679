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
C {ipin.sym} -600 -720 0 0 {name=p8 lab=VBN}
C {opin.sym} -600 -680 0 0 {name=p9 lab=VH}
C {opin.sym} -600 -640 0 0 {name=p10 lab=VH_AMP}
C {ipin.sym} -600 -600 0 0 {name=p11 lab=VH_GATE}
T {tail bias} -300 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -450 0 0 {name=MBIAS l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -480 0 0 {name=l8 lab=IP_PD}
C {lab_pin.sym} -320 -450 0 0 {name=l9 lab=IP_PD}
C {lab_pin.sym} -280 -420 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} -280 -450 0 0 {name=l11 lab=VSS}
T {ip_pd diode, one unit} -250 -460 0 0 0.2 0.2 {}
T {input stage} 300 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -950 0 0 {name=R1P w=1e-6 l=3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -980 0 0 {name=l12 lab=VDDC}
C {lab_pin.sym} 300 -920 0 0 {name=l13 lab=S1N}
T {about 0.8 kohm, 0.74 v swing at 0.9 ma, so that the second pair's off side stays off with vh well under vddc. half the load of 1.65 kohm at twice the current, since this node's rc set the gate driver's input edge} 330 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -950 0 0 {name=R1N w=1e-6 l=3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -980 0 0 {name=l14 lab=VDDC}
C {lab_pin.sym} 700 -920 0 0 {name=l15 lab=S1P}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -750 0 0 {name=M1P l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -780 0 0 {name=l16 lab=S1N}
C {lab_pin.sym} 280 -750 0 0 {name=l17 lab=DINP}
C {lab_pin.sym} 320 -720 0 0 {name=l18 lab=T1}
C {lab_pin.sym} 320 -750 0 0 {name=l19 lab=VSS}
T {input pair, wide so that the on side's drain falls to about 0.36 v at slow_hot, against 0.46 v at 10 um} 350 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -750 0 0 {name=M1N l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -780 0 0 {name=l20 lab=S1P}
C {lab_pin.sym} 680 -750 0 0 {name=l21 lab=DINN}
C {lab_pin.sym} 720 -720 0 0 {name=l22 lab=T1}
C {lab_pin.sym} 720 -750 0 0 {name=l23 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -550 0 0 {name=M1TAIL l=0.5u w=1u ng=1 m=90 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -580 0 0 {name=l24 lab=T1}
C {lab_pin.sym} 480 -550 0 0 {name=l25 lab=IP_PD}
C {lab_pin.sym} 520 -520 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 520 -550 0 0 {name=l27 lab=VSS}
T {0.9 ma, 90 units} 550 -560 0 0 0.2 0.2 {}
C {capa.sym} 900 -750 0 0 {name=CWS1P value=10f m=1}
C {lab_pin.sym} 900 -780 0 0 {name=l28 lab=S1P}
C {lab_pin.sym} 900 -720 0 0 {name=l29 lab=VSS}
T {wire estimate} 930 -760 0 0 0.2 0.2 {}
C {capa.sym} 1050 -750 0 0 {name=CWS1N value=10f m=1}
C {lab_pin.sym} 1050 -780 0 0 {name=l30 lab=S1N}
C {lab_pin.sym} 1050 -720 0 0 {name=l31 lab=VSS}
T {wire estimate} 1080 -760 0 0 0.2 0.2 {}
T {gate driver} 1500 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 -950 0 0 {name=R2P w=6e-6 l=5.17e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -980 0 0 {name=l32 lab=VH}
C {lab_pin.sym} 1500 -920 0 0 {name=l33 lab=GP}
T {about 230 ohm on vh, for the switch's 0.9 pf of gate. the swing at imod 2 ma reads 0.51 v at typical and slow_hot and 0.41 v when cold, where the off switch still carries under 0.02 % of imod} 1530 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1900 -950 0 0 {name=R2N w=6e-6 l=5.17e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 -980 0 0 {name=l34 lab=VH}
C {lab_pin.sym} 1900 -920 0 0 {name=l35 lab=GN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -750 0 0 {name=M2P l=0.13u w=36u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -780 0 0 {name=l36 lab=GP}
C {lab_pin.sym} 1480 -750 0 0 {name=l37 lab=SH1N}
C {lab_pin.sym} 1520 -720 0 0 {name=l38 lab=T2}
C {lab_pin.sym} 1520 -750 0 0 {name=l39 lab=VSS}
T {wide, so that the on side needs little vgs after the shift and the tail stays out of triode} 1550 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -750 0 0 {name=M2N l=0.13u w=36u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -780 0 0 {name=l40 lab=GN}
C {lab_pin.sym} 1880 -750 0 0 {name=l41 lab=SH1P}
C {lab_pin.sym} 1920 -720 0 0 {name=l42 lab=T2}
C {lab_pin.sym} 1920 -750 0 0 {name=l43 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -550 0 0 {name=M2TAIL l=0.5u w=1u ng=1 m=260 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -580 0 0 {name=l44 lab=T2}
C {lab_pin.sym} 1680 -550 0 0 {name=l45 lab=IP_PD}
C {lab_pin.sym} 1720 -520 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 1720 -550 0 0 {name=l47 lab=VSS}
T {2.6 ma, 260 units, scaled with the switch's gate so that the gate's rc stays as it was} 1750 -560 0 0 0.2 0.2 {}
C {capa.sym} 2200 -750 0 0 {name=CWGP value=20f m=1}
C {lab_pin.sym} 2200 -780 0 0 {name=l48 lab=GP}
C {lab_pin.sym} 2200 -720 0 0 {name=l49 lab=VSS}
T {wire estimate} 2230 -760 0 0 0.2 0.2 {}
C {capa.sym} 2350 -750 0 0 {name=CWGN value=20f m=1}
C {lab_pin.sym} 2350 -780 0 0 {name=l50 lab=GN}
C {lab_pin.sym} 2350 -720 0 0 {name=l51 lab=VSS}
T {wire estimate} 2380 -760 0 0 0.2 0.2 {}
T {vh regulator} 2800 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -950 0 0 {name=MPASS l=0.13u w=800u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -980 0 0 {name=l1000 lab=VDDC}
C {lab_pin.sym} 2780 -950 0 0 {name=l1001 lab=VH_GATE}
C {lab_pin.sym} 2820 -920 0 0 {name=l1002 lab=VH}
C {lab_pin.sym} 2820 -950 0 0 {name=l1003 lab=VDDC}
T {pass device, wide so that vh reaches its target at the clamp with 31 mv across it at slow_hot and its gate at 0.45 v, off the rail. at 400 um the loop gain there was 1.5 at 100 hz, at 800 um 1.8} 2850 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 -750 0 0 {name=CVH model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 -780 0 0 {name=l1004 lab=VH}
C {lab_pin.sym} 2800 -720 0 0 {name=l1005 lab=VSS}
T {80x80 um, 9.6 pf, holds vh through the edges in series with both loads} 2830 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 -550 0 0 {name=CCOMP model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 -580 0 0 {name=l1006 lab=VH_GATE}
C {lab_pin.sym} 2800 -520 0 0 {name=l1007 lab=VH}
T {30x30 um, 1.35 pf miller capacitor around the pass device} 2830 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -350 0 0 {name=MVHHOLD l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -380 0 0 {name=l1008 lab=VH_GATE}
C {lab_pin.sym} 2780 -350 0 0 {name=l1009 lab=VDDC}
C {lab_pin.sym} 2820 -320 0 0 {name=l1010 lab=VSS}
C {lab_pin.sym} 2820 -350 0 0 {name=l1011 lab=VSS}
T {about 1 ua, the amplifier output's dc path when the amplifier carries nothing, which puts the pass gate at vss and vh at vddc while en is low. with en high the amplifier's floor sources as much, so mpasshold holds the gate while vbn is held} 2850 -360 0 0 0.2 0.2 {}
T {tail replica} 3600 -1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -950 0 0 {name=MSWVH l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -980 0 0 {name=l1016 lab=DRV}
C {lab_pin.sym} 3580 -950 0 0 {name=l1017 lab=VH}
C {lab_pin.sym} 3620 -920 0 0 {name=l1018 lab=TRV}
C {lab_pin.sym} 3620 -950 0 0 {name=l1019 lab=VSS}
T {switch slice, 1/100 of the pair} 3650 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -750 0 0 {name=MTVH l=1.5u w=90u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -780 0 0 {name=l1020 lab=TRV}
C {lab_pin.sym} 3580 -750 0 0 {name=l1021 lab=VBN}
C {lab_pin.sym} 3620 -720 0 0 {name=l1022 lab=VSS}
C {lab_pin.sym} 3620 -750 0 0 {name=l1023 lab=VSS}
T {tail slice, 1/100 of the tail} 3650 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 -550 0 0 {name=ROFF w=0.5e-6 l=193e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 -580 0 0 {name=l1024 lab=TRV}
C {lab_pin.sym} 3600 -520 0 0 {name=l1025 lab=TRVS}
T {about 100 kohm, the floor drops 0.15 v at 27 c, which lifts the tail 0.06 to 0.13 v above its vdsat} 3630 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -350 0 0 {name=MVHFLOOR l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -380 0 0 {name=l1026 lab=TRVS}
C {lab_pin.sym} 3580 -350 0 0 {name=l1027 lab=IP_PD}
C {lab_pin.sym} 3620 -320 0 0 {name=l1028 lab=VSS}
C {lab_pin.sym} 3620 -350 0 0 {name=l1029 lab=VSS}
T {1.5 ua floor, so the replica never rests on leakage} 3650 -360 0 0 0.2 0.2 {}
C {capa.sym} 3600 -150 0 0 {name=CWVBN value=40f m=1}
C {lab_pin.sym} 3600 -180 0 0 {name=l1030 lab=VBN}
C {lab_pin.sym} 3600 -120 0 0 {name=l1031 lab=VSS}
T {wire estimate} 3630 -160 0 0 0.2 0.2 {}
T {target} 4400 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -950 0 0 {name=MTGTSRC l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 -980 0 0 {name=l1032 lab=VDDC}
C {lab_pin.sym} 4380 -950 0 0 {name=l1033 lab=EAB}
C {lab_pin.sym} 4420 -920 0 0 {name=l1034 lab=TGTG}
C {lab_pin.sym} 4420 -950 0 0 {name=l1035 lab=VDDC}
T {copy of the tail unit / 5} 4450 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 -750 0 0 {name=MTGTT l=1.5u w=72u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 -780 0 0 {name=l1036 lab=TGTG}
C {lab_pin.sym} 4380 -750 0 0 {name=l1037 lab=TGTG}
C {lab_pin.sym} 4420 -720 0 0 {name=l1038 lab=TGT}
C {lab_pin.sym} 4420 -750 0 0 {name=l1039 lab=VSS}
T {wide top of a self-cascode} 4450 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 -550 0 0 {name=MTGTB l=1.5u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 -580 0 0 {name=l1040 lab=TGT}
C {lab_pin.sym} 4380 -550 0 0 {name=l1041 lab=TGTG}
C {lab_pin.sym} 4420 -520 0 0 {name=l1042 lab=VSS}
C {lab_pin.sym} 4420 -550 0 0 {name=l1043 lab=VSS}
T {tail unit / 5 at the tail's density, its drain sits just under its own saturation} 4450 -560 0 0 0.2 0.2 {}
T {error amplifier} 5200 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 -950 0 0 {name=MEASINK l=1.5u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 -980 0 0 {name=l1044 lab=EAB}
C {lab_pin.sym} 5180 -950 0 0 {name=l1045 lab=VBN}
C {lab_pin.sym} 5220 -920 0 0 {name=l1046 lab=VSS}
C {lab_pin.sym} 5220 -950 0 0 {name=l1047 lab=VSS}
T {bias from the tail gate, tail unit / 5} 5250 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 -750 0 0 {name=MEABIAS l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 -780 0 0 {name=l1048 lab=VDDC}
C {lab_pin.sym} 5180 -750 0 0 {name=l1049 lab=EAB}
C {lab_pin.sym} 5220 -720 0 0 {name=l1050 lab=EAB}
C {lab_pin.sym} 5220 -750 0 0 {name=l1051 lab=VDDC}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 -550 0 0 {name=MEATAIL l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 -580 0 0 {name=l1052 lab=VDDC}
C {lab_pin.sym} 5180 -550 0 0 {name=l1053 lab=EAB}
C {lab_pin.sym} 5220 -520 0 0 {name=l1054 lab=EAT}
C {lab_pin.sym} 5220 -550 0 0 {name=l1055 lab=VDDC}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 -350 0 0 {name=MEAR l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 -380 0 0 {name=l1056 lab=EAT}
C {lab_pin.sym} 5180 -350 0 0 {name=l1057 lab=TRVS}
C {lab_pin.sym} 5220 -320 0 0 {name=l1058 lab=EAR}
C {lab_pin.sym} 5220 -350 0 0 {name=l1059 lab=VDDC}
T {input pair, pmos for inputs near 0.2 v} 5250 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 -150 0 0 {name=MEAT l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 -180 0 0 {name=l1060 lab=EAT}
C {lab_pin.sym} 5180 -150 0 0 {name=l1061 lab=TGT}
C {lab_pin.sym} 5220 -120 0 0 {name=l1062 lab=EAG}
C {lab_pin.sym} 5220 -150 0 0 {name=l1063 lab=VDDC}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 -950 0 0 {name=MEARD l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 -980 0 0 {name=l1064 lab=EAR}
C {lab_pin.sym} 5980 -950 0 0 {name=l1065 lab=EAR}
C {lab_pin.sym} 6020 -920 0 0 {name=l1066 lab=VSS}
C {lab_pin.sym} 6020 -950 0 0 {name=l1067 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 -750 0 0 {name=MEAGD l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 -780 0 0 {name=l1068 lab=EAG}
C {lab_pin.sym} 5980 -750 0 0 {name=l1069 lab=EAG}
C {lab_pin.sym} 6020 -720 0 0 {name=l1070 lab=VSS}
C {lab_pin.sym} 6020 -750 0 0 {name=l1071 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 -550 0 0 {name=MEADN l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 -580 0 0 {name=l1072 lab=VH_AMP}
C {lab_pin.sym} 5980 -550 0 0 {name=l1073 lab=EAR}
C {lab_pin.sym} 6020 -520 0 0 {name=l1074 lab=VSS}
C {lab_pin.sym} 6020 -550 0 0 {name=l1075 lab=VSS}
T {output pull-down, replica side} 6050 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 -350 0 0 {name=MEAGC l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 -380 0 0 {name=l1076 lab=EAP}
C {lab_pin.sym} 5980 -350 0 0 {name=l1077 lab=EAG}
C {lab_pin.sym} 6020 -320 0 0 {name=l1078 lab=VSS}
C {lab_pin.sym} 6020 -350 0 0 {name=l1079 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 -150 0 0 {name=MEAPD l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6020 -180 0 0 {name=l1080 lab=VDDC}
C {lab_pin.sym} 5980 -150 0 0 {name=l1081 lab=EAP}
C {lab_pin.sym} 6020 -120 0 0 {name=l1082 lab=EAP}
C {lab_pin.sym} 6020 -150 0 0 {name=l1083 lab=VDDC}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 50 0 0 {name=MEAUP l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6020 20 0 0 {name=l1084 lab=VDDC}
C {lab_pin.sym} 5980 50 0 0 {name=l1085 lab=EAP}
C {lab_pin.sym} 6020 80 0 0 {name=l1086 lab=VH_AMP}
C {lab_pin.sym} 6020 50 0 0 {name=l1087 lab=VDDC}
T {output pull-up, target side, so the output reaches the pass gate's 0.1 to 0.9 v} 6050 40 0 0 0.2 0.2 {}
C {capa.sym} 6600 -950 0 0 {name=CWVH value=60f m=1}
C {lab_pin.sym} 6600 -980 0 0 {name=l1088 lab=VH}
C {lab_pin.sym} 6600 -920 0 0 {name=l1089 lab=VSS}
T {wire estimate} 6630 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -1150 0 0 {name=MVHCAS l=0.13u w=120u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -1180 0 0 {name=l1200 lab=VDDC}
C {lab_pin.sym} 3580 -1150 0 0 {name=l1201 lab=VH}
C {lab_pin.sym} 3620 -1120 0 0 {name=l1202 lab=DRV}
C {lab_pin.sym} 3620 -1150 0 0 {name=l1203 lab=VSS}
T {follower on vh at a twenty-fifth of the switch's density (a twentieth at the switch's first width), holds the slice's drain near the switch's own, 0.05 v above its vdsat} 3650 -1160 0 0 0.2 0.2 {}
T {level shift} 1500 -1860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 -1700 0 0 {name=RSHP w=1e-6 l=11e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -1730 0 0 {name=l5139 lab=S1P}
C {lab_pin.sym} 1500 -1670 0 0 {name=l5140 lab=SH1P}
T {about 3 kohm, the shift is its current times this} 1530 -1710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 -1700 0 0 {name=CSHP model=cap_cmim w=32e-6 l=32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 -1730 0 0 {name=l5141 lab=S1P}
C {lab_pin.sym} 1900 -1670 0 0 {name=l5142 lab=SH1P}
T {32x32 um, 1.5 pf, carries the edges past the shift. at 0.4 pf about a quarter of the step was left to the shift resistor's slow rc} 1930 -1710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 -1700 0 0 {name=RSHN w=1e-6 l=11e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 -1730 0 0 {name=l5143 lab=S1N}
C {lab_pin.sym} 2300 -1670 0 0 {name=l5144 lab=SH1N}
C {sg13g2_pr/cap_cmim.sym} 2700 -1700 0 0 {name=CSHN model=cap_cmim w=32e-6 l=32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 -1730 0 0 {name=l5145 lab=S1N}
C {lab_pin.sym} 2700 -1670 0 0 {name=l5146 lab=SH1N}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -1500 0 0 {name=MSRCP l=0.25u w=1u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -1530 0 0 {name=l5147 lab=VDDC}
C {lab_pin.sym} 1480 -1500 0 0 {name=l5148 lab=VH}
C {lab_pin.sym} 1520 -1470 0 0 {name=l5149 lab=S1P}
C {lab_pin.sym} 1520 -1500 0 0 {name=l5150 lab=VDDC}
T {source of the shift current, so the first stage keeps its levels. small and short, since its drain loads the first stage: at 4/1 um the shift's sources and sinks cost about 10 ps of the fall} 1550 -1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -1500 0 0 {name=MSRCN l=0.25u w=1u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -1530 0 0 {name=l5151 lab=VDDC}
C {lab_pin.sym} 2280 -1500 0 0 {name=l5152 lab=VH}
C {lab_pin.sym} 2320 -1470 0 0 {name=l5153 lab=S1N}
C {lab_pin.sym} 2320 -1500 0 0 {name=l5154 lab=VDDC}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -1300 0 0 {name=MSNKP l=0.25u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -1330 0 0 {name=l5155 lab=SH1P}
C {lab_pin.sym} 1480 -1300 0 0 {name=l5156 lab=SHB}
C {lab_pin.sym} 1520 -1270 0 0 {name=l5157 lab=VSS}
C {lab_pin.sym} 1520 -1300 0 0 {name=l5158 lab=VSS}
T {sink of the shift current, 8 units} 1550 -1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -1300 0 0 {name=MSNKN l=0.25u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -1330 0 0 {name=l5159 lab=SH1N}
C {lab_pin.sym} 2280 -1300 0 0 {name=l5160 lab=SHB}
C {lab_pin.sym} 2320 -1270 0 0 {name=l5161 lab=VSS}
C {lab_pin.sym} 2320 -1300 0 0 {name=l5162 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -1500 0 0 {name=MSHREF l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -1530 0 0 {name=l5163 lab=SHS}
C {lab_pin.sym} 3080 -1500 0 0 {name=l5164 lab=VH}
C {lab_pin.sym} 3120 -1470 0 0 {name=l5165 lab=SHB}
C {lab_pin.sym} 3120 -1500 0 0 {name=l5166 lab=VDDC}
T {conducts once vddc - vh passes its vgs, so the shift grows where vh sits far under vddc} 3150 -1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -1300 0 0 {name=MSHFLOOR l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -1330 0 0 {name=l5167 lab=VDDC}
C {lab_pin.sym} 3080 -1300 0 0 {name=l5168 lab=VSS}
C {lab_pin.sym} 3120 -1270 0 0 {name=l5169 lab=SHB}
C {lab_pin.sym} 3120 -1300 0 0 {name=l5170 lab=VDDC}
T {floor of a few hundred na, so shb never rests on leakage} 3150 -1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -1100 0 0 {name=MSHD l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 -1130 0 0 {name=l5171 lab=SHB}
C {lab_pin.sym} 3080 -1100 0 0 {name=l5172 lab=SHB}
C {lab_pin.sym} 3120 -1070 0 0 {name=l5173 lab=VSS}
C {lab_pin.sym} 3120 -1100 0 0 {name=l5174 lab=VSS}
T {diode, one unit of the sinks} 3150 -1110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3900 -1500 0 0 {name=RSHDEG w=0.5e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3900 -1530 0 0 {name=l5175 lab=VDDC}
C {lab_pin.sym} 3900 -1470 0 0 {name=l5176 lab=SHS}
T {about 10 kohm, makes the reference current nearly linear in vddc - vh} 3930 -1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 -950 0 0 {name=MEARF l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6420 -980 0 0 {name=l2001 lab=VDDC}
C {lab_pin.sym} 6380 -950 0 0 {name=l2002 lab=VSS}
C {lab_pin.sym} 6420 -920 0 0 {name=l2003 lab=EAR}
C {lab_pin.sym} 6420 -950 0 0 {name=l2004 lab=VDDC}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 -750 0 0 {name=MEAGF l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6420 -780 0 0 {name=l2005 lab=VDDC}
C {lab_pin.sym} 6380 -750 0 0 {name=l2006 lab=VSS}
C {lab_pin.sym} 6420 -720 0 0 {name=l2007 lab=EAG}
C {lab_pin.sym} 6420 -750 0 0 {name=l2008 lab=VDDC}
T {floor of about 0.1 ua into each diode load, equal on both sides. while vbn is held the pair is off, and a load resting on leakage was pulled under vss as the replica's tail node fell} 6450 -960 0 0 0.2 0.2 {}
T {error amplifier floor} 7000 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 -950 0 0 {name=MEAFN l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 -980 0 0 {name=l5177 lab=EAFB}
C {lab_pin.sym} 6980 -950 0 0 {name=l5178 lab=IP_PD}
C {lab_pin.sym} 7020 -920 0 0 {name=l5179 lab=VSS}
C {lab_pin.sym} 7020 -950 0 0 {name=l5180 lab=VSS}
T {1.5 ua from ip_pd, as mvhfloor. without it the tail follows vbn to nothing at the lowest codes when cold, vh rests on the rail and then leaves it in one step, and dc sweeps lose the point} 7050 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7000 -750 0 0 {name=MEAFD l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7020 -780 0 0 {name=l5181 lab=VDDC}
C {lab_pin.sym} 6980 -750 0 0 {name=l5182 lab=EAFB}
C {lab_pin.sym} 7020 -720 0 0 {name=l5183 lab=EAFB}
C {lab_pin.sym} 7020 -750 0 0 {name=l5184 lab=VDDC}
C {sg13g2_pr/sg13_lv_pmos.sym} 7000 -550 0 0 {name=MEATF l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7020 -580 0 0 {name=l5185 lab=VDDC}
C {lab_pin.sym} 6980 -550 0 0 {name=l5186 lab=EAFB}
C {lab_pin.sym} 7020 -520 0 0 {name=l5187 lab=EAT}
C {lab_pin.sym} 7020 -550 0 0 {name=l5188 lab=VDDC}
T {floor into the tail only, so the target keeps the tail's own share} 7050 -560 0 0 0.2 0.2 {}
C {ipin.sym} -600 -560 0 0 {name=p12 lab=HOLDG}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -150 0 0 {name=MPASSHOLD l=0.45u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -180 0 0 {name=l1012 lab=VH_GATE}
C {lab_pin.sym} 2780 -150 0 0 {name=l1013 lab=HOLDG}
C {lab_pin.sym} 2820 -120 0 0 {name=l1014 lab=VSS}
C {lab_pin.sym} 2820 -150 0 0 {name=l1015 lab=VSS}
T {pass gate to vss from the tail gate's hold, so vh sits at vddc with the pass device fully on while vbn is held. thick oxide, since holdg rises to about vdda - 0.7 v. 1.7 times mhold's width, so that it lets go just after the tail current has risen: at mhold's width vh fell while the tail current rose, and the current overshot by 0.2 ma at fast_cold} 2850 -160 0 0 0.2 0.2 {}
C {opin.sym} -600 -520 0 0 {name=p13 lab=SH1P}
C {opin.sym} -600 -480 0 0 {name=p14 lab=SH1N}
