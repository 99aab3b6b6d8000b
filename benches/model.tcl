# Model bench

set model_benches [file dirname [file normalize [info script]]]
set model_root [file dirname $model_benches]

# Measurement errors are raised, so the caller decides whether they end the run
proc fail {message} {
    error $message
}

proc say {message} {
    puts stderr "model.tcl: $message"
    flush stderr
}

source [file join $model_benches wrdata.tcl]

# Pick the named figures out of a log, each printed once as 'name = number'
proc parse_figures {text names} {
    set figures {}
    foreach line [split $text "\n"] {
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {[lsearch -exact $names $name] < 0} {
            continue
        }
        if {![regexp $::number_pattern $value]} {
            fail "$name is not a number: '$value'"
        }
        if {[dict exists $figures $name]} {
            fail "$name is printed more than once"
        }
        dict set figures $name [expr {double($value)}]
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            fail "no line '$name = number'"
        }
    }
    return $figures
}

# Take the top cell's .subckt from the channel's netlist, without its includes
proc top_subckt {path {name velsense}} {
    if {![file exists $path]} {
        fail "no such file: $path"
    }
    set channel [open $path]
    set lines [split [read $channel] "\n"]
    close $channel
    set block {}
    set inside 0
    foreach line $lines {
        if {!$inside && [regexp -nocase "^\\.subckt\\s+$name\\s" $line]} {
            set inside 1
        }
        if {$inside} {
            lappend block $line
            if {[regexp -nocase {^\.ends\M} $line]} {
                return [join $block "\n"]
            }
        }
    }
    if {$inside} {
        fail "$path: .subckt $name has no .ends"
    }
    fail "$path has no .subckt $name"
}

# Write a deck: the corner's header and cells, the top cell, then the body.
# A relative .include names a file beside the body if one is there, and
# otherwise one that this script writes into the run folder. A relative
# pre_osdi names a file under the project's root. Each key of overrides
# replaces the value of a one-name .param line of the body.
proc write_deck {source folder header netlist top {overrides {}}} {
    if {![file exists $source]} {
        fail "no such deck: $source"
    }
    set channel [open $source]
    set lines [split [string trimright [read $channel]] "\n"]
    close $channel
    set title [lindex $lines 0]
    if {![string match "\\**" $title]} {
        fail "$source does not begin with a title line"
    }

    set deck [list $title ".include $header" ".include $netlist" $top]
    set replaced {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.include\s+(\S+)\s*$} $line -> path]} {
            set beside [file join [file dirname $source] $path]
            if {[file pathtype $path] eq "relative" && [file exists $beside]} {
                set line ".include [file normalize $beside]"
            }
        } elseif {[regexp -nocase {^(\s*pre_osdi\s+)(\S+)\s*$} $line -> command path]} {
            if {[file pathtype $path] eq "relative"} {
                set line "$command[file join $::model_root $path]"
            }
        } elseif {[regexp -nocase {^\.param\s+(\w+)\s*=\s*\S+\s*$} $line -> name]
                  && [dict exists $overrides $name]} {
            set line ".param $name=[dict get $overrides $name]"
            lappend replaced $name
        }
        lappend deck $line
    }
    foreach name [dict keys $overrides] {
        if {[lsearch -exact $replaced $name] < 0} {
            fail "$source has no line '.param $name=...'"
        }
    }

    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel [join $deck "\n"]
    close $channel
}

# Run ngspice on a folder's deck and check that it wrote what it should
proc run_ngspice {folder outputs} {
    say "running ngspice in $folder"
    set log [file join $folder run.log]
    set previous [pwd]
    cd $folder
    set status [catch {exec ngspice -b run.sp >& run.log} message options]
    cd $previous
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        fail "ngspice did not run in $folder: $message"
    }
    if {$status} {
        fail "ngspice exited [lindex [dict get $options -errorcode] 2], see $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach line [split $text "\n"] {
        if {[regexp -nocase {\merror\M} $line]} {
            fail "ngspice reported: [string trim $line] (see $log)"
        }
    }
    foreach name $outputs {
        if {![file exists [file join $folder $name]]} {
            fail "ngspice wrote no $name in $folder"
        }
    }
    return $text
}

