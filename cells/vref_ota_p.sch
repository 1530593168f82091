v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {vref_ota_p, two-stage p-input miller amplifier of loop 1} -160 -560 0 0 0.5 0.5 {}
T {bias} -20 -480 0 0 0.35 0.35 {}
T {input stage} 240 -480 0 0 0.35 0.35 {}
T {miller compensation} 600 -120 0 0 0.35 0.35 {}
T {starve pull-downs} 860 -110 0 0 0.35 0.35 {}
T {second stage} 1140 -480 0 0 0.35 0.35 {}
T {wire loads, estimated} -100 290 0 0 0.35 0.35 {}
C {iopin.sym} -160 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} -160 240 0 1 {name=p2 lab=VSS}
C {ipin.sym} 160 -60 0 0 {name=p3 lab=INP}
C {ipin.sym} 160 -140 0 0 {name=p4 lab=INN}
C {opin.sym} 1720 -140 0 0 {name=p5 lab=OUT}
C {ipin.sym} -160 120 0 0 {name=p6 lab=NBIAS}
N -160 -400 1600 -400 {lab=VDD}
N -160 240 1660 240 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 120 0 0 {name=MNB l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of the core
bias diode, 0.5 uA} -150 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -300 0 1 {name=MPB l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bias unit, wide and long,
saturated at 0.2 V} -150 -250 0 0 0.2 0.2 {}
N -160 120 0 120 {lab=NBIAS}
N 40 120 40 240 {lab=VSS}
N 40 -400 40 -300 {lab=VDD}
N 40 -270 40 90 {lab=pb}
N 80 -300 140 -300 {lab=pb}
N 100 -300 100 -220 {lab=pb}
N 40 -220 100 -220 {lab=pb}
C {lab_pin.sym} 140 -300 0 1 {name=l1 lab=pb}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 1 {name=MPT0 l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MPT1 l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail units, 1 uA each} 480 -330 0 0 0.2 0.2 {}
N 280 -400 280 -300 {lab=VDD}
N 420 -400 420 -300 {lab=VDD}
N 320 -300 350 -300 {lab=pb}
N 350 -300 380 -300 {lab=pb}
N 350 -300 350 -260 {lab=pb}
C {lab_pin.sym} 350 -260 0 1 {name=l2 lab=pb}
N 280 -270 280 -140 {lab=cs}
N 420 -270 420 -140 {lab=cs}
N 280 -220 420 -220 {lab=cs}
C {lab_wire.sym} 330 -220 0 0 {name=l3 lab=cs}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -140 0 0 {name=MPIN l=4u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -140 0 0 {name=MPIP l=4u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {w/l 4, weak inversion,
64 um2 for offset, well
on the common source} 90 -215 0 0 0.2 0.2 {}
T {matches MPIN} 480 -150 0 0 0.2 0.2 {}
N 160 -140 240 -140 {lab=INN}
N 160 -60 360 -60 {lab=INP}
N 360 -60 360 -140 {lab=INP}
N 360 -140 380 -140 {lab=INP}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 1 {name=MNL1 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 20 0 1 {name=MNC1 l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 120 0 0 {name=MNL2 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 20 0 0 {name=MNC2 l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 20 0 0 {name=MNS1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 20 0 0 {name=MNS2 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {self-cascode top,
w/l 64 times the bottom} 110 0 0 0 0.2 0.2 {}
T {self-cascode bottom,
narrow for headroom} 110 100 0 0 0.2 0.2 {}
T {matches MNC1} 480 0 0 0 0.2 0.2 {}
T {matches MNL1} 480 100 0 0 0.2 0.2 {}
N 280 -110 280 -10 {lab=d1}
N 280 -40 350 -40 {lab=d1}
N 350 -40 350 120 {lab=d1}
N 320 20 350 20 {lab=d1}
N 350 20 380 20 {lab=d1}
N 320 120 350 120 {lab=d1}
N 350 120 380 120 {lab=d1}
C {lab_wire.sym} 320 -40 0 0 {name=l4 lab=d1}
N 280 50 280 90 {lab=x1}
C {lab_wire.sym} 280 70 0 0 {name=l5 lab=x1}
N 280 20 230 20 {lab=VSS}
N 230 20 230 240 {lab=VSS}
N 280 120 280 240 {lab=VSS}
N 420 50 420 90 {lab=x2}
C {lab_wire.sym} 420 70 0 0 {name=l6 lab=x2}
N 420 20 470 20 {lab=VSS}
N 470 20 470 240 {lab=VSS}
N 420 120 420 240 {lab=VSS}
N 420 -110 420 -10 {lab=o1}
N 420 -60 640 -60 {lab=o1}
C {lab_wire.sym} 500 -60 0 0 {name=l7 lab=o1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 120 0 1 {name=MND0 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 20 0 1 {name=MNDC0 l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 120 0 0 {name=MND1 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 20 0 0 {name=MNDC1 l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 120 0 1 {name=MND2 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 20 0 1 {name=MNDC2 l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 120 0 0 {name=MND3 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 20 0 0 {name=MNDC3 l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -300 0 1 {name=MPL0 l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -300 0 0 {name=MPL1 l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -300 0 1 {name=MPL2 l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -300 0 0 {name=MPL3 l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {load units, out follows vdd} 1700 -330 0 0 0.2 0.2 {}
T {driver tops, nmos ro
alone is too low} 1700 0 0 0 0.2 0.2 {}
T {driver units, 2 uA each,
no systematic offset} 1700 100 0 0 0.2 0.2 {}
N 1140 -400 1140 -300 {lab=VDD}
N 1280 -400 1280 -300 {lab=VDD}
N 1460 -400 1460 -300 {lab=VDD}
N 1600 -400 1600 -300 {lab=VDD}
N 1180 -300 1210 -300 {lab=pb}
N 1210 -300 1240 -300 {lab=pb}
N 1210 -300 1210 -240 {lab=pb}
C {lab_pin.sym} 1210 -240 0 1 {name=l8 lab=pb}
N 1500 -300 1530 -300 {lab=pb}
N 1530 -300 1560 -300 {lab=pb}
N 1530 -300 1530 -240 {lab=pb}
C {lab_pin.sym} 1530 -240 0 1 {name=l9 lab=pb}
N 1140 -270 1140 -10 {lab=OUT}
N 1280 -270 1280 -10 {lab=OUT}
N 1460 -270 1460 -10 {lab=OUT}
N 1600 -270 1600 -10 {lab=OUT}
N 800 -140 1140 -140 {lab=OUT}
N 1140 -140 1280 -140 {lab=OUT}
N 1280 -140 1460 -140 {lab=OUT}
N 1460 -140 1600 -140 {lab=OUT}
N 1600 -140 1720 -140 {lab=OUT}
N 1180 20 1210 20 {lab=o1}
N 1210 20 1240 20 {lab=o1}
N 1180 120 1210 120 {lab=o1}
N 1210 120 1240 120 {lab=o1}
N 1210 20 1210 120 {lab=o1}
N 1210 20 1210 -40 {lab=o1}
C {lab_pin.sym} 1210 -40 0 1 {name=l10 lab=o1}
N 1500 20 1530 20 {lab=o1}
N 1530 20 1560 20 {lab=o1}
N 1500 120 1530 120 {lab=o1}
N 1530 120 1560 120 {lab=o1}
N 1530 20 1530 120 {lab=o1}
N 1530 20 1530 -40 {lab=o1}
C {lab_pin.sym} 1530 -40 0 1 {name=l11 lab=o1}
N 1140 50 1140 90 {lab=y}
N 1280 50 1280 90 {lab=y}
N 1460 50 1460 90 {lab=y}
N 1600 50 1600 90 {lab=y}
N 1140 70 1280 70 {lab=y}
N 1280 70 1460 70 {lab=y}
N 1460 70 1600 70 {lab=y}
C {lab_wire.sym} 1310 70 0 0 {name=l12 lab=y}
N 1140 20 1060 20 {lab=VSS}
N 1060 20 1060 240 {lab=VSS}
N 1280 20 1340 20 {lab=VSS}
N 1340 20 1340 240 {lab=VSS}
N 1460 20 1400 20 {lab=VSS}
N 1400 20 1400 240 {lab=VSS}
N 1600 20 1660 20 {lab=VSS}
N 1660 20 1660 240 {lab=VSS}
N 1140 120 1140 240 {lab=VSS}
N 1280 120 1280 240 {lab=VSS}
N 1460 120 1460 240 {lab=VSS}
N 1600 120 1600 240 {lab=VSS}
C {sg13g2_pr/rppd.sym} 640 -30 0 0 {name=RZ0 w=0.5u l=60u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 640 60 0 0 {name=RZ1 w=0.5u l=60u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 800 60 2 1 {name=CC model=cap_cmim w=49u l=49u m=1 spiceprefix=X}
T {nulling in two segments,
63 kOhm puts the zero
below the crossover} 580 140 0 0 0.2 0.2 {}
T {3.6 pF, keeps 57 deg at ss,
-40 C with bcs passives} 780 140 0 0 0.2 0.2 {}
N 640 0 640 30 {lab=rz1}
C {lab_wire.sym} 640 15 0 0 {name=l13 lab=rz1}
N 640 90 640 120 {lab=cz}
N 640 120 800 120 {lab=cz}
N 800 90 800 120 {lab=cz}
C {lab_wire.sym} 720 120 0 0 {name=l14 lab=cz}
N 800 30 800 -140 {lab=OUT}
C {sg13g2_pr/cap_cpara.sym} 0 380 0 0 {name=Cw_pb model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 100 380 0 0 {name=Cw_cs model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 200 380 0 0 {name=Cw_d1 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 300 380 0 0 {name=Cw_x1 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 400 380 0 0 {name=Cw_x2 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 500 380 0 0 {name=Cw_o1 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 600 380 0 0 {name=Cw_y model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 700 380 0 0 {name=Cw_cz model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 800 380 0 0 {name=Cw_out model=cparasitic C=10f spiceprefix=X}
N -100 240 -100 410 {lab=VSS}
N -100 410 800 410 {lab=VSS}
C {lab_pin.sym} 0 350 0 0 {name=l15 lab=pb}
C {lab_pin.sym} 100 350 0 0 {name=l16 lab=cs}
C {lab_pin.sym} 200 350 0 0 {name=l17 lab=d1}
C {lab_pin.sym} 300 350 0 0 {name=l18 lab=x1}
C {lab_pin.sym} 400 350 0 0 {name=l19 lab=x2}
C {lab_pin.sym} 500 350 0 0 {name=l20 lab=o1}
C {lab_pin.sym} 600 350 0 0 {name=l21 lab=y}
C {lab_pin.sym} 700 350 0 0 {name=l22 lab=cz}
C {lab_pin.sym} 800 350 0 0 {name=l23 lab=OUT}
T {matched, 15 nA from the bias,
let pg rise when a high
node a starves the pair} 860 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 20 0 0 {name=l24 lab=NBIAS}
C {lab_pin.sym} 980 20 0 0 {name=l25 lab=NBIAS}
C {lab_pin.sym} 920 -10 0 1 {name=l26 lab=d1}
C {lab_pin.sym} 1020 -10 0 1 {name=l27 lab=o1}
N 920 20 920 240 {lab=VSS}
N 1020 20 1020 240 {lab=VSS}
