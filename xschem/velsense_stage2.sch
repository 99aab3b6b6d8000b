v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 260 60 240 60 {lab=O1}
N 300 30 300 10 {lab=OUT}
N 300 90 300 110 {lab=VSS}
N 300 60 380 60 {lab=VSS}
N 723 60 703 60 {lab=PBIAS}
N 763 30 763 10 {lab=VDD}
N 763 90 763 110 {lab=OUT}
N 763 60 843 60 {lab=VDD}
N 280 410 280 390 {lab=CZ}
N 280 470 280 490 {lab=O1}
N 260 440 240 440 {lab=VSS}
N 699 410 699 390 {lab=CZ}
N 699 470 699 490 {lab=OUT}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 30 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 60 0 0 {name=p3 lab=PBIAS}
C {devices/ipin.sym} 0 90 0 0 {name=p4 lab=O1}
C {devices/opin.sym} 0 120 0 0 {name=p5 lab=OUT}
T {output stage} 220 -140 0 0 0.5 0.5 {}
T {8 x M4 at the mirror L, 160 uA at
the mirror VGS} 220 -70 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 60 0 0 {name=M6
L=5
W=64
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 240 60 0 0 {name=l1 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 300 10 0 1 {name=l2 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 300 110 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 60 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {16 x the reference diode (160 uA)} 683 -70 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 743 60 0 0 {name=M7
L=1
W=240
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 703 60 0 0 {name=l5 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 763 10 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 763 110 0 1 {name=l7 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 843 60 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {compensation} 220 240 0 0 0.5 0.5 {}
T {nulling resistor, zero on the
loaded second pole} 220 310 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 280 440 0 0 {name=RZ
W=1
L=30.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 280 390 0 1 {name=l9 sig_type=std_logic lab=CZ}
C {devices/lab_pin.sym} 280 490 0 1 {name=l10 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 240 440 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {sized for a pole Q near 0.65 in
the gain-8 loop} 639 310 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 699 440 0 0 {name=CC
model=cap_mim_m3_1
W=33
L=33
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 699 390 0 1 {name=l12 sig_type=std_logic lab=CZ}
C {devices/lab_pin.sym} 699 490 0 1 {name=l13 sig_type=std_logic lab=OUT}
