v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -120 -80 120 -80 {}
L 4 -120 80 120 80 {}
L 4 -120 -80 -120 80 {}
L 4 120 -80 120 80 {}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} 120 -100 0 1 0.2 0.2 {}
L 4 0 -100 0 -80 {}
T {VDD} 4 -78 0 0 0.2 0.2 {}
L 4 0 80 0 100 {}
T {VSS} 4 62 0 0 0.2 0.2 {}
L 4 -140 -60 -120 -60 {}
T {INP} -115 -64 0 0 0.2 0.2 {}
L 4 -140 -40 -120 -40 {}
T {INN} -115 -44 0 0 0.2 0.2 {}
L 4 -140 -20 -120 -20 {}
T {VREF} -115 -24 0 0 0.2 0.2 {}
L 4 120 -60 140 -60 {}
T {VP} 115 -64 0 1 0.2 0.2 {}
L 4 120 -40 140 -40 {}
T {VN} 115 -44 0 1 0.2 0.2 {}
L 4 120 -20 140 -20 {}
T {OUT} 115 -24 0 1 0.2 0.2 {}
L 4 -140 0 -120 0 {}
T {ENA} -115 -4 0 0 0.2 0.2 {}
L 4 -140 20 -120 20 {}
T {ENB} -115 16 0 0 0.2 0.2 {}
L 4 -140 40 -120 40 {}
T {RUNA} -115 36 0 0 0.2 0.2 {}
L 4 -140 60 -120 60 {}
T {RUNB} -115 56 0 0 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -142.5 -62.5 -137.5 -57.5 {name=INP dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=INN dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=VREF dir=in}
B 5 137.5 -62.5 142.5 -57.5 {name=VP dir=out}
B 5 137.5 -42.5 142.5 -37.5 {name=VN dir=out}
B 5 137.5 -22.5 142.5 -17.5 {name=OUT dir=inout}
B 5 -142.5 -2.5 -137.5 2.5 {name=ENA dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=ENB dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=RUNA dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=RUNB dir=in}
