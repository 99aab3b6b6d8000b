* velsense bench parts

* Reference current and IBIAS line, set per corner or per run
.param iref=10u cline=1p

* Reference sink: iref into IBIAS through a low-voltage cascode mirror of kit
* devices, with the line's capacitance. The cascode holds both mirror drains
* at one voltage, so the sink keeps its ratio at the pin's lowest level (ss_cold).
* The current stops at t_cut, which by default lies far beyond any run.
.subckt bench_ibias IBIAS VSS iref=10u cline=1p t_cut=1
iref_in VSS REF PWL(0 {iref} {t_cut} {iref} {t_cut + 10n} 0)
iref_bias VSS CASB PWL(0 {iref} {t_cut} {iref} {t_cut + 10n} 0)
XCASB CASB CASB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 nf=1
XREFC REF CASB REFM VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1
XREF REFM REF VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=4 nf=1
vmeter IBIAS DRAIN 0
XSINKC DRAIN CASB SINKM VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1
XSINK SINKM REF VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=4 nf=1
CLINE IBIAS VSS {cline}
.ends bench_ibias

* ADC input: 500 Ohm switch resistance and the 10 pF sampling capacitor
.subckt bench_adc IN VSS
XRSW IN HOLD VSS sky130_fd_pr__res_high_po_2p85 L=3.13 mult=1
XCS HOLD VSS sky130_fd_pr__cap_mim_m3_1 W=70.56 L=70.56 MF=1
.ends bench_adc

* Shunt and Kelvin traces: the shunt's ground side is VSS
.subckt bench_shunt INP INN VSS HOT
RSHUNT HOT VSS 10m
RTRACEP HOT INP 10
RTRACEN VSS INN 10
.ends bench_shunt

* EN driver: a kit buffer from a PWL stimulus
.subckt bench_en_driver A X VDD VSS
XBUF A VSS VSS VDD VDD X sky130_fd_sc_hd__buf_2
.ends bench_en_driver

* ADC sampling switch: lvt transmission gate, at most 1 kOhm over 0.42 to 1.38 V
.subckt bench_adc_switch A B ON ONB VDD VSS
XN A ON B VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 nf=4
XP A ONB B VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 nf=8
.ends bench_adc_switch

* Switch resistance at one level: 10 mV across a closed switch
.subckt bench_switch_probe VDD VSS level=0.9
vhigh A VSS {level}
vlow B VSS {level - 10m}
xswitch A B VDD VSS VDD VSS bench_adc_switch
.ends bench_switch_probe

* Reference buffer: 0.9 V behind 100 Ohm of closed-loop output resistance,
* with 20 pF of on-chip decoupling. vpin meters the VREF pin's current.
* The buffer sources freely but sinks at most isink, as a class-A follower
* biased at 25 uA would, so charge pushed into VREF lifts the pin.
.subckt bench_vref VREF VSS level=0.9 isink=25u
vlevel source VSS {level}
bbuffer VSS decoupled I = max((v(source) - v(decoupled)) / 100, -{isink})
xdecoupling decoupled VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1
vpin decoupled VREF 0
.ends bench_vref
