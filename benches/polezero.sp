* velsense polezero: loaded open-loop poles and zeros, with and without Rz
.include ../spice/velsense.spice
.include bench_parts.inc

.param vdd=1.8

vdd vdd 0 {vdd}
vref vref 0 0.9
xibias ibias 0 bench_ibias
ven en 0 {vdd}

ishunt 0 hot 0
xshunt inp inn 0 hot bench_shunt

* Close the loop for DC only, and drive VN through a large capacitor
xcore vdd 0 ibias en vp vn_core out ena enb runa runb velsense_core
xnetwork vdd 0 inp inn vref vp vn out ena enb runa runb velsense_network
lservo vn vn_core 1e9
cdrive vn_core drive 1
vdrive drive 0 dc 0 ac 1
xadc out 0 bench_adc

.control
op
pz drive 0 out 0 vol pz
print all
.endc
.end
