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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNT0 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=cs}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=NBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {tail copy 1 of 2, 1 uA} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MNT1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l5 lab=cs}
C {lab_pin.sym} -20 120 0 0 {name=l6 lab=NBIAS}
C {lab_pin.sym} 20 150 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 120 0 1 {name=l8 lab=VSS}
T {tail copy 2 of 2, 1 uA} 60 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MNIN l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l9 lab=d1}
C {lab_pin.sym} -20 240 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 20 270 0 1 {name=l11 lab=cs}
C {lab_pin.sym} 20 240 0 1 {name=l12 lab=VSS}
T {w/l 2, high vgs leaves the pair 0.14 V of vds} 60 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=MNIP l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l13 lab=o1}
C {lab_pin.sym} -20 360 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 20 390 0 1 {name=l15 lab=cs}
C {lab_pin.sym} 20 360 0 1 {name=l16 lab=VSS}
T {matches MNIN} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MPL1 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -20 480 0 0 {name=l18 lab=d1}
C {lab_pin.sym} 20 510 0 1 {name=l19 lab=d1}
C {lab_pin.sym} 20 480 0 1 {name=l20 lab=VDD}
T {w/l 8, weak inversion keeps the pair saturated} 60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPL2 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l22 lab=d1}
C {lab_pin.sym} 20 630 0 1 {name=l23 lab=o1}
C {lab_pin.sym} 20 600 0 1 {name=l24 lab=VDD}
T {matches MPL1, short for a high mirror pole} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MPD0 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 480 0 0 0 {name=l26 lab=o1}
C {lab_pin.sym} 520 30 0 1 {name=l27 lab=OUT}
C {lab_pin.sym} 520 0 0 1 {name=l28 lab=VDD}
T {driver unit 1 of 4, 2 uA, no systematic offset} 560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 120 0 0 {name=MPD1 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 90 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 480 120 0 0 {name=l30 lab=o1}
C {lab_pin.sym} 520 150 0 1 {name=l31 lab=OUT}
C {lab_pin.sym} 520 120 0 1 {name=l32 lab=VDD}
T {driver unit 2 of 4, 2 uA, no systematic offset} 560 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 240 0 0 {name=MPD2 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 210 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 480 240 0 0 {name=l34 lab=o1}
C {lab_pin.sym} 520 270 0 1 {name=l35 lab=OUT}
C {lab_pin.sym} 520 240 0 1 {name=l36 lab=VDD}
T {driver unit 3 of 4, 2 uA, no systematic offset} 560 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 360 0 0 {name=MPD3 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 330 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 480 360 0 0 {name=l38 lab=o1}
C {lab_pin.sym} 520 390 0 1 {name=l39 lab=OUT}
C {lab_pin.sym} 520 360 0 1 {name=l40 lab=VDD}
T {driver unit 4 of 4, 2 uA, no systematic offset} 560 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 480 0 0 {name=MNL0 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 450 0 1 {name=l41 lab=OUT}
C {lab_pin.sym} 480 480 0 0 {name=l42 lab=NBIAS}
C {lab_pin.sym} 520 510 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 520 480 0 1 {name=l44 lab=VSS}
T {load copy 1 of 4, saturated down to 0.15 V} 560 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=MNL1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l45 lab=OUT}
C {lab_pin.sym} 480 600 0 0 {name=l46 lab=NBIAS}
C {lab_pin.sym} 520 630 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 520 600 0 1 {name=l48 lab=VSS}
T {load copy 2 of 4, saturated down to 0.15 V} 560 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 720 0 0 {name=MNL2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 690 0 1 {name=l49 lab=OUT}
C {lab_pin.sym} 480 720 0 0 {name=l50 lab=NBIAS}
C {lab_pin.sym} 520 750 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 520 720 0 1 {name=l52 lab=VSS}
T {load copy 3 of 4, saturated down to 0.15 V} 560 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 840 0 0 {name=MNL3 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 810 0 1 {name=l53 lab=OUT}
C {lab_pin.sym} 480 840 0 0 {name=l54 lab=NBIAS}
C {lab_pin.sym} 520 870 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 520 840 0 1 {name=l56 lab=VSS}
T {load copy 4 of 4, saturated down to 0.15 V} 560 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=RZ w=0.5u l=60u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 1 {name=l57 lab=o1}
C {lab_pin.sym} 1000 30 0 1 {name=l58 lab=cz}
T {31 kOhm nulling, zero left of the output pole} 1060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 120 0 0 {name=CC model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 90 0 1 {name=l59 lab=cz}
C {lab_pin.sym} 1000 150 0 1 {name=l60 lab=OUT}
T {0.5 pF, mirror pole above twice the crossover} 1060 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 240 0 0 {name=Cw_cs model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 210 0 1 {name=l61 lab=cs}
C {lab_pin.sym} 1000 270 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 360 0 0 {name=Cw_d1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 330 0 1 {name=l63 lab=d1}
C {lab_pin.sym} 1000 390 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 480 0 0 {name=Cw_o1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 450 0 1 {name=l65 lab=o1}
C {lab_pin.sym} 1000 510 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 600 0 0 {name=Cw_cz model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 570 0 1 {name=l67 lab=cz}
C {lab_pin.sym} 1000 630 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 720 0 0 {name=Cw_out model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 690 0 1 {name=l69 lab=OUT}
C {lab_pin.sym} 1000 750 0 1 {name=l70 lab=VSS}
