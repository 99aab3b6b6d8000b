* velsense powerdown: supply-pin current with EN low
.include ../spice/velsense.spice
.include bench_parts.inc

.option method=gear
.param vdd=1.8 vin=0.06

vdd vdd 0 {vdd}
xvref vref 0 bench_vref
xibias ibias 0 bench_ibias iref={iref} cline={cline}

ishunt 0 hot {vin/10m}
xshunt inp inn 0 hot bench_shunt

* Hold EN low through the kit buffer
ven en_in 0 0
xen en_in en vdd 0 bench_en_driver

xdut vdd_dut 0 inp inn vref ibias en out run velsense
xadc out 0 bench_adc

* Measure the block's own pin apart from the EN driver
vpin vdd vdd_dut 0

.control
save i(vpin)
tran 10n 10u 0 100n
meas tran ipin_avg avg i(vpin) from=5u to=10u
let idd_off = 1e9*abs(ipin_avg)
echo "idd_off_na = $&idd_off"
.endc
.end
