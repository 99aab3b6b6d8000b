* velsense record: the model sampled at the strobe over duty-cycled wakes, sine input
.include bench_parts.inc
.include record_digital.inc
.include velsense_model.inc

* Coherent sampling: cycles and samples share no factor
.param samples=256 cycles=7 period=4u amplitude=55m
.param read_delay=2.9u
.csparam samples={samples} period={period} read_delay={read_delay}
.csparam t_first={wake_delay} t_stop={wake_delay + samples*period} half={vdd/2}
.option method=gear

vdd vdd 0 {vdd}
xvref vref 0 bench_vref
xibias ibias 0 bench_ibias iref={iref} cline={cline}

* Shunt voltage: a sine of the given amplitude
ishunt 0 hot SIN(0 {amplitude/10m} {cycles/(samples*period)})
xshunt inp inn 0 hot bench_shunt

nmodel vdd 0 inp inn vref ibias en out run velsense_card

* ADC: track from en until the strobe, bottom plate first, as in the channel bench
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
vreset reset_in 0 PULSE(0 {vdd} 0.4u 0.2n 0.2n 0.4u {period})
xreset_buffer reset_in 0 0 vdd vdd reset sky130_fd_sc_hd__buf_2
xreset top reset 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1

.control
set num_threads=1
pre_osdi build/model/velsense_model.osdi
save v(sample) v(hot) v(vref) v(top) v(bottom) v(fault)
tran 1n $&t_stop 0 10n

* No wake may raise fault
meas tran fault_peak max v(fault)
echo "fault_peak_v = $&fault_peak"

* Take each strobe, the input and VREF at it, and the held sample
let held = v(top) - v(bottom)
let k = 0
while k < samples
  let start = t_first + k*period
  let stop = start + period
  let read = start + read_delay
  meas tran hold_$&k when v(sample)=$&half rise=1 from=$&start to=$&stop
  let edge = hold_$&k
  meas tran vin_$&k find v(hot) at=$&edge
  meas tran vref_$&k find v(vref) at=$&edge
  meas tran held_$&k find held at=$&read
  let vin = vin_$&k
  let level = vref_$&k
  let value = held_$&k
  echo "sample $&k $&edge $&vin $&level $&value"
  let k = k + 1
end
.endc
.end
