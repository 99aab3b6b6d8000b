* velsense channel digital side

.param settle_cycles = 100     ; clocks from en to sample
.param clock_period = 20n      ; 50 MHz
.param clock_delay = 7n        ; first clock edge
.param clock_edge = 0.5n       ; clock rise and fall
.param reset_release = 205n    ; rst_n rises
.param wake_edge = 0.5n        ; wake rise and fall
.param wake1_rise = 1u         ; first wake
.param wake1_fall = 5u
.param wake2_rise = 20u        ; second wake
.param wake2_fall = 24u
.param restart_start = 20.49225u ; wake dropout that restarts the second wake's count
.param restart_width = 40n
.param dropout_start = 20.992u ; wake dropout that the synchroniser misses
.param dropout_width = 10n

* Drive clock, reset and wake
vclk clk 0 PULSE(0 {vdd} {clock_delay} {clock_edge} {clock_edge}
+ {clock_period/2 - clock_edge} {clock_period})
vrst_n rst_n 0 PWL(0 0 {reset_release} 0 {reset_release + clock_edge} {vdd})

* Hold wake low across the clock edges at 20.50725 and 20.52725 us, 5 ns clear
* of the edges on either side. The synchroniser sees it, so en falls 500 ns
* into the second wake's count for two clocks and the count starts again.
* Place the short dropout 5 ns clear of the clock edges on either side (edges
* at 20.98725 and 21.00725 us), so the synchroniser never samples it low.
vwake wake 0 PWL(0 0
+ {wake1_rise} 0 {wake1_rise + wake_edge} {vdd}
+ {wake1_fall} {vdd} {wake1_fall + wake_edge} 0
+ {wake2_rise} 0 {wake2_rise + wake_edge} {vdd}
+ {restart_start} {vdd} {restart_start + wake_edge} 0
+ {restart_start + restart_width} 0 {restart_start + restart_width + wake_edge} {vdd}
+ {dropout_start} {vdd} {dropout_start + wake_edge} 0
+ {dropout_start + dropout_width} 0 {dropout_start + dropout_width + wake_edge} {vdd}
+ {wake2_fall} {vdd} {wake2_fall + wake_edge} 0)

* Set settle_cycles bits
vsettle7 seq_settle7 0 {vdd * (floor(settle_cycles / 128) - 2 * floor(settle_cycles / 256))}
vsettle6 seq_settle6 0 {vdd * (floor(settle_cycles / 64) - 2 * floor(settle_cycles / 128))}
vsettle5 seq_settle5 0 {vdd * (floor(settle_cycles / 32) - 2 * floor(settle_cycles / 64))}
vsettle4 seq_settle4 0 {vdd * (floor(settle_cycles / 16) - 2 * floor(settle_cycles / 32))}
vsettle3 seq_settle3 0 {vdd * (floor(settle_cycles / 8) - 2 * floor(settle_cycles / 16))}
vsettle2 seq_settle2 0 {vdd * (floor(settle_cycles / 4) - 2 * floor(settle_cycles / 8))}
vsettle1 seq_settle1 0 {vdd * (floor(settle_cycles / 2) - 2 * floor(settle_cycles / 4))}
vsettle0 seq_settle0 0 {vdd * (settle_cycles - 2 * floor(settle_cycles / 2))}

* Bridge the inputs
aseq_in [clk rst_n wake run seq_settle7 seq_settle6 seq_settle5 seq_settle4
+ seq_settle3 seq_settle2 seq_settle1 seq_settle0]
+ [seq_clk_d seq_rst_n_d seq_wake_d seq_run_d seq_settle7_d seq_settle6_d seq_settle5_d
+ seq_settle4_d seq_settle3_d seq_settle2_d seq_settle1_d seq_settle0_d] seq_in_bridge
.model seq_in_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1p fall_delay=1p

* Run the sequencer in Icarus
* The first node of each list is the most significant bit of the wrapper's
* vector. The output delay of 100 ps stands in for the flip-flops' clock-to-Q.
aseq [seq_clk_d seq_rst_n_d seq_wake_d seq_run_d seq_settle7_d seq_settle6_d seq_settle5_d
+ seq_settle4_d seq_settle3_d seq_settle2_d seq_settle1_d seq_settle0_d]
+ [seq_en_d seq_sample_d seq_ready_d seq_fault_d] seq_cosim
.model seq_cosim d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/seq/velsense_seq.vvp"] delay=100p

* Bridge the outputs
aseq_out [seq_en_d seq_sample_d seq_ready_d seq_fault_d]
+ [seq_en_a seq_sample_a seq_ready_a seq_fault_a]
+ seq_out_bridge
.model seq_out_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=200p t_fall=200p

* Buffer each output with a kit cell
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
xseq_en_buffer seq_en_a 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xseq_sample_buffer seq_sample_a 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
xseq_ready_buffer seq_ready_a 0 0 vdd vdd ready sky130_fd_sc_hd__buf_2
xseq_fault_buffer seq_fault_a 0 0 vdd vdd fault sky130_fd_sc_hd__buf_2
