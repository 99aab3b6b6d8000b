* velsense model bench: warm-up time from EN to RUN and the release
.include bench_parts.inc

.param vin=0
.param t_en=2u
.option method=gear

vdd vdd 0 {vdd}
xvref vref 0 bench_vref
xibias ibias 0 bench_ibias iref={iref} cline={cline}

ishunt 0 hot {vin/10m}
xshunt inp inn 0 hot bench_shunt

ven en_in 0 PWL(0 0 {t_en} 0 {t_en + 0.2n} {vdd})
xen en_in en vdd 0 bench_en_driver

xdut vdd 0 inp inn vref ibias en out run velsense
xadc out 0 bench_adc

.control
set num_threads=1
save v(en) v(run) v(out) v(vref)
tran 0.2n 5u 0 1n
let en = v(en)
let run = v(run)
let out = v(out)
let vref = v(vref)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata warmup.txt en run out vref
.endc
.end
