* velsense model bench: wake settling of the model beside the transistors
.include bench_parts.inc
.include velsense_model.inc

.param vin=0.06
.param t_en=20u
.option method=gear

* Each view has the wake bench's own sources and loads
ven en_in 0 PWL(0 0 {t_en} 0 {t_en + 0.2n} {vdd})

* Transistors
vdd_t vdd_t 0 {vdd}
xvref_t vref_t 0 bench_vref
xibias_t ibias_t 0 bench_ibias iref={iref} cline={cline}
ishunt_t 0 hot_t {vin/10m}
xshunt_t inp_t inn_t 0 hot_t bench_shunt
xen_t en_in en_t vdd_t 0 bench_en_driver
xdut vdd_t 0 inp_t inn_t vref_t ibias_t en_t out_t run_t velsense
xadc_t out_t 0 bench_adc

* Model
vdd_m vdd_m 0 {vdd}
xvref_m vref_m 0 bench_vref
xibias_m ibias_m 0 bench_ibias iref={iref} cline={cline}
ishunt_m 0 hot_m {vin/10m}
xshunt_m inp_m inn_m 0 hot_m bench_shunt
xen_m en_in en_m vdd_m 0 bench_en_driver
nmodel vdd_m 0 inp_m inn_m vref_m ibias_m en_m out_m run_m velsense_card
xadc_m out_m 0 bench_adc

.control
set num_threads=1
pre_osdi build/model/velsense_model.osdi
save v(out_t) v(vref_t) v(en_t) v(run_t) v(xdut.xcore.pbias) i(vdd_t)
+ v(out_m) v(vref_m) v(en_m) v(run_m) i(vdd_m)
* Hold the step to 1 ns. At 10 ns the transistors' settling at +60 mV read 7 ns long,
* and the model's overshoot, near the band's edge, moved its settling by 67 ns.
tran 1n 33u 0 1n
set wr_singlescale
set wr_vecnames
option numdgt=9

* Write each view in the wake bench's columns
let out = v(out_t)
let vref = v(vref_t)
let en = v(en_t)
let pbias = v(xdut.xcore.pbias)
let idd = i(vdd_t)
let run = v(run_t)
wrdata wake_transistors.txt out vref en pbias idd run

* The model has no PBIAS, so its VREF fills that column and only settling is read from it
let out = v(out_m)
let vref = v(vref_m)
let en = v(en_m)
let pbias = v(vref_m)
let idd = i(vdd_m)
let run = v(run_m)
wrdata wake_model.txt out vref en pbias idd run
.endc
.end
