* velsense psrr: input-referred supply rejection, closed loop
.include ../spice/velsense.spice
.include bench_parts.inc

.param vdd=1.8

vdd vdd 0 dc {vdd} ac 0
xvref vref 0 bench_vref
xibias ibias 0 bench_ibias iref={iref} cline={cline}
ven en 0 {vdd}

* Shunt at zero current, the operating point of a sample at zero input
ishunt 0 hot dc 0 ac 0
xshunt inp inn 0 hot bench_shunt

xdut vdd 0 inp inn vref ibias en out run velsense
xadc out 0 bench_adc

.control
set num_threads=1
save v(out) v(hot)

* Drive the supply
alter vdd acmag = 1
ac dec 20 10k 10meg
set supply_plot = $curplot

* Drive the input, 1 mV across the shunt
alter vdd acmag = 0
alter ishunt acmag = 0.1
ac dec 20 10k 10meg

* Rejection: signal gain over supply gain, both to OUT
let rejection = db(mag(v(out) / v(hot))) - db(mag({$supply_plot}.v(out)))
meas ac psrr_100k_db find rejection at=100k
meas ac psrr_1meg_db find rejection at=1meg
.endc
.end
