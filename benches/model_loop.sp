* velsense model bench: loop gain at zero, +60 and -60 mV and under a load current, by double injection at OUT
.include bench_parts.inc

vdd vdd 0 {vdd}
xvref vref 0 bench_vref
xibias ibias 0 bench_ibias iref={iref} cline={cline}
ven en 0 {vdd}

ishunt 0 hot dc 0 ac 0
xshunt inp inn 0 hot bench_shunt

* Break the loop between the amplifier's output and its loads
xcore vdd 0 ibias en vp vn outa ena enb runa runb velsense_core
xnetwork vdd 0 inp inn vref vp vn outb ena enb runa runb velsense_network
vinj outa outb dc 0 ac 0
iinj 0 outb dc 0 ac 0
iload outb 0 dc 0
xadc outb 0 bench_adc

.control
set num_threads=1
save v(outa) v(outb) v(hot) i(vinj)

* Measure the output current at zero input, unloaded, sourcing and sinking 80 uA
op
let out_current = i(vinj)
echo "out_current_zero_a = $&out_current"
alter iload dc = 80u
op
let out_current = i(vinj)
echo "out_current_source_a = $&out_current"
alter iload dc = -80u
op
let out_current = i(vinj)
echo "out_current_sink_a = $&out_current"
alter iload dc = 0

set wr_singlescale
set wr_vecnames
option numdgt=9

* Sweep zero, +60 and -60 mV (shunt current in A over 10 mOhm)
foreach current 0 6 -6
  alter ishunt dc = $current

  * Inject voltage
  alter vinj acmag = 1
  alter iinj acmag = 0
  alter ishunt acmag = 0
  ac dec 40 1k 1g
  set voltage_plot = $curplot

  * Inject current
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 40 1k 1g
  set current_plot = $curplot

  * Drive the closed loop from the shunt
  alter iinj acmag = 0
  alter ishunt acmag = 100
  ac dec 40 1k 1g

  let tv = -{$voltage_plot}.v(outa)/{$voltage_plot}.v(outb)
  let ti = -{$current_plot}.i(vinj)/({$current_plot}.i(vinj) + 1)
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tre = real(t)
  let tim = imag(t)
  let hmag = mag(v(outb)/v(hot))
  wrdata loop_{$current}.txt tre tim hmag
end

* Sweep the load at zero input: 80 uA out of OUT, then 80 uA into it
alter ishunt dc = 0
foreach load 80u -80u
  alter iload dc = $load

  * Inject voltage
  alter vinj acmag = 1
  alter iinj acmag = 0
  alter ishunt acmag = 0
  ac dec 40 1k 1g
  set voltage_plot = $curplot

  * Inject current
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 40 1k 1g
  set current_plot = $curplot

  * Drive the closed loop from the shunt
  alter iinj acmag = 0
  alter ishunt acmag = 100
  ac dec 40 1k 1g

  let tv = -{$voltage_plot}.v(outa)/{$voltage_plot}.v(outb)
  let ti = -{$current_plot}.i(vinj)/({$current_plot}.i(vinj) + 1)
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tre = real(t)
  let tim = imag(t)
  let hmag = mag(v(outb)/v(hot))
  wrdata loop_load_{$load}.txt tre tim hmag
end
.endc
.end
