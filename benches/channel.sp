* velsense channel: the whole channel woken by velsense_seq, sampled by the ADC
.include ../spice/velsense.spice
.include bench_parts.inc
.include channel_digital.inc

.option method=gear
.param vdd=1.8
.param vin1=0.06 vin2=-0.06

* Run both wakes, or the first alone where no strobe is expected
.param wakes=2
.param t_stop={wakes > 1 ? 24.5u : 5.5u}
.csparam wakes={wakes} t_stop={t_stop} wake1_fall={wake1_fall} wake2_fall={wake2_fall}
.csparam restart_start={restart_start}

vdd vdd 0 {vdd}
xvref vref 0 bench_vref
xibias ibias 0 bench_ibias iref={iref} cline={cline}

* Shunt current: +60 mV for the first wake, -60 mV for the second
ishunt 0 hot PWL(0 {vin1/10m} 10u {vin1/10m} 10.1u {vin2/10m})
xshunt inp inn 0 hot bench_shunt

xdut vdd 0 inp inn vref ibias en out run velsense

* ADC: track from en until the strobe, bottom plate first
* The bottom-plate switch opens at the strobe's rising edge and the input
* switch about 1 ns later, so the charge that the input switch injects does
* not depend on the signal.
xnor_strobe sample ready 0 0 vdd vdd strobed sky130_fd_sc_hd__nor2_1
xand_track en strobed 0 0 vdd vdd track sky130_fd_sc_hd__and2_1
xdelay_track track 0 0 vdd vdd track_delayed sky130_fd_sc_hd__dlygate4sd3_1
xdelay_track_more track_delayed 0 0 vdd vdd track_late sky130_fd_sc_hd__dlygate4sd3_1
xinv_track track_late 0 0 vdd vdd track_late_b sky130_fd_sc_hd__inv_1
xadc_switch out adc_in track_late track_late_b vdd 0 bench_adc_switch
xadc_resistor adc_in top 0 sky130_fd_pr__res_high_po_2p85 L=0.5 mult=1
xadc_cap top bottom sky130_fd_pr__cap_mim_m3_1 W=70.56 L=70.56 MF=1
xor_bottom track reset 0 0 vdd vdd bottom_or sky130_fd_sc_hd__or2_1
xbuffer_bottom bottom_or 0 0 vdd vdd bottom_on sky130_fd_sc_hd__buf_4
xbottom bottom bottom_on 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1

* Reset the ADC capacitor to VSS before each wake
vreset reset_in 0 PWL(0 0 0.5u 0 0.5002u {vdd} 0.9u {vdd} 0.9002u 0
+ 19.5u 0 19.5002u {vdd} 19.9u {vdd} 19.9002u 0)
xreset_buffer reset_in 0 0 vdd vdd reset sky130_fd_sc_hd__buf_2
xreset top reset 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1

* Probe the sampling switch at the ends and middle of the output span
xprobe_low vdd 0 bench_switch_probe level=0.42
xprobe_mid vdd 0 bench_switch_probe level=0.9
xprobe_high vdd 0 bench_switch_probe level=1.38

.control
save v(en) v(sample) v(fault) v(top) v(bottom) v(hot) v(out) v(vref) v(wake) v(run)
+ i(v.xprobe_low.vhigh) i(v.xprobe_mid.vhigh) i(v.xprobe_high.vhigh)
tran 1n $&t_stop 0 5n
let half = 0.5*vecmax(v(en))

* Count the strobes
* Comparisons use gt and eq, because > in a control line redirects the
* output to a file.
let strobe_high = v(sample) gt half
let last = length(strobe_high) - 1
let before_last = last - 1
let strobe_now = strobe_high[1,$&last]
let strobe_before = strobe_high[0,$&before_last]
let strobe_rises = strobe_now * (1 - strobe_before)
* Round the count, since length times mean need not be a whole number
let strobes = floor(length(strobe_rises) * mean(strobe_rises) + 0.5)
echo "strobes = $&strobes"

* Read fault as each wake ends
meas tran fault_end1 find v(fault) at=$&wake1_fall
let fault1 = fault_end1 gt half
let faults = fault1
echo "fault1 = $&fault1"
if wakes gt 1
  meas tran fault_end2 find v(fault) at=$&wake2_fall
  let fault2 = fault_end2 gt half
  let faults = fault1 + fault2
  echo "fault2 = $&fault2"
