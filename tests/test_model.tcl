# Model bench tests

source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [file join $root benches model.tcl]
puts "scratch folder $scratch"

# Check a value against an expected one within a relative tolerance
proc expect_close {name got expected tolerance} {
    if {![string is double -strict $got]} {
        report $name 0 "got '$got', not a number"
    } elseif {abs($got - $expected) > $tolerance * abs($expected)} {
        report $name 0 [format "got %.6g, expected %.6g" $got $expected]
    } else {
        report $name 1
    }
}

# Check that a script raises an error whose message matches a pattern
proc expect_error {name script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        report $name 0 "no error, returned '$message'"
    } elseif {![string match $pattern $message]} {
        report $name 0 "error '$message' does not match '$pattern'"
    } else {
        report $name 1
    }
}

# Build a trapezoid: rise from 0 at one rate, hold, fall at another
proc trapezoid {rise fall} {
    set times {}
    set values {}
    for {set k 0} {$k <= 6000} {incr k} {
        set t [expr {$k * 1e-9}]
        if {$t < 1e-6} {
            set v 0.0
        } elseif {$t < 3e-6} {
            set v [expr {min(1.8, $rise * ($t - 1e-6))}]
        } else {
            set v [expr {max(0.0, 1.8 - $fall * ($t - 3e-6))}]
        }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

# Write a wake in the wake bench's columns: EN at 20 us, exponential from VREF after 200 ns
proc write_exponential_wake {path vin final tau {vref 0.9}} {
    set channel [open $path w]
    puts $channel " time out vref en pbias idd run"
    for {set k 0} {$k <= 3400} {incr k} {
        set t [expr {$k < 200 ? $k * 100e-9 : 20e-6 + ($k - 200) * 4e-9}]
        set s [expr {($k - 200) * 4e-9}]
        set en [expr {min(1.8, max(0.0, 1.8 * $s / 4e-9))}]
        set run [expr {$k > 250 ? 1.8 : 0.0}]
        set out [expr {$vref + ($k > 250 ? $final * (1 - exp(-($s - 200e-9) / $tau)) : 0.0)}]
        puts $channel [format " %.9e %.9e %.9e %.3f 0.7 -1e-4 %.3f" $t $out $vref $en $run]
    }
    close $channel
    return $path
}

# Figures from a log
set log "Circuit: * title\nup                  =  1.08e+07 at=  3.1e-06\nout_zero_v = -5.3e-04\nibias_v = 0.6476\nnote = text"
set figures [parse_figures $log {out_zero_v ibias_v}]
expect_close "parse_figures value" [dict get $figures out_zero_v] -5.3e-4 1e-9
expect_close "parse_figures second value" [dict get $figures ibias_v] 0.6476 1e-9
expect_error "parse_figures missing name" {parse_figures $log {out_zero_v out_pos_v}} "*out_pos_v*"
expect_error "parse_figures garbled value" {parse_figures "gain = 7.9x" gain} "*not a number*"
expect_error "parse_figures printed twice" {parse_figures "gain = 7.9\ngain = 8.1" gain} "*more than once*"

# Offset and gain, with the two inputs in either order
set dc [dc_parameters {out_zero_v -5.3e-4 ibias_v 0.65 out_pos_v 0.4773 vin_pos_v 0.06 out_neg_v -0.4784 vin_neg_v -0.06}]
expect_close "dc gain" [dict get $dc gain] 7.9641667 1e-6
expect_close "dc offset, input-referred" [dict get $dc offset] [expr {-5.3e-4 / 7.9641667}] 1e-6
set dc [dc_parameters {out_zero_v 2e-3 ibias_v 0.65 out_pos_v -0.4784 vin_pos_v -0.06 out_neg_v 0.4773 vin_neg_v 0.06}]
expect_close "dc gain, inputs swapped" [dict get $dc gain] 7.9641667 1e-6
expect_close "dc offset keeps its sign" [dict get $dc offset] [expr {2e-3 / 7.9641667}] 1e-6
expect_close "dc upper level, inputs swapped" [dict get $dc level_pos] 0.4773 1e-9
expect_close "dc lower level, inputs swapped" [dict get $dc level_neg] -0.4784 1e-9
expect_error "dc levels on one side of zero" {dc_parameters {out_zero_v 0 ibias_v 0.65 out_pos_v 0.5 vin_pos_v 0.06 out_neg_v 0.02 vin_neg_v -0.06}} "*does not span zero*"
expect_error "dc equal inputs" {dc_parameters {out_zero_v 0 ibias_v 0.65 out_pos_v 0.4 vin_pos_v 0.06 out_neg_v 0.3 vin_neg_v 0.06}} "*equal*"
expect_error "dc inverted gain" {dc_parameters {out_zero_v 0 ibias_v 0.65 out_pos_v -0.4 vin_pos_v 0.06 out_neg_v 0.4 vin_neg_v -0.06}} "*not positive*"

# Slew between 0.6 and 1.2 V, unequal rates in both orders
lassign [trapezoid 10e6 20e6] times values
lassign [slew_rates $times $values 0.6 1.2] rise fall
expect_close "slew rise 10 V/us" $rise 10e6 1e-3
expect_close "slew fall 20 V/us" $fall 20e6 1e-3
lassign [trapezoid 20e6 10e6] times values
lassign [slew_rates $times $values 0.6 1.2] rise fall
expect_close "slew rise 20 V/us" $rise 20e6 1e-3
expect_close "slew fall 10 V/us" $fall 10e6 1e-3
expect_error "slew with no falling edge" {slew_rates $times [lmap v $values {expr {min($v, 1.0)}}] 0.6 1.2} "*never crosses*"
expect_error "slew levels swapped" {slew_rates $times $values 1.2 0.6} "*out of order*"

# Warm-up from EN to RUN
set times {}
set en {}
set run {}
for {set k 0} {$k <= 3000} {incr k} {
    set t [expr {$k * 1e-9}]
    lappend times $t
    lappend en [expr {$t > 1e-6 ? 1.8 : 0.0}]
    lappend run [expr {$t > 1.2315e-6 ? 1.8 : 0.0}]
}
expect_close "warm-up 231.5 ns" [warmup_time $times $en $run] 231.5e-9 0.01
expect_error "warm-up with RUN high before EN" {warmup_time $times $en [lmap v $run {expr {1.8}}]} "*never crosses*"
expect_error "warm-up with EN low" {warmup_time $times [lmap v $en {expr {0.0}}] $run} "*EN never rises*"

# Release area: an exponential after RUN on a final value, either sign
proc release_wave {height tau {stop 4e-6}} {
    set times {}
    set en {}
    set run {}
    set out {}
    for {set k 0} {$k * 0.5e-9 <= $stop} {incr k} {
        set t [expr {$k * 0.5e-9}]
        lappend times $t
        lappend en [expr {$t >= 1e-6 ? 1.8 : 0.0}]
        lappend run [expr {$t >= 1.2e-6 ? 1.8 : 0.0}]
        lappend out [expr {0.9 + ($t > 1.2e-6 ? $height * exp(-($t - 1.2e-6) / $tau) : 0.0)}]
    }
    return [list $times $out $en $run]
}
lassign [release_wave 0.05 40e-9] times out en run
expect_close "release area of 50 mV over 40 ns" [release_area $times $out $en $run] 2e-9 0.01
lassign [release_wave -0.02 80e-9] times out en run
expect_close "release area of -20 mV over 80 ns" [release_area $times $out $en $run] -1.6e-9 0.01
lassign [release_wave 0.05 40e-9 2.5e-6] times out en run
expect_error "release data too short" {release_area $times $out $en $run} "*less than*"
lassign [release_wave 0.05 40e-9] times out en run
expect_error "release without RUN" {release_area $times $out $en [lmap v $run {expr {0.0}}]} "*never crosses*"
expect_error "release with EN and RUN swapped" {release_area $times $out $run $en} "*never crosses*"
expect_error "release with a flat OUT" {release_area $times [lmap v $out {expr {0.9}}] $en $run} "*does not move*"

# Kick size and growth at a 2.5 MHz crossover, the two releases in either order
expect_close "kick size" [kick_size 2e-9 2.5e6] [expr {2e-9 * 2 * acos(-1) * 2.5e6}] 1e-9
expect_close "kick size of a negative area" [kick_size -1e-9 2.5e6] [expr {-1e-9 * 2 * acos(-1) * 2.5e6}] 1e-9
expect_close "kick gain" [kick_gain -3e-9 0.16 13e-9 -0.16 2.5e6] 0.2146 0.001
expect_close "kick gain, releases swapped" [kick_gain 13e-9 -0.16 -3e-9 0.16 2.5e6] 0.2146 0.001
set value [kick_gain [expr {-0.16 / (2 * acos(-1) * 2.5e6)}] 0.16 [expr {0.08 / (2 * acos(-1) * 2.5e6)}] -0.08 2.5e6]
report "kick gain of a pure step" [expr {abs($value) < 1e-9}] "got $value"
expect_error "kick gain from equal steps" {kick_gain 1e-9 0.16 2e-9 0.16 2.5e6} "*same step*"

# Interpolation inside the data and refusal outside it
set times {0.0 1e-9 3e-9}
set values {0.0 2.0 -2.0}
set value [value_at $times $values 2e-9]
report "value between samples" [expr {abs($value) < 1e-12}] "got $value"
expect_close "value on a rising segment" [value_at $times $values 0.25e-9] 0.5 1e-9
expect_close "value on a falling segment" [value_at $times $values 2.5e-9] -1.0 1e-9
expect_error "value past the data" {value_at $times $values 4e-9} "*no data*"
expect_error "value before the data" {value_at $times $values -1e-9} "*no data*"

# Release sampled from RUN about its last value
lassign [release_wave 0.05 40e-9] times out en run
set samples [release_samples $times $out $en $run 2e-6 1e-9]
expect_close "release samples, count" [llength $samples] 2000 1e-9
expect_close "release sample 10 ns after RUN" [lindex $samples 10] [expr {0.05 * exp(-9.75 / 40)}] 0.002
expect_close "release sample 40 ns after RUN" [lindex $samples 40] [expr {0.05 * exp(-39.75 / 40)}] 0.002
lassign [release_wave -0.02 80e-9] times out en run
set samples [release_samples $times $out $en $run 2e-6 1e-9]
expect_close "release sample of a negative lift" [lindex $samples 80] [expr {-0.02 * exp(-79.75 / 80)}] 0.002
lassign [release_wave 0.05 40e-9 2.5e-6] times out en run
expect_error "release samples past the data" {release_samples $times $out $en $run 2e-6 1e-9} "*less than*"
lassign [release_wave 0.05 40e-9] times out en run
expect_error "release samples without RUN" {release_samples $times $out $en [lmap v $run {expr {0.0}}] 2e-6 1e-9} "*never crosses*"

# The model's linear release at a 2.5 MHz crossover and 74 degrees of phase margin.
# A lift leaves an area of lift over loop gain, an offset one of offset times its time,
# and the lift dies out with the closed loop's slower real pole.
set loop_gain [expr {2 * acos(-1) * 2.5e6}]
set delay [loop_delay 2.5e6 74.0]
expect_close "loop delay" $delay [expr {tan(8.0 * acos(-1) / 180) / $loop_gain}] 1e-9
proc response_area {response step} {
    set area 0.0
    foreach value $response {
        set area [expr {$area + $value * $step}]
    }
    return [expr {$area - 0.5 * [lindex $response 0] * $step}]
}
set lift [release_response $loop_gain $delay 0.08 0.0 1.0 1e-9 1500]
expect_close "release lift starts at zero" [expr {1.0 + [lindex $lift 0]}] 1.0 1e-9
expect_close "release lift area" [response_area $lift 1e-9] [expr {0.08 / $loop_gain}] 0.005
set product [expr {$loop_gain * $delay}]
set pole [expr {((1 - $product) - sqrt((1 - $product) ** 2 - 4 * $product)) / (2 * $delay)}]
expect_close "release lift tail" [expr {[lindex $lift 500] / [lindex $lift 400]}] [expr {exp(-100e-9 * $pole)}] 0.002
set drift [release_response $loop_gain $delay 0.0 0.003 80e-9 1e-9 1500]
expect_close "release offset area" [response_area $drift 1e-9] [expr {0.003 * 80e-9}] 0.005
set negative [release_response $loop_gain $delay -0.08 0.0 1.0 1e-9 1500]
expect_close "release of a negative lift" [lindex $negative 60] [expr {-[lindex $lift 60]}] 1e-9
expect_error "release with no loop gain" {release_response 0 $delay 0.08 0.0 1.0 1e-9 10} "*positive*"

# Split of a release made by the model itself, and of its mirror image
set slow_time [expr {5e-9 * 100.0 ** (12 / 60.0)}]
set tail_time [expr {5e-9 * 100.0 ** (36 / 60.0)}]
foreach {name kick slow tail} {"" 0.02 0.15 0.03 ", signs swapped" -0.02 -0.15 -0.03} {
    set fast [release_response $loop_gain $delay $kick 0.0 1.0 1e-9 1000]
    set drift [release_response $loop_gain $delay 0.0 $slow $slow_time 1e-9 1000]
    set trail [release_response $loop_gain $delay 0.0 $tail $tail_time 1e-9 1000]
    set samples [lmap f $fast d $drift r $trail {expr {$f + $d + $r}}]
    set area [expr {$kick / $loop_gain + $slow * $slow_time + $tail * $tail_time}]
    set parts [release_fit $samples 1e-9 $area 2.5e6 74.0 1e-3]
    expect_close "release split, fast lift$name" [dict get $parts kick] $kick 0.01
    expect_close "release split, offset at RUN$name" [dict get $parts slow_kick] [expr {$slow + $tail}] 0.01
    expect_close "release split, slow time$name" [dict get $parts slow_time] $slow_time 0.01
    expect_close "release split, tail$name" [dict get $parts tail_kick] $tail 0.01
    expect_close "release split, tail time$name" [dict get $parts tail_time] $tail_time 0.01
}
expect_error "release split of too few samples" {release_fit [lrange $samples 0 50] 1e-9 $area 2.5e6 74.0 1e-3} "*fewer than 100*"
expect_error "release split with no band" {release_fit $samples 1e-9 $area 2.5e6 74.0 0} "*band*"

# Load current of the loaded loop runs, a missing run and runs swapped or lopsided
set currents {out_current_zero_a 10e-6 out_current_source_a 90.2e-6 out_current_sink_a -69.8e-6}
expect_close "load current" [load_probe $currents] 80e-6 1e-9
expect_error "load current, runs swapped" {load_probe {out_current_zero_a 10e-6 out_current_source_a -69.8e-6 out_current_sink_a 90.2e-6}} "*do not source and sink*"
expect_error "load current, lopsided" {load_probe {out_current_zero_a 10e-6 out_current_source_a 90e-6 out_current_sink_a -30e-6}} "*a fifth*"
expect_error "load current without the sinking run" {load_probe {out_current_zero_a 10e-6 out_current_source_a 90e-6}} "*no out_current_sink_a*"

# Part of a release with one sign at both inputs, and its mirror image
set zero {0.0 0.05 0.03 0.01}
set pos {0.0 -0.12 -0.06 -0.01}
set neg {0.0 0.20 0.10 0.03}
set even [even_part $zero $pos $neg]
set expected {0.0 -0.01 -0.01 0.0}
report "even part" [expr {[llength $even] == 4 && [tcl::mathop::+ {*}[lmap a $even b $expected {expr {abs($a - $b)}}]] < 1e-12}] "got $even"
set even [even_part [lmap v $zero {expr {-$v}}] [lmap v $neg {expr {-$v}}] [lmap v $pos {expr {-$v}}]]
report "even part, signs swapped" [expr {[tcl::mathop::+ {*}[lmap a $even b $expected {expr {abs($a + $b)}}]] < 1e-12}] "got $even"
expect_error "even part with a short release" {even_part $zero [lrange $pos 0 2] $neg} "*not one equal count*"
expect_error "even part of nothing" {even_part {} {} {}} "*not one equal count*"

# Load scale: a known weight, the mirror image, the two model runs swapped, and refusals
set unloaded {}
set loaded {}
for {set k 0} {$k < 400} {incr k} {
    lappend unloaded [expr {-0.5e-3 * sin($k / 40.0) * exp(-$k / 100.0)}]
    lappend loaded [expr {-4.5e-3 * sin($k / 40.0) * exp(-$k / 100.0)}]
}
set transistors [lmap u $unloaded l $loaded {expr {$u + 0.3 * ($l - $u)}}]
expect_close "load scale" [load_scale $transistors $unloaded $loaded] 0.3 1e-9
set flip {values {lmap v $values {expr {-$v}}}}
expect_close "load scale, signs swapped" [load_scale [apply $flip $transistors] [apply $flip $unloaded] \
    [apply $flip $loaded]] 0.3 1e-9
expect_close "load scale, model runs swapped" [load_scale $transistors $loaded $unloaded] 0.7 1e-9
set against [lmap u $unloaded l $loaded {expr {$u - 0.3 * ($l - $u)}}]
expect_error "load scale against the model" {load_scale $against $unloaded $loaded} "*runs against*"
expect_error "load scale with no load dependence" {load_scale $transistors $unloaded $unloaded} "*does not change*"
expect_error "load scale with a short run" {load_scale $transistors [lrange $unloaded 1 end] $loaded} "*not one equal count*"
expect_error "load scale of nothing" {load_scale {} {} {}} "*not one equal count*"

# Final value: the worse sign in either order, as a magnitude
expect_close "final error, worse sign second" [final_error {0.06 0.4773 0.4771 -0.06 -0.4784 -0.4790}] 6e-4 1e-9
expect_close "final error, worse sign first" [final_error {-0.06 -0.4784 -0.4790 0.06 0.4773 0.4771}] 6e-4 1e-9
expect_close "final error, model above" [final_error {0.06 0.4773 0.4980}] 0.0207 1e-9
expect_error "final error with nothing to compare" {final_error {}} "*no final values*"

# Settling error: the worse sign in either order, as a magnitude
expect_close "settle error, worse sign second" [settle_error {0.06 438.0 450.0 -0.06 549.0 441.0}] [expr {100.0 * 108 / 549}] 1e-9
expect_close "settle error, worse sign first" [settle_error {-0.06 549.0 441.0 0.06 438.0 450.0}] [expr {100.0 * 108 / 549}] 1e-9
expect_close "settle error, model slower" [settle_error {0.06 400.0 500.0 -0.06 400.0 380.0}] 25.0 1e-9
expect_error "settle error with no transistor time" {settle_error {0.06 0.0 450.0}} "*not positive*"
expect_error "settle error with nothing to compare" {settle_error {}} "*no settling*"

# Model card in the model's own units, under its default name and another
set figures {gain 7.96457 offset_mv -0.0662 ibias_v 0.6476 level_pos_v 0.4774 level_neg_v -0.4784
    crossover_mhz 2.4199 crossover_pos_mhz 2.3831 crossover_neg_mhz 2.367
    phase_margin_deg 73.8664 phase_margin_pos_deg 73.612 phase_margin_neg_deg 74.474
    load_probe_ua 79.944 load_scale 0.5031 crossover_source_mhz 2.2797 crossover_sink_mhz 2.5173
    phase_margin_source_deg 65.8182 phase_margin_sink_deg 76.9277
    slew_rise_v_us 10.5719 slew_fall_v_us 18.0189 warmup_ns 232.73 kick_mv 79.367 kick_gain 0.1953
    slow_kick_mv 194.63 slow_time_ns 12.559 tail_kick_mv 31.698 tail_time_ns 53.989}
set card [model_card $figures]
set missing {}
foreach item {gain=7.96457 offset=-6.62e-05 ibias_v=0.6476 level_pos=0.4774 level_neg=-0.4784
        crossover=2.4199e+06 crossover_pos=2.3831e+06 crossover_neg=2.367e+06
        phase_margin=73.8664 phase_margin_pos=73.612 phase_margin_neg=74.474
        load_probe=7.9944e-05 load_scale=0.5031 crossover_source=2.2797e+06 crossover_sink=2.5173e+06
        phase_margin_source=65.8182 phase_margin_sink=76.9277
        slew_rise=1.05719e+07 slew_fall=1.80189e+07 warmup=2.3273e-07 kick=0.079367 kick_gain=0.1953
        slow_kick=0.19463 slow_time=1.2559e-08 tail_kick=0.031698 tail_time=5.3989e-08} {
    if {[string first " $item" $card] < 0} {
        lappend missing $item
    }
}
report "model card units" [expr {[llength $missing] == 0 && [string match ".model velsense_card velsense_model *" $card]}] \
    "missing $missing in '$card'"
set card [model_card [dict replace $figures load_scale 0] velsense_unloaded]
report "model card under another name" [expr {[string match ".model velsense_unloaded velsense_model *" $card]
    && [string first " load_scale=0 " $card] >= 0}] $card
expect_error "model card without the tail" {model_card [dict remove $figures tail_time_ns]} "*tail_time_ns*"

# Top cell from the channel's netlist
set top [top_subckt [file join $root spice velsense.spice]]
report "top cell taken" [expr {[string match ".subckt velsense VDD*" $top] && [regexp {\.ends velsense$} $top]
    && ![string match "*.include*" $top]}] $top
write_lines [file join $scratch open.spice] {{* open} {.subckt velsense A B} {r1 A B 1k}}
expect_error "top cell without .ends" {top_subckt [file join $scratch open.spice]} "*no .ends*"
expect_error "top cell missing" {top_subckt [file join $scratch open.spice] velsense_core} "*no .subckt velsense_core*"
expect_error "top cell from a missing file" {top_subckt [file join $scratch none.spice]} "*no such file*"

# Deck writing: includes, pre_osdi and parameter overrides
write_lines [file join $scratch bench_parts.inc] {{* parts}}
set source [write_lines [file join $scratch deck.sp] {
    {* deck title}
    {.include bench_parts.inc}
    {.include velsense_model.inc}
    {.param vin=0.06}
    {.control}
    {pre_osdi build/model/velsense_model.osdi}
    {.endc}
}]
set folder [file join $scratch deck]
if {[catch {write_deck $source $folder /h.spice /n.spice ".subckt velsense\n.ends velsense" {vin -0.06}} message]} {
    report "deck written" 0 $message
} else {
    set lines [read_lines [file join $folder run.sp]]
    set expected [list {* deck title} {.include /h.spice} {.include /n.spice} {.subckt velsense} {.ends velsense} \
        ".include [file join $scratch bench_parts.inc]" {.include velsense_model.inc} {.param vin=-0.06} \
        {.control} "pre_osdi [file join $root build model velsense_model.osdi]" {.endc}]
    report "deck written" [expr {$lines eq $expected}] "got: [join $lines { | }]"
}
set source [write_lines [file join $scratch plain.sp] {{* plain} {.param vin=0.06}}]
expect_error "deck override of a missing .param" {write_deck $source $folder /h /n "" {t_en 1u}} "*no line '.param t_en*"
set source [write_lines [file join $scratch untitled.sp] {{.param vin=0.06}}]
expect_error "deck without a title" {write_deck $source $folder /h /n ""} "*title line*"
expect_error "deck from a missing file" {write_deck [file join $scratch none.sp] $folder /h /n ""} "*no such deck*"

# Wake settling through settle.tcl from EN and from RUN, 200 ns later, a wake that
# misses VREF + 8 vin, and a garbled file
set path [write_exponential_wake [file join $scratch wake_good.txt] 0.06 0.48 40e-9]
set times [wake_settle $path 0.06]
expect_close "wake settle of an exponential" [dict get $times from_en] [expr {198 + 40 * log(480.0)}] 0.002
expect_close "wake settle from RUN" [dict get $times from_run] [expr {40 * log(480.0) - 2}] 0.002
set path [write_exponential_wake [file join $scratch wake_negative.txt] -0.06 -0.48 50e-9]
set times [wake_settle $path -0.06]
expect_close "wake settle, negative input" [dict get $times from_en] [expr {198 + 50 * log(480.0)}] 0.002
expect_close "wake settle from RUN, negative input" [dict get $times from_run] [expr {50 * log(480.0) - 2}] 0.002

# Final OUT - VREF 12 us after EN, on a VREF away from 0.9 V and on a wake still moving then
set path [write_exponential_wake [file join $scratch wake_final.txt] 0.06 0.4773 40e-9 0.8991]
expect_close "final value" [final_level $path] 0.4773 1e-6
set path [write_exponential_wake [file join $scratch wake_final_negative.txt] -0.06 -0.4784 40e-9 0.8991]
expect_close "final value, negative input" [final_level $path] -0.4784 1e-6
set path [write_exponential_wake [file join $scratch wake_slow.txt] 0.06 0.48 5e-6]
expect_close "final value of a slow wake" [final_level $path] [expr {0.48 * (1 - exp(-(12e-6 + 2e-9 - 200e-9) / 5e-6))}] 1e-5
expect_error "final value past the data" {final_level $path 13e-6} "*before EN*"
write_lines [file join $scratch wake_novref.txt] [lmap line [read_lines $path] {regsub {^(\s*\S+\s+\S+)\s+\S+} $line {\1}}]
expect_error "final value without VREF" {final_level [file join $scratch wake_novref.txt]} "*no column 'vref'*"
expect_error "final value from a missing file" {final_level [file join $scratch none.txt]} "*no such file*"
set path [write_exponential_wake [file join $scratch wake_off.txt] 0.06 0.60 40e-9]
set value [wake_settle $path 0.06]
report "wake off its final value gives no settling" [expr {$value eq ""}] "got '$value'"
set lines [read_lines $path]
write_lines $path [lreplace $lines 5 5 " 1e-6 garbled"]
expect_error "wake settle of a garbled file" {wake_settle $path 0.06} "*settle.tcl failed*"

# ngspice run: a deck that works and one with an unknown device
set folder [file join $scratch ngspice_good]
file mkdir $folder
write_lines [file join $folder run.sp] {{* good} {v1 a 0 1} {r1 a 0 1k} {.control} {op} {echo "va = $&v(a)"} {.endc} {.end}}
set status [catch {parse_figures [run_ngspice $folder {}] va} figures]
report "ngspice run" [expr {!$status && abs([dict get $figures va] - 1.0) < 1e-9}] $figures
set folder [file join $scratch ngspice_bad]
file mkdir $folder
write_lines [file join $folder run.sp] {{* bad} {v1 a 0 1} {x1 a 0 nosuchcell} {.control} {op} {.endc} {.end}}
expect_error "ngspice run with an unknown cell" {run_ngspice $folder {}} "*ngspice*"
expect_error "ngspice run with a missing output" {run_ngspice [file join $scratch ngspice_good] {none.txt}} "*wrote no none.txt*"

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
