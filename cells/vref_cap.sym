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
B 4 -80 -10 80 50 {}
T {vref_cap} -70 55 0 0 0.25 0.25 {}
T {@name} -70 -30 0 0 0.2 0.2 {}
L 4 -120 10 -80 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=VREF dir=inout}
T {VREF} -75 4 0 0 0.15 0.15 {}
L 4 -120 30 -80 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=VSS dir=inout}
T {VSS} -75 24 0 0 0.15 0.15 {}
