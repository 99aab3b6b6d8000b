* velsense offset: input-referred offset at zero input, one mismatch sample
.include ../spice/velsense.spice
.include bench_parts.inc

.param vdd=1.8

vdd vdd 0 {vdd}
xvref vref 0 bench_vref
xibias ibias 0 bench_ibias iref={iref} cline={cline}
ven en 0 {vdd}

ishunt 0 hot 0
xshunt inp inn 0 hot bench_shunt

xdut vdd 0 inp inn vref ibias en out run velsense
xadc out 0 bench_adc

.control
save v(out) v(vref)
op
let offset = 1000*(v(out) - v(vref))/8
echo "offset_mv = $&offset"
.endc
.end
