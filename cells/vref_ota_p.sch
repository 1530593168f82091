v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 60 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 90 0 0 {name=p4 lab=INN}
C {opin.sym} -400 120 0 0 {name=p5 lab=OUT}
C {ipin.sym} -400 150 0 0 {name=p6 lab=NBIAS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNB l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=pb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=NBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {copy of the core bias diode, 0.5 uA} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=MPB l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -20 120 0 0 {name=l6 lab=pb}
C {lab_pin.sym} 20 150 0 1 {name=l7 lab=pb}
C {lab_pin.sym} 20 120 0 1 {name=l8 lab=VDD}
T {bias unit, wide and long, saturated at 0.2 V} 60 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MPT0 l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -20 240 0 0 {name=l10 lab=pb}
C {lab_pin.sym} 20 270 0 1 {name=l11 lab=cs}
C {lab_pin.sym} 20 240 0 1 {name=l12 lab=VDD}
T {tail unit 1 of 2, 1 uA} 60 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=MPT1 l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -20 360 0 0 {name=l14 lab=pb}
C {lab_pin.sym} 20 390 0 1 {name=l15 lab=cs}
C {lab_pin.sym} 20 360 0 1 {name=l16 lab=VDD}
T {tail unit 2 of 2, 1 uA} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MPIN l=4u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l17 lab=cs}
C {lab_pin.sym} -20 480 0 0 {name=l18 lab=INN}
C {lab_pin.sym} 20 510 0 1 {name=l19 lab=d1}
C {lab_pin.sym} 20 480 0 1 {name=l20 lab=cs}
T {w/l 4, weak inversion, 64 um2 for offset} 60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPIP l=4u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l21 lab=cs}
C {lab_pin.sym} -20 600 0 0 {name=l22 lab=INP}
C {lab_pin.sym} 20 630 0 1 {name=l23 lab=o1}
C {lab_pin.sym} 20 600 0 1 {name=l24 lab=cs}
T {matches MPIN} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MNL1 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l25 lab=x1}
C {lab_pin.sym} 480 0 0 0 {name=l26 lab=d1}
C {lab_pin.sym} 520 30 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 520 0 0 1 {name=l28 lab=VSS}
T {self-cascode bottom, narrow for headroom} 560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 120 0 0 {name=MNC1 l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 90 0 1 {name=l29 lab=d1}
C {lab_pin.sym} 480 120 0 0 {name=l30 lab=d1}
C {lab_pin.sym} 520 150 0 1 {name=l31 lab=x1}
C {lab_pin.sym} 520 120 0 1 {name=l32 lab=VSS}
T {self-cascode top, w/l 64 times the bottom} 560 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 240 0 0 {name=MNL2 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 210 0 1 {name=l33 lab=x2}
C {lab_pin.sym} 480 240 0 0 {name=l34 lab=d1}
C {lab_pin.sym} 520 270 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 520 240 0 1 {name=l36 lab=VSS}
T {matches MNL1} 560 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 360 0 0 {name=MNC2 l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 330 0 1 {name=l37 lab=o1}
C {lab_pin.sym} 480 360 0 0 {name=l38 lab=d1}
C {lab_pin.sym} 520 390 0 1 {name=l39 lab=x2}
C {lab_pin.sym} 520 360 0 1 {name=l40 lab=VSS}
T {matches MNC1} 560 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 480 0 0 {name=MND0 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 450 0 1 {name=l41 lab=y}
C {lab_pin.sym} 480 480 0 0 {name=l42 lab=o1}
C {lab_pin.sym} 520 510 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 520 480 0 1 {name=l44 lab=VSS}
T {driver unit 1 of 4, 2 uA, no systematic offset} 560 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=MNDC0 l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l45 lab=OUT}
C {lab_pin.sym} 480 600 0 0 {name=l46 lab=o1}
C {lab_pin.sym} 520 630 0 1 {name=l47 lab=y}
C {lab_pin.sym} 520 600 0 1 {name=l48 lab=VSS}
T {driver top 1 of 4, nmos ro alone is too low} 560 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 720 0 0 {name=MND1 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 690 0 1 {name=l49 lab=y}
C {lab_pin.sym} 480 720 0 0 {name=l50 lab=o1}
C {lab_pin.sym} 520 750 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 520 720 0 1 {name=l52 lab=VSS}
T {driver unit 2 of 4, 2 uA, no systematic offset} 560 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 840 0 0 {name=MNDC1 l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 810 0 1 {name=l53 lab=OUT}
C {lab_pin.sym} 480 840 0 0 {name=l54 lab=o1}
C {lab_pin.sym} 520 870 0 1 {name=l55 lab=y}
C {lab_pin.sym} 520 840 0 1 {name=l56 lab=VSS}
T {driver top 2 of 4, nmos ro alone is too low} 560 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 960 0 0 {name=MND2 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 930 0 1 {name=l57 lab=y}
C {lab_pin.sym} 480 960 0 0 {name=l58 lab=o1}
C {lab_pin.sym} 520 990 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 520 960 0 1 {name=l60 lab=VSS}
T {driver unit 3 of 4, 2 uA, no systematic offset} 560 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1080 0 0 {name=MNDC2 l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1050 0 1 {name=l61 lab=OUT}
C {lab_pin.sym} 480 1080 0 0 {name=l62 lab=o1}
C {lab_pin.sym} 520 1110 0 1 {name=l63 lab=y}
C {lab_pin.sym} 520 1080 0 1 {name=l64 lab=VSS}
T {driver top 3 of 4, nmos ro alone is too low} 560 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1200 0 0 {name=MND3 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l65 lab=y}
C {lab_pin.sym} 480 1200 0 0 {name=l66 lab=o1}
C {lab_pin.sym} 520 1230 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 520 1200 0 1 {name=l68 lab=VSS}
T {driver unit 4 of 4, 2 uA, no systematic offset} 560 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1320 0 0 {name=MNDC3 l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1290 0 1 {name=l69 lab=OUT}
C {lab_pin.sym} 480 1320 0 0 {name=l70 lab=o1}
C {lab_pin.sym} 520 1350 0 1 {name=l71 lab=y}
C {lab_pin.sym} 520 1320 0 1 {name=l72 lab=VSS}
T {driver top 4 of 4, nmos ro alone is too low} 560 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPL0 l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l74 lab=pb}
C {lab_pin.sym} 1020 30 0 1 {name=l75 lab=OUT}
C {lab_pin.sym} 1020 0 0 1 {name=l76 lab=VDD}
T {load unit 1 of 4, out follows vdd} 1060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 120 0 0 {name=MPL1 l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 90 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 980 120 0 0 {name=l78 lab=pb}
C {lab_pin.sym} 1020 150 0 1 {name=l79 lab=OUT}
C {lab_pin.sym} 1020 120 0 1 {name=l80 lab=VDD}
T {load unit 2 of 4, out follows vdd} 1060 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 240 0 0 {name=MPL2 l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 210 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 980 240 0 0 {name=l82 lab=pb}
C {lab_pin.sym} 1020 270 0 1 {name=l83 lab=OUT}
C {lab_pin.sym} 1020 240 0 1 {name=l84 lab=VDD}
T {load unit 3 of 4, out follows vdd} 1060 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 360 0 0 {name=MPL3 l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 330 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 980 360 0 0 {name=l86 lab=pb}
C {lab_pin.sym} 1020 390 0 1 {name=l87 lab=OUT}
C {lab_pin.sym} 1020 360 0 1 {name=l88 lab=VDD}
T {load unit 4 of 4, out follows vdd} 1060 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 480 0 0 {name=RZ0 w=0.5u l=80u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 450 0 1 {name=l89 lab=o1}
C {lab_pin.sym} 1000 510 0 1 {name=l90 lab=rz1}
T {nulling 1 of 2, 83 kOhm puts the zero left of the output pole} 1060 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 600 0 0 {name=RZ1 w=0.5u l=80u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 570 0 1 {name=l91 lab=rz1}
C {lab_pin.sym} 1000 630 0 1 {name=l92 lab=cz}
T {nulling 2 of 2, 83 kOhm puts the zero left of the output pole} 1060 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 720 0 0 {name=CC model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 690 0 1 {name=l93 lab=cz}
C {lab_pin.sym} 1000 750 0 1 {name=l94 lab=OUT}
T {1.5 pF, 60 degrees with 1 pF at ff_hot} 1060 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 0 0 0 {name=Cw_pb model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l95 lab=pb}
C {lab_pin.sym} 1500 30 0 1 {name=l96 lab=VSS}
T {wire estimate} 1560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 120 0 0 {name=Cw_cs model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 90 0 1 {name=l97 lab=cs}
C {lab_pin.sym} 1500 150 0 1 {name=l98 lab=VSS}
T {wire estimate} 1560 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 240 0 0 {name=Cw_d1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 210 0 1 {name=l99 lab=d1}
C {lab_pin.sym} 1500 270 0 1 {name=l100 lab=VSS}
T {wire estimate} 1560 220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 360 0 0 {name=Cw_x1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 330 0 1 {name=l101 lab=x1}
C {lab_pin.sym} 1500 390 0 1 {name=l102 lab=VSS}
T {wire estimate} 1560 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 480 0 0 {name=Cw_x2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 450 0 1 {name=l103 lab=x2}
C {lab_pin.sym} 1500 510 0 1 {name=l104 lab=VSS}
T {wire estimate} 1560 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 600 0 0 {name=Cw_o1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 570 0 1 {name=l105 lab=o1}
C {lab_pin.sym} 1500 630 0 1 {name=l106 lab=VSS}
T {wire estimate} 1560 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 720 0 0 {name=Cw_y model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 690 0 1 {name=l107 lab=y}
C {lab_pin.sym} 1500 750 0 1 {name=l108 lab=VSS}
T {wire estimate} 1560 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 840 0 0 {name=Cw_cz model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 810 0 1 {name=l109 lab=cz}
C {lab_pin.sym} 1500 870 0 1 {name=l110 lab=VSS}
T {wire estimate} 1560 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 960 0 0 {name=Cw_out model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 930 0 1 {name=l111 lab=OUT}
C {lab_pin.sym} 1500 990 0 1 {name=l112 lab=VSS}
T {wire estimate} 1560 940 0 0 0.2 0.2 {}
