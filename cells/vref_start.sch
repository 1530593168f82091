v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 30 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 60 0 0 {name=p3 lab=PG}
C {ipin.sym} -400 90 0 0 {name=p4 lab=A}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MKEEP l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=s}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {weak keeper, holds s high in the zero-current state} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MSENSE l=6u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l5 lab=s}
C {lab_pin.sym} -20 120 0 0 {name=l6 lab=A}
C {lab_pin.sym} 20 150 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 120 0 1 {name=l8 lab=VSS}
T {copy of M1, releases once the diode conducts} 60 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MINJ l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l9 lab=PG}
C {lab_pin.sym} -20 240 0 0 {name=l10 lab=s}
C {lab_pin.sym} 20 270 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 240 0 1 {name=l12 lab=VSS}
T {injector, pulls the mirror gates down} 60 220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 0 0 0 {name=Cw_s model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l13 lab=s}
C {lab_pin.sym} 200 30 0 0 {name=l14 lab=VSS}
