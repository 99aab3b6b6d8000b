* velsense margins: saturation margin of each amplifier device, schematic only
.include ../spice/velsense.spice
.include bench_parts.inc

.param vdd=1.8

vdd vdd 0 {vdd}
xvref vref 0 bench_vref
xibias ibias 0 bench_ibias iref={iref} cline={cline}
ven en 0 {vdd}

* Zero input holds OUT at VREF through the loop itself
ishunt 0 hot dc 0
xshunt inp inn 0 hot bench_shunt

xdut vdd 0 inp inn vref ibias en out run velsense
xadc out 0 bench_adc

.control
save all
op
echo "out_v = $&v(out)"

* Measure the margin over VDSAT of pair, tail, stage-2 source and sink.
* Device probes need the schematic, since the extraction renumbers devices.
let pair_margin = v(xdut.xcore.tail) - v(xdut.xcore.o1) - @m.xdut.xcore.xstage1.xm2.msky130_fd_pr__pfet_01v8[vdsat]
let tail_margin = v(vdd) - v(xdut.xcore.tail) - @m.xdut.xcore.xstage1.xm5.msky130_fd_pr__pfet_01v8[vdsat]
let source_margin = v(vdd) - v(out) - @m.xdut.xcore.xstage2.xm7.msky130_fd_pr__pfet_01v8[vdsat]
let sink_margin = v(out) - @m.xdut.xcore.xstage2.xm6.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo "pair_margin_v = $&pair_margin"
echo "tail_margin_v = $&tail_margin"
echo "source_margin_v = $&source_margin"
echo "sink_margin_v = $&sink_margin"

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
  let pair_margin_end = v(xdut.xcore.tail) - v(xdut.xcore.o1) - @m.xdut.xcore.xstage1.xm2.msky130_fd_pr__pfet_01v8[vdsat]
  let tail_margin_end = v(vdd) - v(xdut.xcore.tail) - @m.xdut.xcore.xstage1.xm5.msky130_fd_pr__pfet_01v8[vdsat]
  let source_margin_end = v(vdd) - v(out) - @m.xdut.xcore.xstage2.xm7.msky130_fd_pr__pfet_01v8[vdsat]
  let sink_margin_end = v(out) - @m.xdut.xcore.xstage2.xm6.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  echo "pair_margin_{$end}_v = $&pair_margin_end"
  echo "tail_margin_{$end}_v = $&tail_margin_end"
  echo "source_margin_{$end}_v = $&source_margin_end"
  echo "sink_margin_{$end}_v = $&sink_margin_end"
end
.endc
.end
