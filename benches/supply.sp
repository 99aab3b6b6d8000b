* velsense supply: supply-pin current when on, +60 mV input
.include ../spice/velsense.spice
.include bench_parts.inc

.option method=gear
.param vdd=1.8 vin=0.06

vdd vdd 0 {vdd}
xvref vref 0 bench_vref
xibias ibias 0 bench_ibias

ishunt 0 hot {vin/10m}
xshunt inp inn 0 hot bench_shunt

* Wake at 1 us, average over 8 to 10 us
ven en_in 0 PWL(0 0 1u 0 1.0002u {vdd})
xen en_in en vdd 0 bench_en_driver

xdut vdd 0 inp inn vref ibias en out run velsense
xadc out 0 bench_adc

.control
save i(vdd) v(out)
tran 1n 10u 0 20n
meas tran idd_avg avg i(vdd) from=8u to=10u
let idd_on = -1e6*idd_avg
echo "idd_on_ua = $&idd_on"
.endc
.end
