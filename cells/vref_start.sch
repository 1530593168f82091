v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {vref_start, start-up injector of the core} -260 -640 0 0 0.5 0.5 {}
T {replica} 160 -560 0 0 0.35 0.35 {}
T {comparator and keeper} 480 -560 0 0 0.35 0.35 {}
T {release flag and injector} 900 -560 0 0 0.35 0.35 {}
T {wire loads, estimated} -100 420 0 0 0.35 0.35 {}
C {iopin.sym} -160 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} -160 300 0 1 {name=p2 lab=VSS}
C {iopin.sym} 60 -300 0 1 {name=p3 lab=PG}
C {ipin.sym} 60 200 0 0 {name=p4 lab=A}
N -160 -400 1120 -400 {lab=VDD}
N -160 300 1120 300 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MPR l=26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica bias, near 0.2 of the m1
density at ss_cold once released} 100 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -300 0 0 {name=MPH l=26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {added while injecting, lifts the
replica to near 0.4 for the release} 100 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -180 0 0 {name=MSW l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {switch, on while injecting,
long to soften the release step} 470 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 200 0 1 {name=MR l=11u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of m1 at its length,
so the densities compare} 20 330 0 0 0.2 0.2 {}
N 60 -300 180 -300 {lab=PG}
N 220 -400 220 -300 {lab=VDD}
N 400 -400 400 -300 {lab=VDD}
N 360 -300 330 -300 {lab=PG}
C {lab_pin.sym} 330 -300 0 0 {name=l1 lab=PG}
N 400 -270 400 -210 {lab=h}
C {lab_wire.sym} 400 -240 0 0 {name=l2 lab=h}
N 400 -180 450 -180 {lab=VDD}
N 450 -180 450 -400 {lab=VDD}
N 360 -180 330 -180 {lab=sb}
C {lab_pin.sym} 330 -180 0 0 {name=l3 lab=sb}
N 220 -270 220 170 {lab=r}
N 400 -150 400 -100 {lab=r}
N 400 -100 220 -100 {lab=r}
N 260 200 480 200 {lab=r}
N 290 200 290 120 {lab=r}
N 290 120 220 120 {lab=r}
C {lab_wire.sym} 400 200 0 0 {name=l4 lab=r}
N 220 200 220 300 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MSR l=11u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MR, copies
the replica current} 440 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -300 0 1 {name=MPM l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror diode, long for
matching near 30 nA} 440 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -300 0 0 {name=MPO l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MPM, sources the
replica current into s} 440 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 0 {name=MSA l=11u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of m1, pulls s low once it outruns
the replica and the keeper, so the injecting
state has no solution at the operating point} 600 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -300 0 1 {name=MKEEP0 l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -220 0 1 {name=MKEEP1 l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -140 0 1 {name=MKEEP2 l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -60 0 1 {name=MKEEP3 l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {keeper stack of 4, about 25 nA,
holds s high with no core current} 680 -500 0 0 0.2 0.2 {}
N 520 -400 520 -300 {lab=VDD}
N 660 -400 660 -300 {lab=VDD}
N 560 -300 590 -300 {lab=m}
N 590 -300 620 -300 {lab=m}
N 590 -300 590 -240 {lab=m}
N 520 -240 590 -240 {lab=m}
N 520 -270 520 170 {lab=m}
C {lab_wire.sym} 520 -60 0 0 {name=l5 lab=m}
N 520 200 520 300 {lab=VSS}
N 660 -270 660 170 {lab=s}
N 660 200 660 300 {lab=VSS}
N 620 200 590 200 {lab=A}
C {lab_pin.sym} 590 200 0 0 {name=l6 lab=A}
N 800 -400 800 -330 {lab=VDD}
N 800 -270 800 -250 {lab=k1}
C {lab_wire.sym} 800 -260 0 0 {name=l7 lab=k1}
N 800 -190 800 -170 {lab=k2}
C {lab_wire.sym} 800 -180 0 0 {name=l8 lab=k2}
N 800 -110 800 -90 {lab=k3}
C {lab_wire.sym} 800 -100 0 0 {name=l9 lab=k3}
N 800 -300 760 -300 {lab=VDD}
N 800 -220 760 -220 {lab=VDD}
N 800 -140 760 -140 {lab=VDD}
N 800 -60 760 -60 {lab=VDD}
N 760 -400 760 -60 {lab=VDD}
N 840 -300 870 -300 {lab=VSS}
N 840 -220 870 -220 {lab=VSS}
N 840 -140 870 -140 {lab=VSS}
N 840 -60 870 -60 {lab=VSS}
N 870 -300 870 300 {lab=VSS}
N 800 -30 800 0 {lab=s}
N 660 0 800 0 {lab=s}
N 800 0 800 40 {lab=s}
C {lab_pin.sym} 800 40 0 1 {name=l10 lab=s}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -100 0 0 {name=MIP l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 40 0 0 {name=MIN l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter, long for a slow
edge, s idles at a rail} 970 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 200 0 0 {name=MINJ l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {injector, long and weak so the ota_p
output overrides it near the operating point} 900 330 0 0 0.2 0.2 {}
N 900 -30 900 200 {lab=s}
N 900 200 920 200 {lab=s}
C {lab_pin.sym} 900 -30 0 0 {name=l11 lab=s}
N 900 -30 1050 -30 {lab=s}
N 1080 -100 1050 -100 {lab=s}
N 1050 -100 1050 40 {lab=s}
N 1050 40 1080 40 {lab=s}
N 1120 -400 1120 -100 {lab=VDD}
N 1120 40 1120 300 {lab=VSS}
N 1120 -70 1120 10 {lab=sb}
N 1120 -30 1180 -30 {lab=sb}
C {lab_pin.sym} 1180 -30 0 1 {name=l12 lab=sb}
N 960 200 960 300 {lab=VSS}
N 960 170 960 120 {lab=PG}
C {lab_pin.sym} 960 120 0 1 {name=l13 lab=PG}
C {sg13g2_pr/cap_cpara.sym} 0 520 0 0 {name=Cw_r model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 100 520 0 0 {name=Cw_h model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 200 520 0 0 {name=Cw_m model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 300 520 0 0 {name=Cw_s model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 400 520 0 0 {name=Cw_sb model=cparasitic C=5f spiceprefix=X}
N -100 300 -100 550 {lab=VSS}
N -100 550 400 550 {lab=VSS}
C {lab_pin.sym} 0 490 0 0 {name=l14 lab=r}
C {lab_pin.sym} 100 490 0 0 {name=l15 lab=h}
C {lab_pin.sym} 200 490 0 0 {name=l16 lab=m}
C {lab_pin.sym} 300 490 0 0 {name=l17 lab=s}
C {lab_pin.sym} 400 490 0 0 {name=l18 lab=sb}
