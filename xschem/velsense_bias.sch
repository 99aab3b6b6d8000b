v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 260 60 240 60 {lab=EN}
N 300 30 300 10 {lab=ENB}
N 300 90 300 110 {lab=VSS}
N 300 60 380 60 {lab=VSS}
N 560 60 540 60 {lab=EN}
N 600 30 600 10 {lab=VDD}
N 600 90 600 110 {lab=ENB}
N 600 60 680 60 {lab=VDD}
N 900 60 880 60 {lab=ENB}
N 940 30 940 10 {lab=ENA}
N 940 90 940 110 {lab=VSS}
N 940 60 1020 60 {lab=VSS}
N 1200 60 1180 60 {lab=ENB}
N 1240 30 1240 10 {lab=VDD}
N 1240 90 1240 110 {lab=ENA}
N 1240 60 1320 60 {lab=VDD}
N 260 440 240 440 {lab=CG}
N 300 410 300 390 {lab=PBIAS}
N 300 470 300 490 {lab=IBIAS}
N 300 440 380 440 {lab=VSS}
N 734 440 714 440 {lab=PBIAS}
N 774 410 774 390 {lab=VDD}
N 774 470 774 490 {lab=PBIAS}
N 774 440 854 440 {lab=VDD}
N 1186 440 1166 440 {lab=ENA}
N 1226 410 1226 390 {lab=VDD}
N 1226 470 1226 490 {lab=PBIAS}
N 1226 440 1306 440 {lab=VDD}
N 260 820 240 820 {lab=PBIAS}
N 300 790 300 770 {lab=VDD}
N 300 850 300 870 {lab=CD}
N 300 820 380 820 {lab=VDD}
N 560 820 540 820 {lab=ENB}
N 600 790 600 770 {lab=CD}
N 600 850 600 870 {lab=VSS}
N 600 820 680 820 {lab=VSS}
N 880 790 880 770 {lab=CD}
N 880 850 880 870 {lab=VSS}
N 1200 820 1180 820 {lab=CD}
N 1240 790 1240 770 {lab=D1}
N 1240 850 1240 870 {lab=VSS}
N 1240 820 1320 820 {lab=VSS}
N 1500 820 1480 820 {lab=CD}
N 1540 790 1540 770 {lab=VDD}
N 1540 850 1540 870 {lab=D1}
N 1540 820 1620 820 {lab=VDD}
N 1800 820 1780 820 {lab=D1}
N 1840 790 1840 770 {lab=RUNA}
N 1840 850 1840 870 {lab=VSS}
N 1840 820 1920 820 {lab=VSS}
N 2100 820 2080 820 {lab=D1}
N 2140 790 2140 770 {lab=VDD}
N 2140 850 2140 870 {lab=RUNA}
N 2140 820 2220 820 {lab=VDD}
N 2400 820 2380 820 {lab=RUNA}
N 2440 790 2440 770 {lab=RUNB}
N 2440 850 2440 870 {lab=VSS}
N 2440 820 2520 820 {lab=VSS}
N 2700 820 2680 820 {lab=RUNA}
N 2740 790 2740 770 {lab=VDD}
N 2740 850 2740 870 {lab=RUNB}
N 2740 820 2820 820 {lab=VDD}
N 3040 820 3020 820 {lab=RUNB}
N 3080 790 3080 770 {lab=O1}
N 3080 850 3080 870 {lab=MIR}
N 3080 820 3160 820 {lab=VSS}
N 280 1200 260 1200 {lab=VDD}
N 300 1170 300 1150 {lab=CD}
N 300 1230 300 1250 {lab=NL1}
N 300 1200 380 1200 {lab=VSS}
N 580 1200 560 1200 {lab=VDD}
N 600 1170 600 1150 {lab=NL1}
N 600 1230 600 1250 {lab=NL2}
N 600 1200 680 1200 {lab=VSS}
N 880 1200 860 1200 {lab=VDD}
N 900 1170 900 1150 {lab=NL2}
N 900 1230 900 1250 {lab=NL3}
N 900 1200 980 1200 {lab=VSS}
N 1180 1200 1160 1200 {lab=VDD}
N 1200 1170 1200 1150 {lab=NL3}
N 1200 1230 1200 1250 {lab=VSS}
N 1200 1200 1280 1200 {lab=VSS}
N 1480 1200 1460 1200 {lab=ENB}
N 1500 1170 1500 1150 {lab=MIR}
N 1500 1230 1500 1250 {lab=VSS}
N 1500 1200 1580 1200 {lab=VSS}
N 1780 1200 1760 1200 {lab=ENB}
N 1800 1170 1800 1150 {lab=O1}
N 1800 1230 1800 1250 {lab=VSS}
N 1800 1200 1880 1200 {lab=VSS}
N 280 1600 260 1600 {lab=ENB}
N 300 1570 300 1550 {lab=VDD}
N 300 1630 300 1650 {lab=CW}
N 300 1600 380 1600 {lab=VDD}
N 580 1600 560 1600 {lab=ENB}
N 600 1570 600 1550 {lab=CW}
N 600 1630 600 1650 {lab=VSS}
N 600 1600 680 1600 {lab=VSS}
N 880 1600 860 1600 {lab=CW}
N 900 1570 900 1550 {lab=VSS}
N 900 1630 900 1650 {lab=VSS}
N 900 1600 980 1600 {lab=VSS}
N 1180 1600 1160 1600 {lab=CW}
N 1200 1570 1200 1550 {lab=W1}
N 1200 1630 1200 1650 {lab=VSS}
N 1200 1600 1280 1600 {lab=VSS}
N 1480 1600 1460 1600 {lab=CW}
N 1500 1570 1500 1550 {lab=VDD}
N 1500 1630 1500 1650 {lab=W1}
N 1500 1600 1580 1600 {lab=VDD}
N 1780 1600 1760 1600 {lab=W1}
N 1800 1570 1800 1550 {lab=W2}
N 1800 1630 1800 1650 {lab=VSS}
N 1800 1600 1880 1600 {lab=VSS}
N 2080 1600 2060 1600 {lab=W1}
N 2100 1570 2100 1550 {lab=VDD}
N 2100 1630 2100 1650 {lab=W2}
N 2100 1600 2180 1600 {lab=VDD}
N 2380 1600 2360 1600 {lab=W1}
N 2400 1570 2400 1550 {lab=CD}
N 2400 1630 2400 1650 {lab=VSS}
N 2400 1600 2480 1600 {lab=VSS}
N 2680 1600 2660 1600 {lab=PBIAS}
N 2700 1570 2700 1550 {lab=VDD}
N 2700 1630 2700 1650 {lab=BD}
N 2700 1600 2780 1600 {lab=VDD}
N 2980 1600 2960 1600 {lab=W2}
N 3000 1570 3000 1550 {lab=PBIAS}
N 3000 1630 3000 1650 {lab=BD}
N 3000 1600 3080 1600 {lab=VDD}
N 260 2040 240 2040 {lab=RUNA}
N 300 2010 300 1990 {lab=PBIAS}
N 300 2070 300 2090 {lab=PBS}
N 300 2040 380 2040 {lab=VSS}
N 680 2010 680 1990 {lab=PBIAS}
N 680 2070 680 2090 {lab=PBS}
N 660 2040 640 2040 {lab=VSS}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 30 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 60 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} 0 90 0 0 {name=p4 lab=IBIAS}
C {devices/opin.sym} 0 120 0 0 {name=p5 lab=PBIAS}
C {devices/iopin.sym} 0 150 0 0 {name=p6 lab=O1}
C {devices/iopin.sym} 0 180 0 0 {name=p7 lab=MIR}
C {devices/opin.sym} 0 210 0 0 {name=p8 lab=ENA}
C {devices/opin.sym} 0 240 0 0 {name=p9 lab=ENB}
C {devices/opin.sym} 0 270 0 0 {name=p10 lab=RUNA}
C {devices/opin.sym} 0 300 0 0 {name=p11 lab=RUNB}
C {devices/opin.sym} 0 330 0 0 {name=p12 lab=PBS}
T {enable buffer} 220 -140 0 0 0.5 0.5 {}
T {small first inverter for the EN
logic input} 220 -70 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 280 60 0 0 {name=IB1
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
C {devices/lab_pin.sym} 240 60 0 0 {name=l1 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 300 10 0 1 {name=l2 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 300 110 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 60 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 580 60 0 0 {name=IB2
L=0.15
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
C {devices/lab_pin.sym} 540 60 0 0 {name=l5 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 600 10 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 110 0 1 {name=l7 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 680 60 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {drives S1A and S1B (0.16 pF of
gate), long to cut its leakage when off} 860 -70 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 920 60 0 0 {name=IA1
L=0.15
W=2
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
C {devices/lab_pin.sym} 880 60 0 0 {name=l9 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 940 10 0 1 {name=l10 sig_type=std_logic lab=ENA}
C {devices/lab_pin.sym} 940 110 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 60 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1220 60 0 0 {name=IA2
L=0.5
W=4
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
C {devices/lab_pin.sym} 1180 60 0 0 {name=l13 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1240 10 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1240 110 0 1 {name=l15 sig_type=std_logic lab=ENA}
C {devices/lab_pin.sym} 1320 60 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {reference} 220 240 0 0 0.5 0.5 {}
T {common-gate NMOS with its gate CG held
off VSS. Saturated, it sets the IBIAS line
from VSS and keeps the line's ripple current
off PBIAS. At low supply it runs in triode
and the line follows PBIAS} 220 310 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 440 0 0 {name=SW
L=0.5
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 240 440 0 0 {name=l17 sig_type=std_logic lab=CG}
C {devices/lab_pin.sym} 300 390 0 1 {name=l18 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 300 490 0 1 {name=l19 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 380 440 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {diode of the PMOS mirror, 7.5 um
fingers shared with the tail and
M7} 694 310 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 754 440 0 0 {name=DI
L=1
W=15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 714 440 0 0 {name=l21 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 774 390 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 774 490 0 1 {name=l23 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 854 440 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {holds PBIAS at VDD in power-down} 1146 310 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1206 440 0 0 {name=PU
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1166 440 0 0 {name=l25 sig_type=std_logic lab=ENA}
C {devices/lab_pin.sym} 1226 390 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1226 490 0 1 {name=l27 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1306 440 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {warm-up delay} 220 620 0 0 0.5 0.5 {}
T {half the reference charges CD,
so the delay tracks IBIAS} 220 690 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 280 820 0 0 {name=MD
L=1
W=7.5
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
C {devices/lab_pin.sym} 240 820 0 0 {name=l29 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 300 770 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 870 0 1 {name=l31 sig_type=std_logic lab=CD}
C {devices/lab_pin.sym} 380 820 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 580 820 0 0 {name=MR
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
C {devices/lab_pin.sym} 540 820 0 0 {name=l33 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 600 770 0 1 {name=l34 sig_type=std_logic lab=CD}
C {devices/lab_pin.sym} 600 870 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 820 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 820 0 0 {name=CD
model=cap_mim_m3_1
W=12
L=12
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 880 770 0 1 {name=l37 sig_type=std_logic lab=CD}
C {devices/lab_pin.sym} 880 870 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {long first inverter limits crowbar
current on the slow ramp} 1160 690 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1220 820 0 0 {name=D1N
L=0.5
W=0.42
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
C {devices/lab_pin.sym} 1180 820 0 0 {name=l39 sig_type=std_logic lab=CD}
C {devices/lab_pin.sym} 1240 770 0 1 {name=l40 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1240 870 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 820 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1520 820 0 0 {name=D1P
L=0.5
W=0.42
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
C {devices/lab_pin.sym} 1480 820 0 0 {name=l43 sig_type=std_logic lab=CD}
C {devices/lab_pin.sym} 1540 770 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1540 870 0 1 {name=l45 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1620 820 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1820 820 0 0 {name=D2N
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
C {devices/lab_pin.sym} 1780 820 0 0 {name=l47 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1840 770 0 1 {name=l48 sig_type=std_logic lab=RUNA}
C {devices/lab_pin.sym} 1840 870 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 820 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2120 820 0 0 {name=D2P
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
C {devices/lab_pin.sym} 2080 820 0 0 {name=l51 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 2140 770 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2140 870 0 1 {name=l53 sig_type=std_logic lab=RUNA}
C {devices/lab_pin.sym} 2220 820 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2420 820 0 0 {name=D3N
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
C {devices/lab_pin.sym} 2380 820 0 0 {name=l55 sig_type=std_logic lab=RUNA}
C {devices/lab_pin.sym} 2440 770 0 1 {name=l56 sig_type=std_logic lab=RUNB}
C {devices/lab_pin.sym} 2440 870 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 820 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2720 820 0 0 {name=D3P
L=0.15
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
C {devices/lab_pin.sym} 2680 820 0 0 {name=l59 sig_type=std_logic lab=RUNA}
C {devices/lab_pin.sym} 2740 770 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2740 870 0 1 {name=l61 sig_type=std_logic lab=RUNB}
C {devices/lab_pin.sym} 2820 820 0 1 {name=l62 sig_type=std_logic lab=VDD}
T {O1-to-MIR link, closed until RUNA,
lvt to carry the pair imbalance at 0.7 V} 3000 690 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3060 820 0 0 {name=LK
L=0.15
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3020 820 0 0 {name=l63 sig_type=std_logic lab=RUNB}
C {devices/lab_pin.sym} 3080 770 0 1 {name=l64 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 3080 870 0 1 {name=l65 sig_type=std_logic lab=MIR}
C {devices/lab_pin.sym} 3160 820 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {reference presence} 220 1000 0 0 0.5 0.5 {}
T {a 32 um long leak on CD, below the
timer current, so CD decays and RUN
falls if the reference is lost} 220 1070 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 280 1200 0 0 {name=NL1
L=8
W=0.42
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
C {devices/lab_pin.sym} 260 1200 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 1150 0 1 {name=l101 sig_type=std_logic lab=CD}
C {devices/lab_pin.sym} 300 1250 0 1 {name=l102 sig_type=std_logic lab=NL1}
C {devices/lab_pin.sym} 380 1200 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 580 1200 0 0 {name=NL2
L=8
W=0.42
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
C {devices/lab_pin.sym} 560 1200 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 1150 0 1 {name=l105 sig_type=std_logic lab=NL1}
C {devices/lab_pin.sym} 600 1250 0 1 {name=l106 sig_type=std_logic lab=NL2}
C {devices/lab_pin.sym} 680 1200 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 1200 0 0 {name=NL3
L=8
W=0.42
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
C {devices/lab_pin.sym} 860 1200 0 0 {name=l108 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 900 1150 0 1 {name=l109 sig_type=std_logic lab=NL2}
C {devices/lab_pin.sym} 900 1250 0 1 {name=l110 sig_type=std_logic lab=NL3}
C {devices/lab_pin.sym} 980 1200 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1200 0 0 {name=NL4
L=8
W=0.42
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
C {devices/lab_pin.sym} 1160 1200 0 0 {name=l112 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1200 1150 0 1 {name=l113 sig_type=std_logic lab=NL3}
C {devices/lab_pin.sym} 1200 1250 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 1200 0 1 {name=l115 sig_type=std_logic lab=VSS}
T {power-down clamps} 1420 1000 0 0 0.5 0.5 {}
T {hold MIR and O1 at VSS so stage 2
stays off while EN is low} 1420 1070 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1200 0 0 {name=PDM
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1460 1200 0 0 {name=l116 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1500 1150 0 1 {name=l117 sig_type=std_logic lab=MIR}
C {devices/lab_pin.sym} 1500 1250 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 1200 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1200 0 0 {name=PDO
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1760 1200 0 0 {name=l120 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1800 1150 0 1 {name=l121 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 1800 1250 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1880 1200 0 1 {name=l123 sig_type=std_logic lab=VSS}
T {line charge window} 220 1400 0 0 0.5 0.5 {}
T {a weak PMOS ramps CW after EN. Until W1 falls
(about 65 ns at typical), DB helps DI charge the IBIAS line
and MRH holds CD, so the timer counts only after the line
has been brought up. DB is 6 DI wide, so the line ends the
window above its final level and PBIAS settles from above,
where the timer runs slow rather than fast} 220 1440 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 280 1600 0 0 {name=PW
L=8
W=1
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
C {devices/lab_pin.sym} 260 1600 0 0 {name=l200 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 300 1550 0 1 {name=l201 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 1650 0 1 {name=l202 sig_type=std_logic lab=CW}
C {devices/lab_pin.sym} 380 1600 0 1 {name=l203 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 580 1600 0 0 {name=NW
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 560 1600 0 0 {name=l204 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 600 1550 0 1 {name=l205 sig_type=std_logic lab=CW}
C {devices/lab_pin.sym} 600 1650 0 1 {name=l206 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 1600 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 1600 0 0 {name=CW
L=4
W=5.5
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
C {devices/lab_pin.sym} 860 1600 0 0 {name=l208 sig_type=std_logic lab=CW}
C {devices/lab_pin.sym} 900 1550 0 1 {name=l209 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 1650 0 1 {name=l210 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 1600 0 1 {name=l211 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1600 0 0 {name=W1N
L=0.5
W=0.42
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
C {devices/lab_pin.sym} 1160 1600 0 0 {name=l212 sig_type=std_logic lab=CW}
C {devices/lab_pin.sym} 1200 1550 0 1 {name=l213 sig_type=std_logic lab=W1}
C {devices/lab_pin.sym} 1200 1650 0 1 {name=l214 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 1600 0 1 {name=l215 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1600 0 0 {name=W1P
L=0.5
W=0.42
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
C {devices/lab_pin.sym} 1460 1600 0 0 {name=l216 sig_type=std_logic lab=CW}
C {devices/lab_pin.sym} 1500 1550 0 1 {name=l217 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1500 1650 0 1 {name=l218 sig_type=std_logic lab=W1}
C {devices/lab_pin.sym} 1580 1600 0 1 {name=l219 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1600 0 0 {name=W2N
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1760 1600 0 0 {name=l220 sig_type=std_logic lab=W1}
C {devices/lab_pin.sym} 1800 1550 0 1 {name=l221 sig_type=std_logic lab=W2}
C {devices/lab_pin.sym} 1800 1650 0 1 {name=l222 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1880 1600 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2080 1600 0 0 {name=W2P
L=0.5
W=0.84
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
C {devices/lab_pin.sym} 2060 1600 0 0 {name=l224 sig_type=std_logic lab=W1}
C {devices/lab_pin.sym} 2100 1550 0 1 {name=l225 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2100 1650 0 1 {name=l226 sig_type=std_logic lab=W2}
C {devices/lab_pin.sym} 2180 1600 0 1 {name=l227 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2380 1600 0 0 {name=MRH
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
C {devices/lab_pin.sym} 2360 1600 0 0 {name=l228 sig_type=std_logic lab=W1}
C {devices/lab_pin.sym} 2400 1550 0 1 {name=l229 sig_type=std_logic lab=CD}
C {devices/lab_pin.sym} 2400 1650 0 1 {name=l230 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2480 1600 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2680 1600 0 0 {name=DB
L=1
W=90
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2660 1600 0 0 {name=l232 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 2700 1550 0 1 {name=l233 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2700 1650 0 1 {name=l234 sig_type=std_logic lab=BD}
C {devices/lab_pin.sym} 2780 1600 0 1 {name=l235 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2980 1600 0 0 {name=SB
L=0.5
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2960 1600 0 0 {name=l236 sig_type=std_logic lab=W2}
C {devices/lab_pin.sym} 3000 1550 0 1 {name=l237 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 3000 1650 0 1 {name=l238 sig_type=std_logic lab=BD}
C {devices/lab_pin.sym} 3080 1600 0 1 {name=l239 sig_type=std_logic lab=VDD}
T {MOS capacitor, 22 um2 of gate} 820 1700 0 0 0.3 0.3 {layer=4}
T {M7's gate follows PBIAS through RS in
the warm-up, so M7 turns on at the pace
of the mirror that feeds M6. SS shorts
RS in run} 220 1870 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 280 2040 0 0 {name=SS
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
C {devices/lab_pin.sym} 240 2040 0 0 {name=l240 sig_type=std_logic lab=RUNA}
C {devices/lab_pin.sym} 300 1990 0 1 {name=l241 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 300 2090 0 1 {name=l242 sig_type=std_logic lab=PBS}
C {devices/lab_pin.sym} 380 2040 0 1 {name=l243 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 680 2040 0 0 {name=RS
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 680 1990 0 1 {name=l244 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 680 2090 0 1 {name=l245 sig_type=std_logic lab=PBS}
C {devices/lab_pin.sym} 640 2040 0 0 {name=l246 sig_type=std_logic lab=VSS}
T {switch gate} 1560 240 0 0 0.5 0.5 {}
T {a long PMOS feeds two wide diodes in weak
inversion, so CG moves with VDD by only a
quarter of the ripple. GR holds CG at VSS
in power-down} 1560 310 0 0 0.3 0.3 {layer=4}
N 1620 440 1600 440 {lab=ENB}
N 1660 410 1660 390 {lab=VDD}
N 1660 470 1660 490 {lab=CG}
N 1660 440 1740 440 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1640 440 0 0 {name=GP
L=2
W=0.42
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
C {devices/lab_pin.sym} 1600 440 0 0 {name=l300 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1660 390 0 1 {name=l301 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1660 490 0 1 {name=l302 sig_type=std_logic lab=CG}
C {devices/lab_pin.sym} 1740 440 0 1 {name=l303 sig_type=std_logic lab=VDD}
N 1920 440 1900 440 {lab=CG}
N 1960 410 1960 390 {lab=CG}
N 1960 470 1960 490 {lab=CM}
N 1960 440 2040 440 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1940 440 0 0 {name=GD1
L=0.5
W=40
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1900 440 0 0 {name=l304 sig_type=std_logic lab=CG}
C {devices/lab_pin.sym} 1960 390 0 1 {name=l305 sig_type=std_logic lab=CG}
C {devices/lab_pin.sym} 1960 490 0 1 {name=l306 sig_type=std_logic lab=CM}
C {devices/lab_pin.sym} 2040 440 0 1 {name=l307 sig_type=std_logic lab=VSS}
N 2220 440 2200 440 {lab=CM}
N 2260 410 2260 390 {lab=CM}
N 2260 470 2260 490 {lab=VSS}
N 2260 440 2340 440 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 440 0 0 {name=GD2
L=0.5
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2200 440 0 0 {name=l308 sig_type=std_logic lab=CM}
C {devices/lab_pin.sym} 2260 390 0 1 {name=l309 sig_type=std_logic lab=CM}
C {devices/lab_pin.sym} 2260 490 0 1 {name=l310 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2340 440 0 1 {name=l311 sig_type=std_logic lab=VSS}
N 2520 440 2500 440 {lab=ENB}
N 2560 410 2560 390 {lab=CG}
N 2560 470 2560 490 {lab=VSS}
N 2560 440 2640 440 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2540 440 0 0 {name=GR
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 2500 440 0 0 {name=l312 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 2560 390 0 1 {name=l313 sig_type=std_logic lab=CG}
C {devices/lab_pin.sym} 2560 490 0 1 {name=l314 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2640 440 0 1 {name=l315 sig_type=std_logic lab=VSS}
