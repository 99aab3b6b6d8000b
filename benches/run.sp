* velsense run: RUN against the reference, present, absent and cut
.include ../spice/velsense.spice
.include bench_parts.inc

.param vdd=1.8 vin=0.06
.param t_en=2u t_cut=4u t_stop=8u
.csparam t_en={t_en} t_cut={t_cut} t_stop={t_stop} iref={iref}
.option method=gear

vdd vdd 0 {vdd}
xvref vref 0 bench_vref

* Reference sink whose current stops at t_cut
xibias ibias 0 bench_ibias iref={iref} cline={cline} t_cut={t_cut}

ishunt 0 hot {vin/10m}
xshunt inp inn 0 hot bench_shunt

ven en_in 0 PWL(0 0 {t_en} 0 {t_en + 0.2n} {vdd})
xen en_in en vdd 0 bench_en_driver

xdut vdd 0 inp inn vref ibias en out run velsense
xadc out 0 bench_adc

.control
save v(run) v(en) v(ibias) i(v.xibias.vmeter)
tran 1n $&t_stop 0 10n
let half = 0.5 * v(en)[length(v(en)) - 1]

* IBIAS pin and the current the sink delivers, settled, before the cut
let settled_from = t_en + 1u
let settled_to = t_cut - 100n
meas tran ibias_pin avg v(ibias) from=$&settled_from to=$&settled_to
meas tran sink_current avg i(v.xibias.vmeter) from=$&settled_from to=$&settled_to
let ibias_pin_v = ibias_pin
let sink_ua = 1e6 * sink_current
if iref > 0
  echo "ibias_pin_v = $&ibias_pin_v"
  echo "sink_ua = $&sink_ua"
  let sink_error_pct = 100 * abs(sink_current / iref - 1)
  echo "sink_error_pct = $&sink_error_pct"
end

* Highest RUN between EN and the cut, then the time to RUN if it rose
let peak_end = t_cut - 10n
meas tran run_peak max v(run) from=$&t_en to=$&peak_end
echo "run_high_v = $&run_peak"
if run_peak > half
  meas tran t_run when v(run)=half rise=1
  let run_ns = 1e9 * (t_run - t_en)
  echo "run_ns = $&run_ns"

  * Time from the cut to RUN low: zero if RUN was already low at the cut,
  * the whole rest of the run if it stayed high
  let last = t_stop - 10n
  meas tran run_at_cut find v(run) at=$&t_cut
  meas tran run_end find v(run) at=$&last
  let cut_fall_ns = 0
  if run_at_cut > half
    let cut_fall_ns = 1e9 * (t_stop - t_cut)
    if run_end < half
      meas tran t_fall when v(run)=half fall=1 from=$&t_cut
      let cut_fall_ns = 1e9 * (t_fall - t_cut)
    end
  end
  echo "cut_fall_ns = $&cut_fall_ns"
end
.endc
.end