# Run one of the bench scripts and return what it printed
proc run_script {script arguments} {
    set status [catch {
        exec [info nameofexecutable] [file join $::model_benches $script] {*}$arguments 2>@1
    } output options]
    if {$status} {
        set detail [string trim [lindex [split $output "\n"] end]]
        fail "$script failed: $detail"
    }
    return $output
}

# Offset and gain from the DC figures, in V and V/V
proc dc_parameters {figures} {
    dict with figures {}
    if {$vin_pos_v == $vin_neg_v} {
        fail "the two DC inputs are equal ($vin_pos_v V)"
    }
    set gain [expr {($out_pos_v - $out_neg_v) / ($vin_pos_v - $vin_neg_v)}]
    if {$gain <= 0} {
        fail [format "DC gain %.4g is not positive" $gain]
    }
    set high [expr {max($out_pos_v, $out_neg_v)}]
    set low [expr {min($out_pos_v, $out_neg_v)}]
    if {$high <= 0 || $low >= 0} {
        fail "OUT - VREF at the two inputs ($low and $high V) does not span zero"
    }
    return [dict create gain $gain offset [expr {$out_zero_v / $gain}] ibias $ibias_v \
        level_pos $high level_neg $low]
}

# Time of the first crossing of level in one direction after a given time
proc crossing {times values level direction {after -inf}} {
    for {set k 1} {$k < [llength $times]} {incr k} {
        set t1 [lindex $times $k]
        if {$t1 <= $after} {
            continue
        }
        set v0 [lindex $values $k-1]
        set v1 [lindex $values $k]
        if {($direction eq "rise" && $v0 < $level && $v1 >= $level)
            || ($direction eq "fall" && $v0 > $level && $v1 <= $level)} {
            set t0 [lindex $times $k-1]
            return [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
        }
    }
    fail "never crosses [format %.4g $level] on a $direction after [format %.4g $after] s"
}

# Rising and falling slew between two levels, in V/s: the rising edge comes first
proc slew_rates {times values low high} {
    if {$high <= $low} {
        fail "slew levels out of order: $low and $high"
    }
    set rise_low [crossing $times $values $low rise]
    set rise_high [crossing $times $values $high rise $rise_low]
    set fall_high [crossing $times $values $high fall $rise_high]
    set fall_low [crossing $times $values $low fall $fall_high]
    return [list [expr {($high - $low) / ($rise_high - $rise_low)}] \
        [expr {($high - $low) / ($fall_low - $fall_high)}]]
}

# Time from EN to RUN, each at half of EN's highest level
proc warmup_time {times en run} {
    set half [expr {0.5 * [tcl::mathfunc::max {*}$en]}]
    if {$half <= 0} {
        fail "EN never rises"
    }
    set t_en [crossing $times $en $half rise]
    return [expr {[crossing $times $run $half rise $t_en] - $t_en}]
}

# RUN's first rise after EN, with at least span of data after it
proc release_start {times en run span} {
    set half [expr {0.5 * [tcl::mathfunc::max {*}$en]}]
    if {$half <= 0} {
        fail "EN never rises"
    }
    set t_run [crossing $times $run $half rise [crossing $times $en $half rise]]
    if {[lindex $times end] - $t_run < $span} {
        fail [format "the data end %.4g s after RUN, less than %.4g s" [expr {[lindex $times end] - $t_run}] $span]
    }
    return $t_run
}

# Area of OUT about its last value, from RUN's rise to the end of the data, in V s
proc release_area {times out en run {span 2e-6}} {
    set t_run [release_start $times $en $run $span]
    set final [lindex $out end]
    set area 0.0
    set t0 ""
    foreach t1 $times v1 $out {
        set v1 [expr {$v1 - $final}]
        if {$t1 > $t_run} {
            if {$t0 eq ""} {
                set t0 $t_run
                set v0 [expr {$before_v + ($v1 - $before_v) * ($t_run - $before_t) / ($t1 - $before_t)}]
            }
            set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
            set t0 $t1
            set v0 $v1
        }
        set before_t $t1
        set before_v $v1
    }
    if {$area == 0} {
        fail "OUT does not move after RUN"
    }
    return $area
}

# Size in V of the lift at the release, from the area that it leaves at OUT.
# The loop is an integrator, so the area times its gain is the lift that it took back out.
proc kick_size {area crossover} {
    return [expr {$area * 2 * acos(-1) * $crossover}]
}

# Growth of the kick with the output step, from releases at two inputs.
# The loop's own response to a step takes step / loop gain off the area, and the rest is the kick's.
proc kick_gain {area_pos step_pos area_neg step_neg crossover} {
    if {$step_pos == $step_neg} {
        fail "the two releases have the same step ($step_pos V)"
    }
    set loop_gain [expr {2 * acos(-1) * $crossover}]
    return [expr {1 + $loop_gain * ($area_pos - $area_neg) / ($step_pos - $step_neg)}]
}

# Load current of the loaded loop runs, in A: the mean of the current that the core
# sources above its unloaded one and of the current that it sinks below it
proc load_probe {figures} {
    foreach name {out_current_zero_a out_current_source_a out_current_sink_a} {
        if {![dict exists $figures $name]} {
            fail "no $name among the loaded loop's figures"
        }
    }
    dict with figures {}
    set source [expr {$out_current_source_a - $out_current_zero_a}]
    set sink [expr {$out_current_zero_a - $out_current_sink_a}]
    if {$source <= 0 || $sink <= 0} {
        fail [format "the loaded runs do not source and sink about the unloaded current: %.4g A out, %.4g A in" $source $sink]
    }
    if {abs($source - $sink) > 0.1 * ($source + $sink)} {
        fail [format "the loaded runs source %.4g A and sink %.4g A, more than a fifth of their mean apart" $source $sink]
    }
    return [expr {0.5 * ($source + $sink)}]
}

# Part of a release with one sign at both inputs: the mean of the releases at a
# positive and a negative input less the release at zero, sample by sample
proc even_part {zero pos neg} {
    set count [llength $zero]
    if {$count == 0 || [llength $pos] != $count || [llength $neg] != $count} {
        fail "the releases have [llength $zero], [llength $pos] and [llength $neg] samples, not one equal count"
    }
    return [lmap z $zero p $pos n $neg {expr {0.5 * ($p + $n) - $z}}]
}

# Weight of the model's load dependence that brings its even part closest to the
# transistors' in least squares, from the model's even part without it and with all of it
proc load_scale {transistors unloaded loaded} {
    set count [llength $transistors]
    if {$count == 0 || [llength $unloaded] != $count || [llength $loaded] != $count} {
        fail "the even parts have [llength $transistors], [llength $unloaded] and [llength $loaded] samples, not one equal count"
    }
    set numerator 0.0
    set denominator 0.0
    foreach t $transistors u $unloaded l $loaded {
        set change [expr {$l - $u}]
        set numerator [expr {$numerator + $change * ($t - $u)}]
        set denominator [expr {$denominator + $change * $change}]
    }
    if {$denominator == 0} {
        fail "the model's even part does not change with its load dependence"
    }
    set scale [expr {$numerator / $denominator}]
    if {$scale <= 0} {
        fail [format "the transistors' even part runs against the model's load dependence (scale %.4g)" $scale]
    }
    return $scale
}

# Value of a sampled signal at time t, interpolated linearly
proc value_at {times values t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$high < 1 || $t < [lindex $times 0] || $t > [lindex $times $high]} {
        fail [format "no data at %.6g s" $t]
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ([lindex $values $high] - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# OUT about its last value, sampled every step from RUN's rise over span, in V
proc release_samples {times out en run span step} {
    set t_run [release_start $times $en $run $span]
    set final [lindex $out end]
    set samples {}
    set count [expr {int(round($span / $step))}]
    for {set k 0} {$k < $count} {incr k} {
        lappend samples [expr {[value_at $times $out [expr {$t_run + $k * $step}]] - $final}]
    }
    return $samples
}

# The loop's delay at the crossover, as the model takes it from the phase margin
proc loop_delay {crossover phase_margin} {
    return [expr {tan((90 - $phase_margin) * acos(-1) / 360) / (2 * acos(-1) * $crossover)}]
}

# The model's own release about its final value, with its loop linear, for a lift
# of size fast that builds up over the loop's delay and an input offset of size
# slow that fades with slow_time. Fourth-order Runge-Kutta, one value a step.
proc release_response {loop_gain delay fast slow slow_time step count} {
    if {$loop_gain <= 0 || $delay <= 0 || $slow_time <= 0 || $step <= 0} {
        fail "loop gain, delay, slow time and step must be positive"
    }
    set state [list 0.0 0.0 $fast 0.0 $slow]
    set response {}
    for {set k 0} {$k < $count} {incr k} {
        lassign $state x z m lift s
        lappend response [expr {2 * $z - $x + $lift}]
        set slopes {}
        set trial $state
        foreach weight {0.5 0.5 1.0 0.0} {
            lassign $trial x z m lift s
            set slope [list [expr {$loop_gain * ($s - 2 * $z + $x - $lift)}] [expr {($x - $z) / $delay}] \
                [expr {-$m / (2 * $delay)}] [expr {$m / (2 * $delay)}] [expr {-$s / $slow_time}]]
            lappend slopes $slope
            set trial [lmap value $state rate $slope {expr {$value + $weight * $step * $rate}}]
        }
        lassign $slopes k1 k2 k3 k4
        set state [lmap value $state a $k1 b $k2 c $k3 d $k4 {
            expr {$value + $step * ($a + 2 * $b + 2 * $c + $d) / 6.0}
        }]
    }
    return $response
}

# Weighted sum of the products of two equally long lists
proc weighted_product {weights first second} {
    set sum 0.0
    foreach w $weights a $first b $second {
        set sum [expr {$sum + $w * $a * $b}]
    }
    return $sum
}

# Split the release into a fast lift and an input offset slow_kick at RUN, whose part
# tail_kick fades with tail_time and the rest with slow_time. The areas of the parts add
# up to the measured area, and the two times are searched in pairs on a grid, the tail's
# at least twice the other. Each residual is weighed against the release's own size plus
# the settling band, so the tail near the band counts as much as the peak.
proc release_fit {samples step area crossover phase_margin band} {
    set loop_gain [expr {2 * acos(-1) * $crossover}]
    set delay [loop_delay $crossover $phase_margin]
    set count [llength $samples]
    if {$count < 100} {
        fail "$count release samples, fewer than 100"
    }
    if {$band <= 0} {
        fail "the settling band must be positive"
    }
    set weights [lmap value $samples {expr {1.0 / (abs($value) + $band) ** 2}}]

    # Take each offset's response less the lift that keeps the area unchanged
    set fast [release_response $loop_gain $delay 1.0 0.0 1.0 $step $count]
    set shared [expr {$loop_gain * $area}]
    set rest [lmap y $samples f $fast {expr {$y - $shared * $f}}]
    set times {}
    set shapes {}
    set squares {}
    set projections {}
    for {set k 0} {$k <= 60} {incr k} {
        set time [expr {5e-9 * 100.0 ** ($k / 60.0)}]
        set moved [expr {$loop_gain * $time}]
        set slow [release_response $loop_gain $delay 0.0 1.0 $time $step $count]
        set shape [lmap s $slow f $fast {expr {$s - $moved * $f}}]
        lappend times $time
        lappend shapes $shape
        lappend squares [weighted_product $weights $shape $shape]
        lappend projections [weighted_product $weights $shape $rest]
    }

    # Solve the two amplitudes of each pair by weighted least squares
    set total [weighted_product $weights $rest $rest]
    set best ""
    for {set i 0} {$i <= 60} {incr i} {
        set g11 [lindex $squares $i]
        set b1 [lindex $projections $i]
        for {set j [expr {$i + 1}]} {$j <= 60} {incr j} {
            if {[lindex $times $j] < 2 * [lindex $times $i]} {
                continue
            }
            set g22 [lindex $squares $j]
            set b2 [lindex $projections $j]
            set g12 [weighted_product $weights [lindex $shapes $i] [lindex $shapes $j]]
            set determinant [expr {$g11 * $g22 - $g12 * $g12}]
            if {$determinant <= 1e-12 * $g11 * $g22} {
                continue
            }
            set slow [expr {($b1 * $g22 - $b2 * $g12) / $determinant}]
            set tail [expr {($b2 * $g11 - $b1 * $g12) / $determinant}]
            set residual [expr {$total - $slow * $b1 - $tail * $b2}]
            if {$best eq "" || $residual < [dict get $best residual]} {
                set slow_time [lindex $times $i]
                set tail_time [lindex $times $j]
                set best [dict create residual $residual slow_kick [expr {$slow + $tail}] slow_time $slow_time \
                    tail_kick $tail tail_time $tail_time \
                    kick [kick_size [expr {$area - $slow * $slow_time - $tail * $tail_time}] $crossover]]
            }
        }
    }
    if {$best eq ""} {
        fail "no pair of release times could be solved"
    }
    return [dict remove $best residual]
}

# Settling of one view's wake from EN and from RUN in ns, or "" when the view
# does not reach VREF + 8 vin
proc wake_settle {path vin} {
    set status [catch {
        exec [info nameofexecutable] [file join $::model_benches settle.tcl] --file $path --vin $vin 2>@1
    } output options]
    if {$status} {
        if {[string match "*not within 5 % of 8 vin*" $output]} {
            return ""
        }
        fail "settle.tcl failed on $path: [string trim [lindex [split $output "\n"] end]]"
    }
    set figures [parse_figures $output {settle_ns run_ns}]
    dict with figures {}
    return [dict create from_en $settle_ns from_run [expr {$settle_ns - $run_ns}]]
}

# OUT - VREF of one view's wake at a delay after EN's rise, in V
proc final_level {path {delay 12e-6}} {
    set data [read_wrdata $path {time out vref en}]
    dict with data {}
    set half [expr {0.5 * [tcl::mathfunc::max {*}$en]}]
    if {$half <= 0} {
        fail "EN never rises in $path"
    }
    set t_final [expr {[crossing $time $en $half rise] + $delay}]
    if {$t_final > [lindex $time end]} {
        fail [format "%s ends at %.6g s, before EN + %.4g s" $path [lindex $time end] $delay]
    }
    return [expr {[value_at $time $out $t_final] - [value_at $time $vref $t_final]}]
}

# Worst difference of the model's final value from the transistors', as a magnitude
proc final_error {comparisons} {
    if {[llength $comparisons] == 0} {
        fail "no final values to compare"
    }
    set worst ""
    foreach {vin transistors model} $comparisons {
        set error [expr {abs($model - $transistors)}]
        if {$worst eq "" || $error > $worst} {
            set worst $error
        }
    }
    return $worst
}

# Worst relative difference of the model's settling from the transistors', in percent
proc settle_error {comparisons} {
    if {[llength $comparisons] == 0} {
        fail "no settling to compare"
    }
    set worst ""
    foreach {vin transistors model} $comparisons {
        if {$transistors <= 0} {
            fail "transistor settling at vin $vin is not positive: $transistors"
        }
        set error [expr {100.0 * abs($model - $transistors) / $transistors}]
        if {$worst eq "" || $error > $worst} {
            set worst $error
        }
    }
    return $worst
}

# The model card, from the figures as printed
proc model_card {figures {name velsense_card}} {
    dict with figures {}
    return [format ".model %s velsense_model gain=%.6g offset=%.6g ibias_v=%.6g\
        \n+ level_pos=%.6g level_neg=%.6g crossover=%.6g crossover_pos=%.6g crossover_neg=%.6g\
        \n+ phase_margin=%.6g phase_margin_pos=%.6g phase_margin_neg=%.6g\
        \n+ load_probe=%.6g load_scale=%.6g crossover_source=%.6g crossover_sink=%.6g\
        \n+ phase_margin_source=%.6g phase_margin_sink=%.6g\
        \n+ slew_rise=%.6g slew_fall=%.6g warmup=%.6g\
        \n+ kick=%.6g kick_gain=%.6g slow_kick=%.6g slow_time=%.6g tail_kick=%.6g tail_time=%.6g" \
        $name $gain [expr {1e-3 * $offset_mv}] $ibias_v $level_pos_v $level_neg_v \
        [expr {1e6 * $crossover_mhz}] [expr {1e6 * $crossover_pos_mhz}] [expr {1e6 * $crossover_neg_mhz}] \
        $phase_margin_deg $phase_margin_pos_deg $phase_margin_neg_deg \
        [expr {1e-6 * $load_probe_ua}] $load_scale [expr {1e6 * $crossover_source_mhz}] \
        [expr {1e6 * $crossover_sink_mhz}] $phase_margin_source_deg $phase_margin_sink_deg \
        [expr {1e6 * $slew_rise_v_us}] [expr {1e6 * $slew_fall_v_us}] [expr {1e-9 * $warmup_ns}] \
        [expr {1e-3 * $kick_mv}] $kick_gain [expr {1e-3 * $slow_kick_mv}] [expr {1e-9 * $slow_time_ns}] \
        [expr {1e-3 * $tail_kick_mv}] [expr {1e-9 * $tail_time_ns}]]
}

proc print_figure {name value {digits 4}} {
    puts [format "%s = %.${digits}f" $name $value]
    flush stdout
}

proc main {} {
    global env model_root model_benches

    # Check the run's files
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)] || $env($name) eq ""} {
            fail "$name is not set: run this as the model bench of signoff"
        }
    }
    set work [file normalize $env(SIGNOFF_DIR)]
    set header [file normalize $env(SIGNOFF_HEADER)]
    set netlist [file normalize $env(SIGNOFF_NETLIST)]
    set osdi [file join $model_root build model velsense_model.osdi]
    foreach path [list $header $netlist $osdi] {
        if {![file exists $path]} {
            fail "no such file: $path"
        }
    }
    set top [top_subckt [file join $model_root spice velsense.spice]]

    # Take offset, gain and the reference pin level at DC
    set folder [file join $work dc]
    write_deck [file join $model_benches model_dc.sp] $folder $header $netlist $top
    set log [run_ngspice $folder {}]
    set dc [dc_parameters [parse_figures $log {out_zero_v ibias_v out_pos_v vin_pos_v out_neg_v vin_neg_v}]]
    set gain [dict get $dc gain]
    set offset_mv [expr {1e3 * [dict get $dc offset]}]
    set ibias_v [dict get $dc ibias]

    # Print the DC figures at once, so that a fault which stops a later deck still shows its offset
    set parameters [dict create gain $gain offset_mv $offset_mv ibias_v $ibias_v \
        level_pos_v [dict get $dc level_pos] level_neg_v [dict get $dc level_neg]]
    dict for {name value} $parameters {
        print_figure $name $value [expr {$name eq "gain" ? 5 : 4}]
        if {$name eq "offset_mv"} {
            print_figure offset_abs_mv [expr {abs($offset_mv)}]
        }
    }

    # Take crossover and phase margin of the loop at zero, +60 and -60 mV, and at zero
    # with OUT sourcing and sinking a load current
    set folder [file join $work loop]
    write_deck [file join $model_benches model_loop.sp] $folder $header $netlist $top
    set log [run_ngspice $folder {loop_0.txt loop_6.txt loop_-6.txt loop_load_80u.txt loop_load_-80u.txt}]
    set load_probe_ua [expr {1e6 * [load_probe [parse_figures $log {out_current_zero_a out_current_source_a out_current_sink_a}]]}]
    set loop {}
    foreach {case file} {zero loop_0.txt pos loop_6.txt neg loop_-6.txt source loop_load_80u.txt sink loop_load_-80u.txt} {
        set figures [parse_figures [run_script loop.tcl [list [file join $folder $file]]] {pm_deg ugf_mhz}]
        dict set loop $case $figures
    }
    set phase_margin_deg [dict get $loop zero pm_deg]
    set crossover_mhz [dict get $loop zero ugf_mhz]

    # Take the open-loop slew of the core between 0.6 and 1.2 V
    set folder [file join $work slew]
    write_deck [file join $model_benches model_slew.sp] $folder $header $netlist $top
    run_ngspice $folder slew.txt
    set data [read_wrdata [file join $folder slew.txt] {time out}]
    lassign [slew_rates [dict get $data time] [dict get $data out] 0.6 1.2] rise fall
    set slew_rise_v_us [expr {1e-6 * $rise}]
    set slew_fall_v_us [expr {1e-6 * $fall}]

    # Take the warm-up time from EN to RUN, and the release at zero input
    set folder [file join $work warmup]
    write_deck [file join $model_benches model_warmup.sp] $folder $header $netlist $top
    run_ngspice $folder warmup.txt
    set data [read_wrdata [file join $folder warmup.txt] {time en run out}]
    dict with data {}
    set warmup_ns [expr {1e9 * [warmup_time $time $en $run]}]

    # Split the release into its fast lift, its slow offset and that offset's tail
    set step 1e-9
    set samples [release_samples $time $out $en $run 2e-6 $step]
    set parts [release_fit $samples $step [release_area $time $out $en $run] \
        [expr {1e6 * $crossover_mhz}] $phase_margin_deg 1e-3]
    set kick_mv [expr {1e3 * [dict get $parts kick]}]
    set slow_kick_mv [expr {1e3 * [dict get $parts slow_kick]}]
    set slow_time_ns [expr {1e9 * [dict get $parts slow_time]}]
    set tail_kick_mv [expr {1e3 * [dict get $parts tail_kick]}]
    set tail_time_ns [expr {1e9 * [dict get $parts tail_time]}]

    # Take the kick's growth with the step from releases at +20 and -20 mV
    set release [dict create zero [dict create samples $samples]]
    foreach {sign vin} {pos 0.02 neg -0.02} {
        set folder [file join $work release_$sign]
        write_deck [file join $model_benches model_warmup.sp] $folder $header $netlist $top [dict create vin $vin]
        run_ngspice $folder warmup.txt
        set data [read_wrdata [file join $folder warmup.txt] {time en run out vref}]
        dict with data {}
        dict set release $sign area [release_area $time $out $en $run]
        dict set release $sign step [expr {[lindex $out end] - [lindex $vref end]}]
        dict set release $sign samples [release_samples $time $out $en $run 2e-6 $step]
    }
    set kick_gain [kick_gain [dict get $release pos area] [dict get $release pos step] \
        [dict get $release neg area] [dict get $release neg step] [expr {1e6 * $crossover_mhz}]]

    set others [dict create crossover_mhz $crossover_mhz phase_margin_deg $phase_margin_deg \
        crossover_pos_mhz [dict get $loop pos ugf_mhz] crossover_neg_mhz [dict get $loop neg ugf_mhz] \
        phase_margin_pos_deg [dict get $loop pos pm_deg] phase_margin_neg_deg [dict get $loop neg pm_deg] \
        load_probe_ua $load_probe_ua crossover_source_mhz [dict get $loop source ugf_mhz] \
        crossover_sink_mhz [dict get $loop sink ugf_mhz] phase_margin_source_deg [dict get $loop source pm_deg] \
        phase_margin_sink_deg [dict get $loop sink pm_deg] \
        slew_rise_v_us $slew_rise_v_us slew_fall_v_us $slew_fall_v_us warmup_ns $warmup_ns \
        kick_mv $kick_mv kick_gain $kick_gain slow_kick_mv $slow_kick_mv slow_time_ns $slow_time_ns \
        tail_kick_mv $tail_kick_mv tail_time_ns $tail_time_ns]
    set parameters [dict merge $parameters $others]

    # Run the model's own releases at 0, +20 and -20 mV without and with its load dependence
    set folder [file join $work release_model]
    write_deck [file join $model_benches model_release.sp] $folder $header $netlist $top
    set channel [open [file join $folder release_cards.inc] w]
    puts $channel "* velsense_model cards for the load scale, written by benches/model.tcl"
    puts $channel [model_card [dict replace $parameters load_scale 0] velsense_unloaded]
    puts $channel [model_card [dict replace $parameters load_scale 1] velsense_loaded]
    close $channel
    set copies {zu pu nu zl pl nl}
    run_ngspice $folder [lmap copy $copies {string cat release_$copy.txt}]
    foreach copy $copies {
        set data [read_wrdata [file join $folder release_$copy.txt] {time en run out}]
        dict with data {}
        set model_release($copy) [release_samples $time $out $en $run 2e-6 $step]
    }

    # Scale the load dependence so that the part of the releases with one sign at both
    # inputs matches the transistors'
    set even_transistors [even_part [dict get $release zero samples] [dict get $release pos samples] \
        [dict get $release neg samples]]
    set unloaded [even_part $model_release(zu) $model_release(pu) $model_release(nu)]
    set loaded [even_part $model_release(zl) $model_release(pl) $model_release(nl)]
    # A scale that cannot be fitted leaves no model to wake; the DC figures printed
    # above still stand, and the settling rows then have no value
    if {[catch {load_scale $even_transistors $unloaded $loaded} scale]} {
        if {![string match "*runs against*" $scale]} {error $scale}
        say "no model wakes: $scale"
        return
    }
    dict set others load_scale $scale
    dict set parameters load_scale [dict get $others load_scale]

    # Print the other parameters
    dict for {name value} $others {
        print_figure $name $value
    }

    # Write the model card for the wake decks and for the record
    set card [model_card $parameters]
    set channel [open [file join $work velsense_model.inc] w]
    puts $channel "* velsense_model card, written by benches/model.tcl\n$card"
    close $channel

    # Wake both views from one deck at each sign
    set from_en {}
    set from_run {}
    set finals {}
    set unmeasured {}
    foreach {sign vin} {pos 0.06 neg -0.06} {
        set folder [file join $work wake_$sign]
        write_deck [file join $model_benches model_wake.sp] $folder $header $netlist $top [dict create vin $vin]
        file copy -force [file join $work velsense_model.inc] $folder
        run_ngspice $folder {wake_transistors.txt wake_model.txt}
        set settle {}
        set level {}
        foreach view {transistors model} {
            set path [file join $folder wake_$view.txt]
            set final [final_level $path]
            print_figure final_${view}_${sign}_mv [expr {1e3 * $final}] 3
            lappend level $final
            set times [wake_settle $path $vin]
            if {$times eq ""} {
                lappend unmeasured "$view at $vin V"
                continue
            }
            print_figure settle_${view}_${sign}_ns [dict get $times from_en] 2
            print_figure run_settle_${view}_${sign}_ns [dict get $times from_run] 2
            lappend settle $times
        }
        lappend finals $vin {*}$level
        if {[llength $settle] == 2} {
            lassign $settle transistors model
            lappend from_en $vin [dict get $transistors from_en] [dict get $model from_en]
            lappend from_run $vin [dict get $transistors from_run] [dict get $model from_run]
        }
    }

    # Compare the final values, and the settling unless a view never reached VREF + 8 vin
    print_figure final_error_mv [expr {1e3 * [final_error $finals]}] 3
    if {[llength $unmeasured] > 0} {
        say "no settling errors: the wake of [join $unmeasured {, }] does not end within 5 % of VREF + 8 vin"
        return
    }
    print_figure settle_error_pct [settle_error $from_en] 3
    print_figure run_settle_error_pct [settle_error $from_run] 3
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts stderr "model.tcl: error: $message"
        exit 1
    }
}
