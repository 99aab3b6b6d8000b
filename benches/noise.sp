* velsense noise: input-referred noise density at 10 kHz, from .noise
.include ../spice/velsense.spice
.include bench_parts.inc

.param vdd=1.8
.options klu=0

vdd vdd 0 {vdd}
xvref vref 0 bench_vref
xibias ibias 0 bench_ibias iref={iref} cline={cline}
ven en 0 {vdd}

* Refer the noise to the shunt voltage
vshunt hot 0 dc 0 ac 1
xshunt inp inn 0 hot bench_shunt

xdut vdd 0 inp inn vref ibias en out run velsense
xadc out 0 bench_adc

.control
noise v(out) vshunt lin 1 10k 10k
setplot noise1
let vn_nv = 1e9*inoise_spectrum
echo "vn_10k_nv = $&vn_nv"
.endc
.end
