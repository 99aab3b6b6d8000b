* velsense powerdown: supply and VREF pin currents after a real wake
.include ../spice/velsense.spice
.include bench_parts.inc

.option method=gear
.param vdd=1.8 vin=0.06
.param t_on=2u t_off=6u

vdd vdd 0 {vdd}
xvref vref 0 bench_vref
xibias ibias 0 bench_ibias iref={iref} cline={cline}

ishunt 0 hot {vin/10m}
xshunt inp inn 0 hot bench_shunt

* Wake the channel for 4 us, then power it down
ven en_in 0 PWL(0 0 {t_on} 0 {t_on + 0.2n} {vdd} {t_off} {vdd} {t_off + 0.2n} 0)
xen en_in en vdd 0 bench_en_driver

xdut vdd_dut 0 inp inn vref ibias en out run velsense
xadc out 0 bench_adc

* Measure the block's own pin apart from the EN driver
vpin vdd vdd_dut 0

.control
save i(vpin) i(v.xvref.vpin) v(run)
tran 10n 26u 0 20n

* Check that the wake really ran before judging the off-current
meas tran run_on max v(run) from=2u to=6u
echo "run_on_v = $&run_on"

* Average both pins from 5 to 20 us after EN falls
meas tran ipin_avg avg i(vpin) from=11u to=26u
meas tran ivref_avg avg i(v.xvref.vpin) from=11u to=26u
let idd_off = 1e9*abs(ipin_avg)
let vref_off = 1e9*ivref_avg
echo "idd_off_na = $&idd_off"
echo "vref_off_na = $&vref_off"
.endc
.end
