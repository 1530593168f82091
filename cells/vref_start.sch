v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {vref_start, start-up injector of the core} -260 -640 0 0 0.5 0.5 {}
T {replica} 160 -560 0 0 0.35 0.35 {}
T {comparator and keeper} 520 -560 0 0 0.35 0.35 {}
T {release flag and injector} 940 -560 0 0 0.35 0.35 {}
T {wire loads, estimated} -100 420 0 0 0.35 0.35 {}
C {iopin.sym} -160 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} -160 300 0 1 {name=p2 lab=VSS}
C {iopin.sym} 60 -300 0 1 {name=p3 lab=PG}
C {ipin.sym} 60 200 0 0 {name=p4 lab=A}
N -160 -400 1160 -400 {lab=VDD}
N -160 300 1160 300 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MPR l=26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica bias, near 0.2 of the m1
density at ss_cold once released} 100 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -300 0 0 {name=MPH l=26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {added while injecting, lifts the
replica to near 0.4 for the release} 100 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -180 0 0 {name=MSW l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {switch, on while injecting,
long to soften the release step} 240 -140 0 0 0.2 0.2 {}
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
N 260 200 520 200 {lab=r}
N 290 200 290 120 {lab=r}
N 290 120 220 120 {lab=r}
C {lab_wire.sym} 400 200 0 0 {name=l4 lab=r}
N 220 200 220 300 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 200 0 0 {name=MSR l=11u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MR, copies
the replica current} 480 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -300 0 1 {name=MPM l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror diode, long for
matching near 30 nA} 480 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -300 0 0 {name=MPO l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MPM, sources the
replica current into s} 480 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 200 0 0 {name=MSA l=11u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of m1, pulls s low once it outruns
the replica and the keeper, so the injecting
state has no solution at the operating point} 640 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -300 0 1 {name=MKEEP0 l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -220 0 1 {name=MKEEP1 l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -140 0 1 {name=MKEEP2 l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -60 0 1 {name=MKEEP3 l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {keeper stack of 4, about 25 nA,
holds s high with no core current} 720 -500 0 0 0.2 0.2 {}
N 560 -400 560 -300 {lab=VDD}
N 700 -400 700 -300 {lab=VDD}
N 600 -300 630 -300 {lab=m}
N 630 -300 660 -300 {lab=m}
N 630 -300 630 -240 {lab=m}
N 560 -240 630 -240 {lab=m}
N 560 -270 560 170 {lab=m}
C {lab_wire.sym} 560 -60 0 0 {name=l5 lab=m}
N 560 200 560 300 {lab=VSS}
N 700 -270 700 170 {lab=s}
N 700 200 700 300 {lab=VSS}
N 660 200 630 200 {lab=A}
C {lab_pin.sym} 630 200 0 0 {name=l6 lab=A}
N 840 -400 840 -330 {lab=VDD}
N 840 -270 840 -250 {lab=k1}
C {lab_wire.sym} 840 -260 0 0 {name=l7 lab=k1}
N 840 -190 840 -170 {lab=k2}
C {lab_wire.sym} 840 -180 0 0 {name=l8 lab=k2}
N 840 -110 840 -90 {lab=k3}
C {lab_wire.sym} 840 -100 0 0 {name=l9 lab=k3}
N 840 -300 800 -300 {lab=VDD}
N 840 -220 800 -220 {lab=VDD}
N 840 -140 800 -140 {lab=VDD}
N 840 -60 800 -60 {lab=VDD}
N 800 -400 800 -60 {lab=VDD}
N 880 -300 910 -300 {lab=VSS}
N 880 -220 910 -220 {lab=VSS}
N 880 -140 910 -140 {lab=VSS}
N 880 -60 910 -60 {lab=VSS}
N 910 -300 910 300 {lab=VSS}
N 840 -30 840 0 {lab=s}
N 700 0 840 0 {lab=s}
N 840 0 840 40 {lab=s}
C {lab_pin.sym} 840 40 0 1 {name=l10 lab=s}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -100 0 0 {name=MIP l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 40 0 0 {name=MIN l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter, long for a slow
edge, s idles at a rail} 1010 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 200 0 0 {name=MINJ l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {injector, weak so the ota_p output overrides
it near the operating point, strong enough to
lift the core out of its resistor-only state
at ss_cold on slow supply ramps} 940 330 0 0 0.2 0.2 {}
N 940 -30 940 200 {lab=s}
N 940 200 960 200 {lab=s}
C {lab_pin.sym} 940 -30 0 0 {name=l11 lab=s}
N 940 -30 1090 -30 {lab=s}
N 1120 -100 1090 -100 {lab=s}
N 1090 -100 1090 40 {lab=s}
N 1090 40 1120 40 {lab=s}
N 1160 -400 1160 -100 {lab=VDD}
N 1160 40 1160 300 {lab=VSS}
N 1160 -70 1160 10 {lab=sb}
N 1160 -30 1220 -30 {lab=sb}
C {lab_pin.sym} 1220 -30 0 1 {name=l12 lab=sb}
N 1000 200 1000 300 {lab=VSS}
N 1000 170 1000 120 {lab=PG}
C {lab_pin.sym} 1000 120 0 1 {name=l13 lab=PG}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -100 0 0 {name=MPU l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {trim gate rail to VDD while
injecting, so the trim switches
conduct before the core starts} 1380 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 -100 0 0 {name=l19 lab=sb}
N 1360 -130 1360 -160 {lab=VDD}
C {lab_pin.sym} 1360 -160 0 1 {name=l20 lab=VDD}
N 1360 -100 1400 -100 {lab=VDD}
C {lab_pin.sym} 1400 -100 0 1 {name=l21 lab=VDD}
N 1360 -70 1360 -20 {lab=VTRIM}
C {iopin.sym} 1360 -20 0 0 {name=p5 lab=VTRIM}
