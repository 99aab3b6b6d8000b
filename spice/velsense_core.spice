* velsense_core

.include ../build/xschem/velsense_bias.spice
.include ../build/xschem/velsense_stage1.spice
.include ../build/xschem/velsense_stage2.spice

.subckt velsense_core VDD VSS IBIAS EN VP VN OUT ENA ENB RUNA RUNB
xbias VDD VSS EN IBIAS PBIAS O1 MIR ENA ENB RUNA RUNB PBS velsense_bias
* TAIL is brought up to this level so benches probe it by one name on both views
xstage1 VDD VSS PBIAS VP VN O1 MIR TAIL velsense_stage1
* PBS lags PBIAS through the warm-up and equals it in run
xstage2 VDD VSS PBS O1 OUT velsense_stage2
.ends velsense_core
