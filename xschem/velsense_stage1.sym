v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -120 -40 120 -40 {}
L 4 -120 40 120 40 {}
L 4 -120 -40 -120 40 {}
L 4 120 -40 120 40 {}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} 120 -60 0 1 0.2 0.2 {}
L 4 0 -60 0 -40 {}
T {VDD} 4 -38 0 0 0.2 0.2 {}
L 4 0 40 0 60 {}
T {VSS} 4 22 0 0 0.2 0.2 {}
L 4 -140 -20 -120 -20 {}
T {PBIAS} -115 -24 0 0 0.2 0.2 {}
L 4 -140 0 -120 0 {}
T {VP} -115 -4 0 0 0.2 0.2 {}
L 4 -140 20 -120 20 {}
T {VN} -115 16 0 0 0.2 0.2 {}
L 4 120 -20 140 -20 {}
T {O1} 115 -24 0 1 0.2 0.2 {}
L 4 120 0 140 0 {}
T {MIR} 115 -4 0 1 0.2 0.2 {}
L 4 120 20 140 20 {}
T {TAIL} 115 16 0 1 0.2 0.2 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
B 5 -142.5 -22.5 -137.5 -17.5 {name=PBIAS dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=VP dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=VN dir=in}
B 5 137.5 -22.5 142.5 -17.5 {name=O1 dir=out}
B 5 137.5 -2.5 142.5 2.5 {name=MIR dir=inout}
B 5 137.5 17.5 142.5 22.5 {name=TAIL dir=inout}
