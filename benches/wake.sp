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
save v(out) v(xvref.source) v(en) v(run) v(xdut.xcore.pbias) i(vdd) i(v.xvref.vpin)
tran 1n 33u 0 1n

* VREF pin current from EN to RUN, positive into the pin
let half = 0.5 * v(en)[length(v(en)) - 1]
meas tran t_en_rise when v(en)=half rise=1
meas tran t_run_rise when v(run)=half rise=1
let ipin = i(v.xvref.vpin)
meas tran ipin_max max ipin from=$&t_en_rise to=$&t_run_rise
meas tran ipin_min min ipin from=$&t_en_rise to=$&t_run_rise
meas tran ipin_avg avg ipin from=$&t_en_rise to=$&t_run_rise
let vref_in_peak_ua = 1e6 * max(ipin_max, 0)
let vref_out_peak_ua = 1e6 * max(-ipin_min, 0)
let vref_mean_ua = 1e6 * ipin_avg
echo "vref_in_peak_ua = $&vref_in_peak_ua"
echo "vref_out_peak_ua = $&vref_out_peak_ua"
echo "vref_mean_ua = $&vref_mean_ua"

* Judge OUT against the reference source, which the pin current cannot move
let out = v(out)
let vref = v(xvref.source)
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
