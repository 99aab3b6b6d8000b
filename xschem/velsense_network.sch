v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 260 60 240 60 {lab=ENA}
N 300 30 300 10 {lab=NA}
N 300 90 300 110 {lab=INN}
N 300 60 380 60 {lab=VSS}
N 560 60 540 60 {lab=ENA}
N 600 30 600 10 {lab=NB}
N 600 90 600 110 {lab=INP}
N 600 60 680 60 {lab=VSS}
N 900 60 880 60 {lab=RUNB}
N 940 30 940 10 {lab=OUT}
N 940 90 940 110 {lab=VREF}
N 940 60 1020 60 {lab=VSS}
N 1200 60 1180 60 {lab=RUNA}
N 1240 30 1240 10 {lab=VREF}
N 1240 90 1240 110 {lab=OUT}
N 1240 60 1320 60 {lab=VDD}
N 280 410 280 390 {lab=VN}
N 280 470 280 490 {lab=NA}
N 260 440 240 440 {lab=VSS}
N 580 410 580 390 {lab=a1}
N 580 470 580 490 {lab=VN}
N 560 440 540 440 {lab=VSS}
N 880 410 880 390 {lab=a2}
N 880 470 880 490 {lab=a1}
N 860 440 840 440 {lab=VSS}
N 1180 410 1180 390 {lab=a3}
N 1180 470 1180 490 {lab=a2}
N 1160 440 1140 440 {lab=VSS}
N 1480 410 1480 390 {lab=a4}
N 1480 470 1480 490 {lab=a3}
N 1460 440 1440 440 {lab=VSS}
N 1780 410 1780 390 {lab=a5}
N 1780 470 1780 490 {lab=a4}
N 1760 440 1740 440 {lab=VSS}
N 2080 410 2080 390 {lab=a6}
N 2080 470 2080 490 {lab=a5}
N 2060 440 2040 440 {lab=VSS}
N 2380 410 2380 390 {lab=a7}
N 2380 470 2380 490 {lab=a6}
N 2360 440 2340 440 {lab=VSS}
N 2680 410 2680 390 {lab=OUT}
N 2680 470 2680 490 {lab=a7}
N 2660 440 2640 440 {lab=VSS}
N 280 790 280 770 {lab=VP}
N 280 850 280 870 {lab=NB}
N 260 820 240 820 {lab=VSS}
N 580 790 580 770 {lab=b1}
N 580 850 580 870 {lab=VP}
N 560 820 540 820 {lab=VSS}
N 880 790 880 770 {lab=b2}
N 880 850 880 870 {lab=b1}
N 860 820 840 820 {lab=VSS}
N 1180 790 1180 770 {lab=b3}
N 1180 850 1180 870 {lab=b2}
N 1160 820 1140 820 {lab=VSS}
N 1480 790 1480 770 {lab=b4}
N 1480 850 1480 870 {lab=b3}
N 1460 820 1440 820 {lab=VSS}
N 1780 790 1780 770 {lab=b5}
N 1780 850 1780 870 {lab=b4}
N 1760 820 1740 820 {lab=VSS}
N 2080 790 2080 770 {lab=b6}
N 2080 850 2080 870 {lab=b5}
N 2060 820 2040 820 {lab=VSS}
N 2380 790 2380 770 {lab=b7}
N 2380 850 2380 870 {lab=b6}
N 2360 820 2340 820 {lab=VSS}
N 2680 790 2680 770 {lab=VREF}
N 2680 850 2680 870 {lab=b7}
N 2660 820 2640 820 {lab=VSS}
N 280 1170 280 1150 {lab=VP}
N 280 1230 280 1250 {lab=VSS}
N 580 1170 580 1150 {lab=VN}
N 580 1230 580 1250 {lab=VSS}
N 880 1170 880 1150 {lab=OUT}
N 880 1230 880 1250 {lab=VSS}
N 1180 1170 1180 1150 {lab=NA}
N 1180 1230 1180 1250 {lab=VSS}
N 1480 1170 1480 1150 {lab=NB}
N 1480 1230 1480 1250 {lab=VSS}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 30 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 60 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} 0 90 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} 0 120 0 0 {name=p5 lab=VREF}
C {devices/opin.sym} 0 150 0 0 {name=p6 lab=VP}
C {devices/opin.sym} 0 180 0 0 {name=p7 lab=VN}
C {devices/iopin.sym} 0 210 0 0 {name=p8 lab=OUT}
C {devices/ipin.sym} 0 240 0 0 {name=p9 lab=ENA}
C {devices/ipin.sym} 0 270 0 0 {name=p10 lab=ENB}
C {devices/ipin.sym} 0 300 0 0 {name=p11 lab=RUNA}
C {devices/ipin.sym} 0 330 0 0 {name=p12 lab=RUNB}
T {switches} 220 -140 0 0 0.5 0.5 {}
T {input switches, 12 Ohm against R1
= 10 kOhm} 220 -70 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 280 60 0 0 {name=S1A
L=0.15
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
C {devices/lab_pin.sym} 240 60 0 0 {name=l1 sig_type=std_logic lab=ENA}
C {devices/lab_pin.sym} 300 10 0 1 {name=l2 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 300 110 0 1 {name=l3 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 380 60 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 580 60 0 0 {name=S1B
L=0.15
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
C {devices/lab_pin.sym} 540 60 0 0 {name=l5 sig_type=std_logic lab=ENA}
C {devices/lab_pin.sym} 600 10 0 1 {name=l6 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 600 110 0 1 {name=l7 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 680 60 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {OUT-to-VREF hold, lvt so that it
passes mid-rail} 860 -70 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 60 0 0 {name=S0N
L=0.15
W=30
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 880 60 0 0 {name=l9 sig_type=std_logic lab=RUNB}
C {devices/lab_pin.sym} 940 10 0 1 {name=l10 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 940 110 0 1 {name=l11 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1020 60 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 60 0 0 {name=S0P
L=0.35
W=60
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1180 60 0 0 {name=l13 sig_type=std_logic lab=RUNA}
C {devices/lab_pin.sym} 1240 10 0 1 {name=l14 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1240 110 0 1 {name=l15 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1320 60 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {inverting side} 220 240 0 0 0.5 0.5 {}
T {unit resistors, 10 kOhm each, 2.85
um wide for the ratio match} 220 310 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/res_high_po_2p85.sym} 280 440 0 0 {name=R1A
L=86.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 280 390 0 1 {name=l17 sig_type=std_logic lab=VN}
C {devices/lab_pin.sym} 280 490 0 1 {name=l18 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 240 440 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 580 440 0 0 {name=R2A1
L=86.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 580 390 0 1 {name=l20 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 580 490 0 1 {name=l21 sig_type=std_logic lab=VN}
C {devices/lab_pin.sym} 540 440 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 880 440 0 0 {name=R2A2
L=86.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 880 390 0 1 {name=l23 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 880 490 0 1 {name=l24 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 840 440 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1180 440 0 0 {name=R2A3
L=86.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1180 390 0 1 {name=l26 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 1180 490 0 1 {name=l27 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1140 440 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1480 440 0 0 {name=R2A4
L=86.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1480 390 0 1 {name=l29 sig_type=std_logic lab=a4}
C {devices/lab_pin.sym} 1480 490 0 1 {name=l30 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 1440 440 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1780 440 0 0 {name=R2A5
L=86.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1780 390 0 1 {name=l32 sig_type=std_logic lab=a5}
C {devices/lab_pin.sym} 1780 490 0 1 {name=l33 sig_type=std_logic lab=a4}
C {devices/lab_pin.sym} 1740 440 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 2080 440 0 0 {name=R2A6
L=86.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2080 390 0 1 {name=l35 sig_type=std_logic lab=a6}
C {devices/lab_pin.sym} 2080 490 0 1 {name=l36 sig_type=std_logic lab=a5}
C {devices/lab_pin.sym} 2040 440 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 2380 440 0 0 {name=R2A7
L=86.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2380 390 0 1 {name=l38 sig_type=std_logic lab=a7}
C {devices/lab_pin.sym} 2380 490 0 1 {name=l39 sig_type=std_logic lab=a6}
C {devices/lab_pin.sym} 2340 440 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 2680 440 0 0 {name=R2A8
L=86.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2680 390 0 1 {name=l41 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2680 490 0 1 {name=l42 sig_type=std_logic lab=a7}
C {devices/lab_pin.sym} 2640 440 0 0 {name=l43 sig_type=std_logic lab=VSS}
T {non-inverting side} 220 620 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 280 820 0 0 {name=R1B
L=86.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 280 770 0 1 {name=l44 sig_type=std_logic lab=VP}
C {devices/lab_pin.sym} 280 870 0 1 {name=l45 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 240 820 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 580 820 0 0 {name=R2B1
L=86.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 580 770 0 1 {name=l47 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 580 870 0 1 {name=l48 sig_type=std_logic lab=VP}
C {devices/lab_pin.sym} 540 820 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 880 820 0 0 {name=R2B2
L=86.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 880 770 0 1 {name=l50 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 880 870 0 1 {name=l51 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 840 820 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1180 820 0 0 {name=R2B3
L=86.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1180 770 0 1 {name=l53 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 1180 870 0 1 {name=l54 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1140 820 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1480 820 0 0 {name=R2B4
L=86.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1480 770 0 1 {name=l56 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 1480 870 0 1 {name=l57 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 1440 820 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1780 820 0 0 {name=R2B5
L=86.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1780 770 0 1 {name=l59 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 1780 870 0 1 {name=l60 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 1740 820 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 2080 820 0 0 {name=R2B6
L=86.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2080 770 0 1 {name=l62 sig_type=std_logic lab=b6}
C {devices/lab_pin.sym} 2080 870 0 1 {name=l63 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 2040 820 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 2380 820 0 0 {name=R2B7
L=86.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2380 770 0 1 {name=l65 sig_type=std_logic lab=b7}
C {devices/lab_pin.sym} 2380 870 0 1 {name=l66 sig_type=std_logic lab=b6}
C {devices/lab_pin.sym} 2340 820 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 2680 820 0 0 {name=R2B8
L=86.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2680 770 0 1 {name=l68 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 2680 870 0 1 {name=l69 sig_type=std_logic lab=b7}
C {devices/lab_pin.sym} 2640 820 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {estimated wire loads} 220 1000 0 0 0.5 0.5 {}
C {devices/capa.sym} 280 1200 0 0 {name=CWVP
m=1
value=15f}
C {devices/lab_pin.sym} 280 1150 0 1 {name=l71 sig_type=std_logic lab=VP}
C {devices/lab_pin.sym} 280 1250 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 580 1200 0 0 {name=CWVN
m=1
value=15f}
C {devices/lab_pin.sym} 580 1150 0 1 {name=l73 sig_type=std_logic lab=VN}
C {devices/lab_pin.sym} 580 1250 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 880 1200 0 0 {name=CWOUT
m=1
value=30f}
C {devices/lab_pin.sym} 880 1150 0 1 {name=l75 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 880 1250 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1180 1200 0 0 {name=CWNA
m=1
value=10f}
C {devices/lab_pin.sym} 1180 1150 0 1 {name=l77 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 1180 1250 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1480 1200 0 0 {name=CWNB
m=1
value=10f}
C {devices/lab_pin.sym} 1480 1150 0 1 {name=l79 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1480 1250 0 1 {name=l80 sig_type=std_logic lab=VSS}
