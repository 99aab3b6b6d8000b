* velsense ol: open-loop gain and headroom at 0.9 V output and at both ends of the range
.include ../spice/velsense.spice
.include bench_parts.inc

.param vdd=1.8

vdd vdd 0 {vdd}
xvref vref 0 bench_vref
xibias ibias 0 bench_ibias iref={iref} cline={cline}
ven en 0 {vdd}

* Zero input holds OUT at VREF through the loop itself
ishunt 0 hot dc 0 ac 100
xshunt inp inn 0 hot bench_shunt

xdut vdd 0 inp inn vref ibias en out run velsense
xadc out 0 bench_adc

.control
save all
op
echo "out_v = $&v(out)"

* Measure the voltage across pair, tail, stage-2 source and stage-2 sink
let pair_vds = v(xdut.xcore.tail) - v(xdut.xcore.o1)
let tail_vds = v(vdd) - v(xdut.xcore.tail)
let source_vds = v(vdd) - v(out)
let sink_vds = v(out)
echo "pair_vds_v = $&pair_vds"
echo "tail_vds_v = $&tail_vds"
echo "source_vds_v = $&source_vds"
echo "sink_vds_v = $&sink_vds"

* Take the open-loop gain from the closed loop at 10 Hz
ac lin 1 10 10
let a = v(out)/(v(xdut.vp) - v(xdut.vn))
let gain_db = db(a)
echo "dc_gain_db = $&gain_db"

* Repeat at +60 and -60 mV (shunt current in A over 10 mOhm)
* Each end makes its own plots, so no value is carried over from the last one.
foreach current 6 -6
  set end = neg
  if $current > 0
    set end = pos
  end
  alter ishunt dc = $current
  op
  echo "out_{$end}_v = $&v(out)"
  let pair_vds_end = v(xdut.xcore.tail) - v(xdut.xcore.o1)
  let tail_vds_end = v(vdd) - v(xdut.xcore.tail)
  let source_vds_end = v(vdd) - v(out)
  let sink_vds_end = v(out)
  echo "pair_vds_{$end}_v = $&pair_vds_end"
  echo "tail_vds_{$end}_v = $&tail_vds_end"
  echo "source_vds_{$end}_v = $&source_vds_end"
  echo "sink_vds_{$end}_v = $&sink_vds_end"
  ac lin 1 10 10
  let gain_end_db = db(v(out)/(v(xdut.vp) - v(xdut.vn)))
  echo "dc_gain_{$end}_db = $&gain_end_db"
end
.endc
.end
