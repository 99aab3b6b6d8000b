v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} 60 -60 0 1 0.2 0.2 {}
L 4 0 -60 0 -40 {}
T {VDD} 4 -38 0 0 0.2 0.2 {}
L 4 0 40 0 60 {}
T {VSS} 4 22 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
T {RUNB} -55 -4 0 0 0.2 0.2 {}
L 4 60 0 80 0 {}
T {RUN} 55 -4 0 1 0.2 0.2 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=RUNB dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=RUN dir=out}