end
echo "faults = $&faults"

* Time the restart of the second wake's count
if wakes gt 1
  meas tran t_restart_en_fall when v(en)=$&half fall=1 td=$&restart_start
  meas tran t_restart_run_fall when v(run)=$&half fall=1 td=$&restart_start
  meas tran t_restart_wake_rise when v(wake)=$&half rise=1 td=$&restart_start
  meas tran t_restart_en_rise when v(en)=$&half rise=1 td=$&restart_start
  meas tran t_restart_run_rise when v(run)=$&half rise=1 td=$&t_restart_en_rise
  meas tran t_restart_strobe when v(sample)=$&half rise=1 td=$&restart_start
  let restart_en_low = 1e9*(t_restart_en_rise - t_restart_en_fall)
  let restart_run_fall = 1e9*(t_restart_run_fall - t_restart_en_fall)
  let restart_run_rise = 1e9*(t_restart_run_rise - t_restart_en_rise)
  let restart_strobe = 1e9*(t_restart_strobe - t_restart_wake_rise)
  echo "restart_en_low_ns = $&restart_en_low"
  echo "restart_run_fall_ns = $&restart_run_fall"
  echo "restart_run_ns = $&restart_run_rise"
  echo "restart_strobe_ns = $&restart_strobe"
end

* Switch resistance at 0.42, 0.9 and 1.38 V
meas tran i_low avg i(v.xprobe_low.vhigh) from=1u to=2u
meas tran i_mid avg i(v.xprobe_mid.vhigh) from=1u to=2u
meas tran i_high avg i(v.xprobe_high.vhigh) from=1u to=2u
let r_low = abs(10m/i_low)
let r_mid = abs(10m/i_mid)
let r_high = abs(10m/i_high)
echo "switch_ohm_042 = $&r_low"
echo "switch_ohm_090 = $&r_mid"
echo "switch_ohm_138 = $&r_high"

* Judge the samples only after two strobes and no fault, one strobe a wake
if wakes gt 1 and strobes eq 2 and faults eq 0

  * Time the wakes and strobes
  * The second wake's strobe follows the third rise of en, after the restart.
  meas tran t_en1 when v(en)=$&half rise=1
  meas tran t_sample1 when v(sample)=$&half rise=1
  meas tran t_en2 when v(en)=$&half rise=3
  meas tran t_sample2 when v(sample)=$&half rise=2
  let wait1_ns = 1e9*(t_sample1 - t_en1)
  let wait2_ns = 1e9*(t_sample2 - t_en2)
  echo "wait1_ns = $&wait1_ns"
  echo "wait2_ns = $&wait2_ns"

  * Take OUT at each hold edge
  meas tran out_hold1 find v(out) when v(sample)=$&half rise=1
  meas tran out_hold2 find v(out) when v(sample)=$&half rise=2

  * Read the held samples across the capacitor, and the inputs
  let held = v(top) - v(bottom)
  meas tran held1 find held at=4u
  meas tran held2 find held at=23u
  meas tran input1 find v(hot) at=4u
  meas tran input2 find v(hot) at=23u
  meas tran ref1 find v(vref) at=4u
  meas tran ref2 find v(vref) at=23u
  let hold_step1 = 1000*abs(held1 - out_hold1)
  let hold_step2 = 1000*abs(held2 - out_hold2)
  let hold_step = max(hold_step1, hold_step2)
  echo "hold_step1_mv = $&hold_step1"
  echo "hold_step2_mv = $&hold_step2"
  echo "hold_step_mv = $&hold_step"

  * Judge each sample against VREF + 8 vin, so an offset cannot cancel
  let gain = (held1 - held2)/(input1 - input2)
  let sample1_error = 100*abs((held1 - ref1)/(8*input1) - 1)
  let sample2_error = 100*abs((held2 - ref2)/(8*input2) - 1)
  let error = max(sample1_error, sample2_error)
  echo "sample_gain = $&gain"
  echo "sample1_error_pct = $&sample1_error"
  echo "sample2_error_pct = $&sample2_error"
  echo "sample_gain_error_pct = $&error"
end
.endc
.end
