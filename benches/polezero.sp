* velsense polezero: loaded open-loop AC response at zero input
.include ../spice/velsense.spice
.include bench_parts.inc

.param vdd=1.8

vdd vdd 0 {vdd}
xvref vref 0 bench_vref
ven en 0 {vdd}

* Break the loop at OUT as in the loop bench
xibias ibias 0 bench_ibias iref={iref} cline={cline}
ishunt 0 hot dc 0 ac 0
xshunt inp inn 0 hot bench_shunt
xcore vdd 0 ibias en vp vn outa ena enb runa runb velsense_core
xnetwork vdd 0 inp inn vref vp vn outb ena enb runa runb velsense_network
vinj outa outb dc 0 ac 0
iinj 0 outb dc 0 ac 0
xadc outb 0 bench_adc

* Open the second copy at VN for AC only
* The inductor closes the loop at DC and the capacitor drives VN in AC, so the
* amplifier keeps its operating point and its real load (network and ADC).
xibias_open ibias_open 0 bench_ibias
ishunt_open 0 hot_open dc 0 ac 0
xshunt_open inp_open inn_open 0 hot_open bench_shunt
xcore_open vdd 0 ibias_open en vp_open vn_amp out_open ena_open enb_open runa_open runb_open velsense_core
xnetwork_open vdd 0 inp_open inn_open vref vp_open vn_open out_open ena_open enb_open runa_open runb_open velsense_network
lservo vn_open vn_amp 1e9
cdrive vn_amp drive 1
vdrive drive 0 dc 0 ac 0
xadc_open out_open 0 bench_adc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

save v(outa) v(outb) i(vinj) v(out_open) v(vn_amp)

* Inject voltage at OUT
alter vinj acmag = 1
ac dec 40 1k 1g
set voltage_plot = $curplot

* Inject current at OUT
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 1k 1g
set current_plot = $curplot

* Drive VN of the open copy
alter iinj acmag = 0
alter vdrive acmag = 1
ac dec 40 1k 1g

* Write T from the two injections, and A = -OUT/VN
let tv = -{$voltage_plot}.v(outa)/{$voltage_plot}.v(outb)
let ti = -{$current_plot}.i(vinj)/({$current_plot}.i(vinj) + 1)
let t = (tv*ti - 1)/(tv + ti + 2)
let tre = real(t)
let tim = imag(t)
wrdata polezero_loop.txt tre tim
let a = -v(out_open)/v(vn_amp)
let are = real(a)
let aim = imag(a)
wrdata polezero_open.txt are aim
.endc
.end
