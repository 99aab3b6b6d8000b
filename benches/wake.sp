* velsense wake: settling after enable, into the ADC load
.include ../spice/velsense.spice
.include bench_parts.inc

.param vdd=1.8 vin=0.06
.param t_en=20u
.option method=gear

* Supplies and reference
vdd vdd 0 {vdd}
xvref vref 0 bench_vref
xibias ibias 0 bench_ibias iref={iref} cline={cline}

* Shunt current for vin across 10 mOhm
ishunt 0 hot {vin/10m}
xshunt inp inn 0 hot bench_shunt

* Enable through a kit buffer, 20 us after power-down
ven en_in 0 PWL(0 0 {t_en} 0 {t_en + 0.2n} {vdd})
xen en_in en vdd 0 bench_en_driver

xdut vdd 0 inp inn vref ibias en out run velsense
xadc out 0 bench_adc

.control
save v(out) v(vref) v(en) v(run) v(xdut.xcore.pbias) i(vdd)
tran 1n 33u 0 10n
let out = v(out)
let vref = v(vref)
let en = v(en)
let pbias = v(xdut.xcore.pbias)
let idd = i(vdd)
let run = v(run)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata wake.txt out vref en pbias idd run
.endc
.end
