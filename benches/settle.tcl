# Wake settling measurement

proc fail {message} {
    puts stderr "settle.tcl: error: $message"
    exit 1
}

source [file join [file dirname [info script]] options.tcl]
source [file join [file dirname [info script]] wrdata.tcl]

# Interpolate y at x on a non-decreasing grid
proc interpolate {xs ys x} {
    set low 0
    set high [expr {[llength $xs] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set x0 [lindex $xs $low]
    set x1 [lindex $xs $high]
    set y0 [lindex $ys $low]
    set y1 [lindex $ys $high]
    if {$x1 == $x0} {
        return $y1
    }
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# Find the last exit from centre +- half_width, 0 if never outside
proc last_exit {times values centre half_width} {
    set last [expr {[llength $times] - 1}]
    for {set k $last} {$k >= 0} {incr k -1} {
        set deviation [expr {[lindex $values $k] - $centre}]
        if {abs($deviation) > $half_width} {
            break
        }
    }
    if {$k < 0} {
        return [lindex $times 0]
    }
    if {$k == $last} {
        fail "signal is outside its band at the end of the window"
    }
    set edge [expr {$deviation > 0 ? $centre + $half_width : $centre - $half_width}]
    set t0 [lindex $times $k]
    set t1 [lindex $times $k+1]
    set y0 [lindex $values $k]
    set y1 [lindex $values $k+1]
    return [expr {$t0 + ($t1 - $t0) * ($edge - $y0) / ($y1 - $y0)}]
}

# Parse the command line
set options [dict create --file "" --vin "" --band 1e-3 --final-delay 12e-6 --vdd ""]
set options [parse_options $options $argv "usage: settle.tcl --file F --vin V \[--band B\] \[--final-delay T\] \[--vdd V\]"]

set path [dict get $options --file]
if {$path eq ""} {
    fail "no --file given"
}
# Take a relative name from the run folder, where the deck wrote it
if {[file pathtype $path] ne "absolute" && [info exists env(SIGNOFF_DIR)]} {
    set path [file join $env(SIGNOFF_DIR) $path]
}

set vin_text [dict get $options --vin]
if {$vin_text eq "" && [info exists env(SIGNOFF_VIN)]} {
    set vin_text $env(SIGNOFF_VIN)
}
if {$vin_text eq ""} {
    fail "no input voltage (give --vin or set SIGNOFF_VIN)"
}
set vin [number_or_fail $vin_text "vin"]
set band [number_or_fail [dict get $options --band] "--band"]
set final_delay [number_or_fail [dict get $options --final-delay] "--final-delay"]
if {$band <= 0 || $final_delay <= 0} {
    fail "--band and --final-delay must be positive"
}

# Load the waveforms
set data [read_wrdata $path {time out vref en pbias idd run}]
set time [dict get $data time]
set out [dict get $data out]
set vref [dict get $data vref]
set en [dict get $data en]
set pbias [dict get $data pbias]
set idd [dict get $data idd]
set run [dict get $data run]
set rows [llength $time]
puts stderr "settle.tcl: read $rows rows from $path"

for {set k 1} {$k < $rows} {incr k} {
    if {[lindex $time $k] < [lindex $time $k-1]} {
        fail "time goes backwards at data row [expr {$k + 1}]"
    }
}

# Find the rising EN edge
if {[dict get $options --vdd] ne ""} {
    set vdd [number_or_fail [dict get $options --vdd] "--vdd"]
    if {$vdd <= 0} {
        fail "--vdd must be positive"
    }
    set threshold [expr {$vdd / 2.0}]
} else {
    set en_max [tcl::mathfunc::max {*}$en]
    if {$en_max <= 0} {
        fail "EN never goes above 0 V"
    }
    set threshold [expr {$en_max / 2.0}]
}

set t_en ""
for {set k 1} {$k < $rows} {incr k} {
    set e0 [lindex $en $k-1]
    set e1 [lindex $en $k]
    if {$e0 < $threshold && $e1 >= $threshold} {
        set t0 [lindex $time $k-1]
        set t1 [lindex $time $k]
        set t_en [expr {$t0 + ($t1 - $t0) * ($threshold - $e0) / ($e1 - $e0)}]
        break
    }
}
if {$t_en eq ""} {
    fail "EN never rises through [format %.4g $threshold] V"
}

# Take the final values after EN
set t_final [expr {$t_en + $final_delay}]
set t_last [lindex $time end]
if {$t_last < $t_final} {
    fail [format "data ends at %.6g s, before t_en + %.6g s = %.6g s" $t_last $final_delay $t_final]
}
set out_final [interpolate $time $out $t_final]
set vref_final [interpolate $time $vref $t_final]
set pbias_final [interpolate $time $pbias $t_final]

set expected [expr {8.0 * $vin}]
set gain_output [expr {$out_final - $vref_final}]
if {abs($gain_output - $expected) > 0.05 * abs($expected)} {
    fail [format "final OUT - VREF is %.4f mV, not within 5 %% of 8 vin = %.4f mV" \
        [expr {1e3 * $gain_output}] [expr {1e3 * $expected}]]
}

# Cut the window from EN to the final instant
# Every figure stops at the final instant, so later events in the deck (EN falling) do not count.
set window_time [list $t_en]
set window_out [list [interpolate $time $out $t_en]]
set window_vref [list [interpolate $time $vref $t_en]]
set window_pbias [list [interpolate $time $pbias $t_en]]
set window_idd [list [interpolate $time $idd $t_en]]
for {set k 0} {$k < $rows} {incr k} {
    set t [lindex $time $k]
    if {$t > $t_en && $t < $t_final} {
        lappend window_time $t
        lappend window_out [lindex $out $k]
        lappend window_vref [lindex $vref $k]
        lappend window_pbias [lindex $pbias $k]
        lappend window_idd [lindex $idd $k]
    }
}
lappend window_time $t_final
lappend window_out $out_final
lappend window_vref $vref_final
lappend window_pbias $pbias_final
lappend window_idd [interpolate $time $idd $t_final]

# Measure the wake figures
set settle [expr {[last_exit $window_time $window_out $out_final $band] - $t_en}]
set warmup [expr {[last_exit $window_time $window_pbias $pbias_final 10e-3] - $t_en}]

set excursion 0.0
foreach value $window_out reference $window_vref {
    set low [expr {min($reference, $out_final)}]
    set high [expr {max($reference, $out_final)}]
    set excursion [expr {max($excursion, $value - $high, $low - $value)}]
}

set peak_idd 0.0
foreach value $window_idd {
    set peak_idd [expr {max($peak_idd, abs($value))}]
}

# Time RUN's first rise after EN, and how far PBIAS still was from its final value then
set t_run ""
for {set k 1} {$k < $rows} {incr k} {
    set t1 [lindex $time $k]
    if {$t1 <= $t_en} continue
    set r0 [lindex $run $k-1]
    set r1 [lindex $run $k]
    if {$r0 < $threshold && $r1 >= $threshold} {
        set t0 [lindex $time $k-1]
        set t_run [expr {$t0 + ($t1 - $t0) * ($threshold - $r0) / ($r1 - $r0)}]
        break
    }
}
if {$t_run eq "" || $t_run > $t_final} {
    fail "RUN never rises after EN, though the reference is present"
}
set pbias_at_run [expr {abs([interpolate $time $pbias $t_run] - $pbias_final)}]

puts [format "t_en_ns = %.4f" [expr {1e9 * $t_en}]]
puts [format "settle_ns = %.4f" [expr {1e9 * $settle}]]
puts [format "excursion_mv = %.4f" [expr {1e3 * $excursion}]]
puts [format "warmup_ns = %.4f" [expr {1e9 * $warmup}]]
puts [format "peak_idd_ua = %.4f" [expr {1e6 * $peak_idd}]]
puts [format "run_ns = %.4f" [expr {1e9 * ($t_run - $t_en)}]]
puts [format "pbias_at_run_mv = %.4f" [expr {1e3 * $pbias_at_run}]]
