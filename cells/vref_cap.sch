v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VREF}
C {iopin.sym} -400 30 0 0 {name=p2 lab=VSS}
T {output filter, two 7.6 pF cap_cmim: large enough that the 100 kHz ripple stays inside the 1% start-up band at ff_hot, 85 C and the lowest codes, small enough that R3 below the tap and the sense tree charge it within the start-up limit at ss_cold, -40 C} 60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=71u l=71u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VREF}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 120 0 0 0 {name=C2 model=cap_cmim w=71u l=71u m=1 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l3 lab=VREF}
C {lab_pin.sym} 120 30 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 0 0 0 {name=Cw_vref model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l9 lab=VREF}
C {lab_pin.sym} 480 30 0 0 {name=l10 lab=VSS}
