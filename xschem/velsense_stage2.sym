v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -120 -30 120 -30 {}
L 4 -120 30 120 30 {}
L 4 -120 -30 -120 30 {}
L 4 120 -30 120 30 {}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} 120 -50 0 1 0.2 0.2 {}
L 4 0 -50 0 -30 {}
T {VDD} 4 -28 0 0 0.2 0.2 {}
L 4 0 30 0 50 {}
T {VSS} 4 12 0 0 0.2 0.2 {}
L 4 -140 -10 -120 -10 {}
T {PBIAS} -115 -14 0 0 0.2 0.2 {}
L 4 -140 10 -120 10 {}
T {O1} -115 6 0 0 0.2 0.2 {}
L 4 120 -10 140 -10 {}
T {OUT} 115 -14 0 1 0.2 0.2 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
B 5 -142.5 -12.5 -137.5 -7.5 {name=PBIAS dir=in}
B 5 -142.5 7.5 -137.5 12.5 {name=O1 dir=in}
B 5 137.5 -12.5 142.5 -7.5 {name=OUT dir=out}
