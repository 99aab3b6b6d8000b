v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -120 -90 120 -90 {}
L 4 -120 110 120 110 {}
L 4 -120 -90 -120 110 {}
L 4 120 -90 120 110 {}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} 120 -110 0 1 0.2 0.2 {}
L 4 0 -110 0 -90 {}
T {VDD} 4 -88 0 0 0.2 0.2 {}
L 4 0 110 0 130 {}
T {VSS} 4 92 0 0 0.2 0.2 {}
L 4 -140 -70 -120 -70 {}
T {EN} -115 -74 0 0 0.2 0.2 {}
L 4 120 -70 140 -70 {}
T {IBIAS} 115 -74 0 1 0.2 0.2 {}
L 4 120 -50 140 -50 {}
T {PBIAS} 115 -54 0 1 0.2 0.2 {}
L 4 120 -30 140 -30 {}
T {O1} 115 -34 0 1 0.2 0.2 {}
L 4 120 -10 140 -10 {}
T {MIR} 115 -14 0 1 0.2 0.2 {}
L 4 120 10 140 10 {}
T {ENA} 115 6 0 1 0.2 0.2 {}
L 4 120 30 140 30 {}
T {ENB} 115 26 0 1 0.2 0.2 {}
L 4 120 50 140 50 {}
T {RUNA} 115 46 0 1 0.2 0.2 {}
L 4 120 70 140 70 {}
T {RUNB} 115 66 0 1 0.2 0.2 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=VDD dir=inout}
B 5 -2.5 127.5 2.5 132.5 {name=VSS dir=inout}
B 5 -142.5 -72.5 -137.5 -67.5 {name=EN dir=in}
B 5 137.5 -72.5 142.5 -67.5 {name=IBIAS dir=inout}
B 5 137.5 -52.5 142.5 -47.5 {name=PBIAS dir=out}
B 5 137.5 -32.5 142.5 -27.5 {name=O1 dir=inout}
B 5 137.5 -12.5 142.5 -7.5 {name=MIR dir=inout}
B 5 137.5 7.5 142.5 12.5 {name=ENA dir=out}
B 5 137.5 27.5 142.5 32.5 {name=ENB dir=out}
B 5 137.5 47.5 142.5 52.5 {name=RUNA dir=out}
B 5 137.5 67.5 142.5 72.5 {name=RUNB dir=out}
L 4 120 90 140 90 {}
T {PBS} 115 86 0 1 0.2 0.2 {}
B 5 137.5 87.5 142.5 92.5 {name=PBS dir=out}
