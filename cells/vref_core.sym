v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -10 80 230 {}
T {vref_core} -70 235 0 0 0.25 0.25 {}
T {@name} -70 -30 0 0 0.2 0.2 {}
L 4 -120 10 -80 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=VDD dir=inout}
T {VDD} -75 4 0 0 0.15 0.15 {}
L 4 -120 30 -80 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=VSS dir=inout}
T {VSS} -75 24 0 0 0.15 0.15 {}
L 4 80 10 120 10 {}
B 5 117.5 7.5 122.5 12.5 {name=PG dir=out}
T {PG} 75 4 0 1 0.15 0.15 {}
L 4 80 30 120 30 {}
B 5 117.5 27.5 122.5 32.5 {name=NG dir=out}
T {NG} 75 24 0 1 0.15 0.15 {}
L 4 80 50 120 50 {}
B 5 117.5 47.5 122.5 52.5 {name=A dir=out}
T {A} 75 44 0 1 0.15 0.15 {}
L 4 80 70 120 70 {}
B 5 117.5 67.5 122.5 72.5 {name=TAP dir=out}
T {TAP} 75 64 0 1 0.15 0.15 {}
L 4 80 90 120 90 {}
B 5 117.5 87.5 122.5 92.5 {name=E dir=out}
T {E} 75 84 0 1 0.15 0.15 {}
L 4 80 110 120 110 {}
B 5 117.5 107.5 122.5 112.5 {name=F dir=out}
T {F} 75 104 0 1 0.15 0.15 {}
L 4 80 130 120 130 {}
B 5 117.5 127.5 122.5 132.5 {name=VREF dir=out}
T {VREF} 75 124 0 1 0.15 0.15 {}
L 4 80 150 120 150 {}
B 5 117.5 147.5 122.5 152.5 {name=NBIAS dir=out}
T {NBIAS} 75 144 0 1 0.15 0.15 {}
L 4 -120 50 -80 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=SLOPE0 dir=in}
T {SLOPE0} -75 44 0 0 0.15 0.15 {}
L 4 -120 70 -80 70 {}
B 5 -122.5 67.5 -117.5 72.5 {name=SLOPE1 dir=in}
T {SLOPE1} -75 64 0 0 0.15 0.15 {}
L 4 -120 90 -80 90 {}
B 5 -122.5 87.5 -117.5 92.5 {name=SLOPE2 dir=in}
T {SLOPE2} -75 84 0 0 0.15 0.15 {}
L 4 -120 110 -80 110 {}
B 5 -122.5 107.5 -117.5 112.5 {name=SLOPE3 dir=in}
T {SLOPE3} -75 104 0 0 0.15 0.15 {}
L 4 -120 130 -80 130 {}
B 5 -122.5 127.5 -117.5 132.5 {name=MAG0 dir=in}
T {MAG0} -75 124 0 0 0.15 0.15 {}
L 4 -120 150 -80 150 {}
B 5 -122.5 147.5 -117.5 152.5 {name=MAG1 dir=in}
T {MAG1} -75 144 0 0 0.15 0.15 {}
L 4 -120 170 -80 170 {}
B 5 -122.5 167.5 -117.5 172.5 {name=MAG2 dir=in}
T {MAG2} -75 164 0 0 0.15 0.15 {}
L 4 -120 190 -80 190 {}
B 5 -122.5 187.5 -117.5 192.5 {name=MAG3 dir=in}
T {MAG3} -75 184 0 0 0.15 0.15 {}
L 4 -120 210 -80 210 {}
B 5 -122.5 207.5 -117.5 212.5 {name=MAG4 dir=in}
T {MAG4} -75 204 0 0 0.15 0.15 {}
