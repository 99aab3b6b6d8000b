* velsense gain: closed-loop gain error at +60 and -60 mV
.include ../spice/velsense.spice
.include bench_parts.inc

.param vdd=1.8

vdd vdd 0 {vdd}
xvref vref 0 bench_vref
xibias ibias 0 bench_ibias iref={iref} cline={cline}
ven en 0 {vdd}

* Shunt voltage swept by its current
ishunt 0 hot 0
xshunt inp inn 0 hot bench_shunt

xdut vdd 0 inp inn vref ibias en out run velsense
xadc out 0 bench_adc

.control
save v(out) v(hot) v(vref)
dc ishunt -6 6 1
let slope = (v(out)[12] - v(out)[0])/(v(hot)[12] - v(hot)[0])
let error = 100*abs(slope/8 - 1)
echo "gain = $&slope"
echo "gain_error_pct = $&error"

* Total error at +10 and -10 mV, offset included, against 8 vin from VREF
let total = 100 * (v(out) - v(vref) - 8 * v(hot)) / (8 * v(hot))
let total_error_pos10_pct = total[7]
let total_error_neg10_pct = total[5]
echo "total_error_pos10_pct = $&total_error_pos10_pct"
echo "total_error_neg10_pct = $&total_error_neg10_pct"
.endc
.end
