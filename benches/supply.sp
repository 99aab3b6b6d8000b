* velsense supply: VDD and VREF pin currents when on, +60 mV input
.include ../spice/velsense.spice
.include bench_parts.inc

.option method=gear
.param vdd=1.8 vin=0.06

vdd vdd 0 {vdd}
xvref vref 0 bench_vref
xibias ibias 0 bench_ibias iref={iref} cline={cline}

ishunt 0 hot {vin/10m}
xshunt inp inn 0 hot bench_shunt

* Wake at 1 us, average over 8 to 10 us
ven en_in 0 PWL(0 0 1u 0 1.0002u {vdd})
xen en_in en vdd 0 bench_en_driver

xdut vdd_dut 0 inp inn vref ibias en out run velsense
xadc out 0 bench_adc

* Meter the block's own VDD pin apart from the EN driver
vpin vdd vdd_dut 0

.control
save i(vpin) i(v.xvref.vpin) v(out)
tran 1n 10u 0 20n

* Average each pin into the block
meas tran vdd_pin_avg avg i(vpin) from=8u to=10u
meas tran vref_pin_avg avg i(v.xvref.vpin) from=8u to=10u
* Count both pins at their magnitude, so a VREF pin that sources is no credit
let vdd_pin = 1e6*abs(vdd_pin_avg)
let vref_pin = 1e6*abs(vref_pin_avg)
let idd_on = vdd_pin + vref_pin
echo "vdd_pin_ua = $&vdd_pin"
echo "vref_pin_ua = $&vref_pin"
echo "idd_on_ua = $&idd_on"
.endc
.end
