* velsense model bench: offset, gain and reference pin at DC
.include bench_parts.inc

vdd vdd 0 {vdd}
xvref vref 0 bench_vref
xibias ibias 0 bench_ibias iref={iref} cline={cline}
ven en 0 {vdd}

ishunt 0 hot 0
xshunt inp inn 0 hot bench_shunt

xdut vdd 0 inp inn vref ibias en out run velsense
xadc out 0 bench_adc

.control
set num_threads=1
save v(out) v(vref) v(hot) v(ibias)

* Zero input, then +60 and -60 mV (shunt current in A over 10 mOhm)
op
let out_zero = v(out) - v(vref)
let ibias_zero = v(ibias)
echo "out_zero_v = $&out_zero"
echo "ibias_v = $&ibias_zero"
alter ishunt dc = 6
op
let out_pos = v(out) - v(vref)
let vin_pos = v(hot)
echo "out_pos_v = $&out_pos"
echo "vin_pos_v = $&vin_pos"
alter ishunt dc = -6
op
let out_neg = v(out) - v(vref)
let vin_neg = v(hot)
echo "out_neg_v = $&out_neg"
echo "vin_neg_v = $&vin_neg"
.endc
.end
