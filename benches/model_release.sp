* velsense model bench: the model's releases at 0, +20 and -20 mV, without and with its load dependence
.include bench_parts.inc
.include release_cards.inc

.param t_en=2u
.option method=gear

vdd vdd 0 {vdd}
xvref vref 0 bench_vref
ven en_in 0 PWL(0 0 {t_en} 0 {t_en + 0.2n} {vdd})
xen en_in en vdd 0 bench_en_driver

* The model draws nothing from VREF, EN, INP or INN, so the copies share them
ishunt_zero 0 hot_zero 0
xshunt_zero inp_zero inn_zero 0 hot_zero bench_shunt
ishunt_pos 0 hot_pos 2
xshunt_pos inp_pos inn_pos 0 hot_pos bench_shunt
ishunt_neg 0 hot_neg -2
xshunt_neg inp_neg inn_neg 0 hot_neg bench_shunt

* Without the load dependence
xibias_zu ibias_zu 0 bench_ibias iref={iref} cline={cline}
nzero_unloaded vdd 0 inp_zero inn_zero vref ibias_zu en out_zu run_zu velsense_unloaded
xadc_zu out_zu 0 bench_adc
xibias_pu ibias_pu 0 bench_ibias iref={iref} cline={cline}
npos_unloaded vdd 0 inp_pos inn_pos vref ibias_pu en out_pu run_pu velsense_unloaded
xadc_pu out_pu 0 bench_adc
xibias_nu ibias_nu 0 bench_ibias iref={iref} cline={cline}
nneg_unloaded vdd 0 inp_neg inn_neg vref ibias_nu en out_nu run_nu velsense_unloaded
xadc_nu out_nu 0 bench_adc

* With it
xibias_zl ibias_zl 0 bench_ibias iref={iref} cline={cline}
nzero_loaded vdd 0 inp_zero inn_zero vref ibias_zl en out_zl run_zl velsense_loaded
xadc_zl out_zl 0 bench_adc
xibias_pl ibias_pl 0 bench_ibias iref={iref} cline={cline}
npos_loaded vdd 0 inp_pos inn_pos vref ibias_pl en out_pl run_pl velsense_loaded
xadc_pl out_pl 0 bench_adc
xibias_nl ibias_nl 0 bench_ibias iref={iref} cline={cline}
nneg_loaded vdd 0 inp_neg inn_neg vref ibias_nl en out_nl run_nl velsense_loaded
xadc_nl out_nl 0 bench_adc

.control
set num_threads=1
pre_osdi build/model/velsense_model.osdi
save v(en) v(vref) v(out_zu) v(run_zu) v(out_pu) v(run_pu) v(out_nu) v(run_nu)
+ v(out_zl) v(run_zl) v(out_pl) v(run_pl) v(out_nl) v(run_nl)
tran 0.2n 5u 0 1n
set wr_singlescale
set wr_vecnames
option numdgt=9
let en = v(en)
let vref = v(vref)

* Write each copy in the warm-up deck's columns
foreach copy zu pu nu zl pl nl
  let run = v(run_{$copy})
  let out = v(out_{$copy})
  wrdata release_{$copy}.txt en run out vref
end
.endc
.end
