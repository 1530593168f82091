v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {vref_ota_n, two-stage n-input miller amplifier of the regulated cascode} -160 -460 0 0 0.5 0.5 {}
T {input stage} 240 -380 0 0 0.35 0.35 {}
T {miller compensation} 520 -420 0 0 0.35 0.35 {}
T {second stage} 700 -380 0 0 0.35 0.35 {}
T {wire loads, estimated} -100 290 0 0 0.35 0.35 {}
C {iopin.sym} -160 -300 0 1 {name=p1 lab=VDD}
C {iopin.sym} -160 240 0 1 {name=p2 lab=VSS}
C {ipin.sym} 160 -120 0 0 {name=p3 lab=INP}
C {ipin.sym} 160 -100 0 0 {name=p4 lab=INN}
C {opin.sym} 1300 -40 0 0 {name=p5 lab=OUT}
C {ipin.sym} 160 180 0 0 {name=p6 lab=NBIAS}
N -160 -300 1180 -300 {lab=VDD}
N -160 240 1180 240 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 1 {name=MNT0 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 120 0 0 {name=MNT1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail copies, 1 uA each} 20 110 0 0 0.2 0.2 {}
N 280 120 280 240 {lab=VSS}
N 420 120 420 240 {lab=VSS}
N 320 120 350 120 {lab=NBIAS}
N 350 120 380 120 {lab=NBIAS}
N 350 120 350 180 {lab=NBIAS}
C {lab_pin.sym} 350 180 0 1 {name=l1 lab=NBIAS}
N 280 -10 280 90 {lab=cs}
N 420 -10 420 90 {lab=cs}
N 280 40 420 40 {lab=cs}
C {lab_wire.sym} 330 40 0 0 {name=l2 lab=cs}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -40 0 1 {name=MNIN l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -40 0 0 {name=MNIP l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {w/l 2, high vgs leaves
the pair 0.14 V of vds} 20 -40 0 0 0.2 0.2 {}
T {matches MNIN} 490 -50 0 0 0.2 0.2 {}
N 160 -100 310 -100 {lab=INN}
N 310 -100 310 -40 {lab=INN}
N 310 -40 320 -40 {lab=INN}
N 160 -120 370 -120 {lab=INP}
N 370 -120 370 -40 {lab=INP}
N 370 -40 380 -40 {lab=INP}
N 280 -40 230 -40 {lab=VSS}
N 230 -40 230 240 {lab=VSS}
N 420 -40 470 -40 {lab=VSS}
N 470 -40 470 240 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 1 {name=MPL1 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MPL2 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {w/l 8, weak inversion keeps
the pair saturated} 20 -210 0 0 0.2 0.2 {}
T {matches MPL1, short for
a high mirror pole} 490 -230 0 0 0.2 0.2 {}
N 280 -300 280 -200 {lab=VDD}
N 420 -300 420 -200 {lab=VDD}
N 320 -200 350 -200 {lab=d1}
N 350 -200 380 -200 {lab=d1}
N 350 -200 350 -150 {lab=d1}
N 280 -150 350 -150 {lab=d1}
N 280 -170 280 -70 {lab=d1}
C {lab_wire.sym} 300 -150 0 0 {name=l3 lab=d1}
N 420 -170 420 -70 {lab=o1}
N 420 -120 600 -120 {lab=o1}
C {lab_wire.sym} 500 -120 0 0 {name=l4 lab=o1}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -200 0 1 {name=MPD0 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -200 0 0 {name=MPD1 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -200 0 1 {name=MPD2 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -200 0 0 {name=MPD3 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {driver units, 2 uA each,
no systematic offset} 1240 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 120 0 1 {name=MNL0 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 120 0 0 {name=MNL1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 120 0 1 {name=MNL2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 120 0 0 {name=MNL3 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {load copies, saturated
down to 0.15 V} 1240 100 0 0 0.2 0.2 {}
N 700 -300 700 -200 {lab=VDD}
N 840 -300 840 -200 {lab=VDD}
N 1040 -300 1040 -200 {lab=VDD}
N 1180 -300 1180 -200 {lab=VDD}
N 700 120 700 240 {lab=VSS}
N 840 120 840 240 {lab=VSS}
N 1040 120 1040 240 {lab=VSS}
N 1180 120 1180 240 {lab=VSS}
N 700 -170 700 90 {lab=OUT}
N 840 -170 840 90 {lab=OUT}
N 1040 -170 1040 90 {lab=OUT}
N 1180 -170 1180 90 {lab=OUT}
N 680 -40 700 -40 {lab=OUT}
N 700 -40 840 -40 {lab=OUT}
N 840 -40 1040 -40 {lab=OUT}
N 1040 -40 1180 -40 {lab=OUT}
N 1180 -40 1300 -40 {lab=OUT}
N 740 -200 770 -200 {lab=o1}
N 770 -200 800 -200 {lab=o1}
N 770 -200 770 -140 {lab=o1}
C {lab_pin.sym} 770 -140 0 1 {name=l5 lab=o1}
N 1080 -200 1110 -200 {lab=o1}
N 1110 -200 1140 -200 {lab=o1}
N 1110 -200 1110 -140 {lab=o1}
C {lab_pin.sym} 1110 -140 0 1 {name=l6 lab=o1}
N 740 120 770 120 {lab=NBIAS}
N 770 120 800 120 {lab=NBIAS}
N 770 120 770 180 {lab=NBIAS}
C {lab_pin.sym} 770 180 0 1 {name=l7 lab=NBIAS}
N 1080 120 1110 120 {lab=NBIAS}
N 1110 120 1140 120 {lab=NBIAS}
N 1110 120 1110 180 {lab=NBIAS}
C {lab_pin.sym} 1110 180 0 1 {name=l8 lab=NBIAS}
C {sg13g2_pr/rppd.sym} 600 -90 0 0 {name=RZ w=0.5u l=60u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 600 10 0 0 {name=CC model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
T {31 kOhm nulling, zero
left of the output pole} 490 100 0 0 0.2 0.2 {}
T {0.5 pF, mirror pole above
twice the crossover} 490 150 0 0 0.2 0.2 {}
N 600 -60 600 -20 {lab=cz}
C {lab_wire.sym} 600 -40 0 0 {name=l9 lab=cz}
N 600 40 600 60 {lab=OUT}
N 600 60 680 60 {lab=OUT}
N 680 60 680 -40 {lab=OUT}
C {sg13g2_pr/cap_cpara.sym} 0 380 0 0 {name=Cw_cs model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 100 380 0 0 {name=Cw_d1 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 200 380 0 0 {name=Cw_o1 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 300 380 0 0 {name=Cw_cz model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 400 380 0 0 {name=Cw_out model=cparasitic C=10f spiceprefix=X}
N -100 240 -100 410 {lab=VSS}
N -100 410 400 410 {lab=VSS}
C {lab_pin.sym} 0 350 0 0 {name=l10 lab=cs}
C {lab_pin.sym} 100 350 0 0 {name=l11 lab=d1}
C {lab_pin.sym} 200 350 0 0 {name=l12 lab=o1}
C {lab_pin.sym} 300 350 0 0 {name=l13 lab=cz}
C {lab_pin.sym} 400 350 0 0 {name=l14 lab=OUT}
