v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 280 200 260 200 {lab=RUNB}
N 300 170 300 150 {lab=RUN}
N 300 230 300 250 {lab=VSS}
N 300 200 380 200 {lab=VSS}
N 580 200 560 200 {lab=RUNB}
N 600 170 600 150 {lab=VDD}
N 600 230 600 250 {lab=RUN}
N 600 200 680 200 {lab=VDD}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 30 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 60 0 0 {name=p3 lab=RUNB}
C {devices/opin.sym} 0 90 0 0 {name=p4 lab=RUN}
T {RUN buffer} 220 40 0 0 0.5 0.5 {}
T {the PMOS is off in power-down,
so it is 0.5 um long against leakage} 520 90 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 280 200 0 0 {name=BN
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 260 200 0 0 {name=l5 sig_type=std_logic lab=RUNB}
C {devices/lab_pin.sym} 300 150 0 1 {name=l6 sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} 300 250 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 200 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 580 200 0 0 {name=BP
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 560 200 0 0 {name=l9 sig_type=std_logic lab=RUNB}
C {devices/lab_pin.sym} 600 150 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 250 0 1 {name=l11 sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} 680 200 0 1 {name=l12 sig_type=std_logic lab=VDD}
