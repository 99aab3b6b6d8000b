v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 260 60 240 60 {lab=PBIAS}
N 300 30 300 10 {lab=VDD}
N 300 90 300 110 {lab=TAIL}
N 300 60 380 60 {lab=VDD}
N 701 60 681 60 {lab=VN}
N 741 30 741 10 {lab=TAIL}
N 741 90 741 110 {lab=MIR}
N 741 60 821 60 {lab=VDD}
N 1001 60 981 60 {lab=VP}
N 1041 30 1041 10 {lab=TAIL}
N 1041 90 1041 110 {lab=O1}
N 1041 60 1121 60 {lab=VDD}
N 1341 60 1321 60 {lab=MIR}
N 1381 30 1381 10 {lab=MIR}
N 1381 90 1381 110 {lab=VSS}
N 1381 60 1461 60 {lab=VSS}
N 1641 60 1621 60 {lab=MIR}
N 1681 30 1681 10 {lab=O1}
N 1681 90 1681 110 {lab=VSS}
N 1681 60 1761 60 {lab=VSS}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 30 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 60 0 0 {name=p3 lab=PBIAS}
C {devices/ipin.sym} 0 90 0 0 {name=p4 lab=VP}
C {devices/ipin.sym} 0 120 0 0 {name=p5 lab=VN}
C {devices/opin.sym} 0 150 0 0 {name=p6 lab=O1}
C {devices/iopin.sym} 0 180 0 0 {name=p7 lab=MIR}
C {devices/iopin.sym} 0 210 0 0 {name=p8 lab=TAIL}
T {input stage} 220 -140 0 0 0.5 0.5 {}
T {tail at 4 x the reference diode
(40 uA)} 220 -70 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 280 60 0 0 {name=M5
L=1
W=60
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 240 60 0 0 {name=l1 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 300 10 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 110 0 1 {name=l3 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 380 60 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {200 um2 each against pair offset
and flicker noise} 661 -70 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 721 60 0 0 {name=M1
L=1
W=200
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 681 60 0 0 {name=l5 sig_type=std_logic lab=VN}
C {devices/lab_pin.sym} 741 10 0 1 {name=l6 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 741 110 0 1 {name=l7 sig_type=std_logic lab=MIR}
C {devices/lab_pin.sym} 821 60 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1021 60 0 0 {name=M2
L=1
W=200
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 981 60 0 0 {name=l9 sig_type=std_logic lab=VP}
C {devices/lab_pin.sym} 1041 10 0 1 {name=l10 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1041 110 0 1 {name=l11 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 1121 60 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {lvt mirror keeps the pair
saturated at low VGS, 40 um2 and
5 um long, the largest offset term} 1301 -70 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1361 60 0 0 {name=M3
L=5
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1321 60 0 0 {name=l13 sig_type=std_logic lab=MIR}
C {devices/lab_pin.sym} 1381 10 0 1 {name=l14 sig_type=std_logic lab=MIR}
C {devices/lab_pin.sym} 1381 110 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1461 60 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1661 60 0 0 {name=M4
L=5
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1621 60 0 0 {name=l17 sig_type=std_logic lab=MIR}
C {devices/lab_pin.sym} 1681 10 0 1 {name=l18 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 1681 110 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1761 60 0 1 {name=l20 sig_type=std_logic lab=VSS}
