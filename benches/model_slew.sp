* velsense model bench: open-loop slew of the core
.include bench_parts.inc

.option method=gear

vdd vdd 0 {vdd}
xibias ibias 0 bench_ibias iref={iref} cline={cline}
ven en 0 {vdd}

* Overdrive the pair by 300 mV either way around the common mode at zero input
vp vp 0 0.1
vn vn 0 PWL(0 0.4 3u 0.4 3.001u -0.2 6u -0.2 6.001u 0.4)

* Loads: the network's legs and the ADC, as in the core_ol bench
rload out 0 90k
xadc out 0 bench_adc

xdut vdd 0 ibias en vp vn out ena enb runa runb velsense_core

.control
set num_threads=1
save v(out)
tran 0.2n 9u 0 1n
let out = v(out)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata slew.txt out
.endc
.end
