# Loop measurement tests

source [file join [file dirname [file normalize [info script]]] testlib.tcl]

# Write a synthetic AC sweep in ngspice wrdata layout
proc write_loop {path args} {
    set setting [dict merge {
        gain 1000.0 poles {1e3 3e6} sign 1.0 closed loop start 10.0 stop 1e9 per_decade 100
        columns {frequency tre tim hmag}
    } $args]
    dict with setting {}
    set decades [expr {log10($stop / $start)}]
    set points [expr {int(round($decades * $per_decade))}]

    set channel [open $path w]
    puts $channel [join [lmap name $columns {format " %-15s" $name}] ""]
    for {set k 0} {$k <= $points} {incr k} {
        set frequency [expr {$start * pow(10.0, double($k) / $per_decade)}]

        # Build T from its poles
        set magnitude [expr {$sign * $gain}]
        set phase 0.0
        foreach pole $poles {
            set magnitude [expr {$magnitude / hypot(1.0, $frequency / $pole)}]
            set phase [expr {$phase - atan($frequency / $pole)}]
        }
        set tre [expr {$magnitude * cos($phase)}]
        set tim [expr {$magnitude * sin($phase)}]

        # Close the loop at a gain of 9, or use a given second-order response
        if {$closed eq "loop"} {
            set hmag [expr {9.0 * hypot($tre, $tim) / hypot(1.0 + $tre, $tim)}]
        } else {
            lassign $closed q natural
            set x [expr {$frequency / $natural}]
            set hmag [expr {9.0 / hypot(1.0 - $x * $x, $x / $q)}]
        }

        set row {}
        foreach name $columns {
            append row [format " %.8e" [set $name]]
        }
        puts $channel "$row "
    }
    close $channel
    return $path
}

# Solve |T| = 1 on the closed form
proc crossing_hz {gain poles} {
    set low 0.0
    set high 12.0
    for {set k 0} {$k < 200} {incr k} {
        set middle [expr {($low + $high) / 2}]
        set magnitude $gain
        foreach pole $poles {
            set magnitude [expr {$magnitude / hypot(1.0, pow(10.0, $middle) / $pole)}]
        }
        if {$magnitude > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {pow(10.0, $low)}]
}

proc margin_deg {poles frequency} {
    set margin 180.0
    foreach pole $poles {
        set margin [expr {$margin - atan($frequency / $pole) * 180.0 / acos(-1)}]
    }
    return $margin
}

proc peaking_db {q} {
    if {$q <= sqrt(0.5)} {
        return 0.0
    }
    return [expr {20.0 * log10($q / sqrt(1.0 - 0.25 / ($q * $q)))}]
}

# Check PM, UGF and peaking against the closed forms
proc expect_loop {name files gain poles peaking} {
    set ugf [crossing_hz $gain $poles]
    set pm [margin_deg $poles $ugf]
    set expected [list pm_deg $pm [expr {max(0.005 * abs($pm), 0.05)}] \
        ugf_mhz [expr {$ugf / 1e6}] [expr {0.005 * $ugf / 1e6}]]
    if {$peaking ne ""} {
        lappend expected peaking_db $peaking [expr {max(0.01 * $peaking, 1e-4)}]
    }
    expect_figures $name [run_tool loop.tcl $files] $expected
}

puts "scratch folder $scratch"

# Two-pole loop with a closed-loop Q of 1
set poles {1e3 4e6}
set gain [expr {pow(4.001e6, 2) / 4e9 - 1}]
set file [write_loop [file join $scratch q_one.txt] gain $gain poles $poles]
expect_loop "two-pole loop, Q = 1" [list $file] $gain $poles [peaking_db 1.0]

# Two-pole loop below Q = 0.707
set file [write_loop [file join $scratch q_low.txt] gain 1000 poles {1e3 3e6}]
expect_loop "two-pole loop, Q = 0.58" [list $file] 1000 {1e3 3e6} 0.0

# Three-pole loop whose phase passes -180 deg before crossover
set file [write_loop [file join $scratch unstable.txt] gain 1e4 poles {1e3 2e6 5e6}]
expect_loop "three-pole loop, negative margin" [list $file] 1e4 {1e3 2e6 5e6} ""

# Worst of two files, in both orders
set low_margin [write_loop [file join $scratch low_margin.txt] gain 1e4 poles {1e3 4e6 20e6} \
    closed {0.6 2e6}]
set high_peaking [write_loop [file join $scratch high_peaking.txt] gain 1000 poles {1e3 3e6} \
    closed {1.5 1e6}]
set pm [margin_deg {1e3 4e6 20e6} [crossing_hz 1e4 {1e3 4e6 20e6}]]
set ugf [expr {min([crossing_hz 1e4 {1e3 4e6 20e6}], [crossing_hz 1000 {1e3 3e6}]) / 1e6}]
set peaking [peaking_db 1.5]
foreach {label order} [list "worst margin first" [list $low_margin $high_peaking] \
        "worst margin last" [list $high_peaking $low_margin]] {
    expect_figures "two files, $label" [run_tool loop.tcl $order] \
        [list pm_deg $pm [expr {0.005 * $pm}] ugf_mhz $ugf [expr {0.005 * $ugf}] \
            peaking_db $peaking [expr {0.01 * $peaking}]]
}

# Two falls of |T| through 1 in one file, the worse margin first and last
# |T| and the phase are straight lines in dB and degrees against log f, with
# corners on the sweep's points, so the crossings are exact: |T| falls from
# +1 to -1 dB between 10^5.0 and 10^5.1 Hz and between 10^6.5 and 10^6.6 Hz,
# crossing at 10^5.05 Hz = 0.112202 MHz and 10^6.55 Hz = 3.548134 MHz. The
# phase there is -145 and -110 deg in the first case and the other way round
# in the second, so the worse margin is 180 - 145 = 35 deg.
foreach {label case crossing} {
    "worse crossing first" loop_two_crossings_worst_low.txt 5.05
    "worse crossing last" loop_two_crossings_worst_high.txt 6.55
} {
    expect_figures "two crossings, $label" [run_tool loop.tcl [list [case_file $case]]] \
        [list pm_deg 35.0 0.01 ugf_mhz [expr {pow(10.0, $crossing) / 1e6}] 1e-5 peaking_db 0.0 1e-4]
}

# Loops that cannot be measured
set file [write_loop [file join $scratch short_sweep.txt] stop 1e4]
expect_failure "|T| never crosses 1" [run_tool loop.tcl [list $file]]
set file [write_loop [file join $scratch low_gain.txt] gain 0.8]
expect_failure "|T| below 1 at the lowest frequency" [run_tool loop.tcl [list $file]]
set file [write_loop [file join $scratch inverted.txt] sign -1.0]
expect_failure "T negative at the lowest frequency" [run_tool loop.tcl [list $file]]
expect_failure "no file given" [run_tool loop.tcl {}]

# Broken inputs
set good [write_loop [file join $scratch good.txt]]
set good_lines [read_lines $good]

expect_failure "missing file" [run_tool loop.tcl [list [file join $scratch absent.txt]]]
expect_failure "missing second file" [run_tool loop.tcl [list $good [file join $scratch absent.txt]]]
expect_failure "empty file" [run_tool loop.tcl [list [write_lines [file join $scratch empty.txt] {}]]]
foreach {label bad} {
    "garbled number" " 1.00000000e+03  9.9-000000e+02 -7.00000000e+02  9.00000000e+00"
    "inf field" " 1.00000000e+03  inf -7.00000000e+02  9.00000000e+00"
    "short row" " 1.00000000e+03  9.90000000e+02"
} {
    set lines [lreplace $good_lines 200 200 $bad]
    expect_failure "garbled line, $label" \
        [run_tool loop.tcl [list [write_lines [file join $scratch garbled.txt] $lines]]]
}
set file [write_loop [file join $scratch no_hmag.txt] columns {frequency tre tim}]
expect_failure "missing column hmag" [run_tool loop.tcl [list $file]]
set file [write_lines [file join $scratch no_header.txt] [lrange $good_lines 1 end]]
expect_failure "missing header line" [run_tool loop.tcl [list $file]]

file delete -force $scratch
puts "test_loop.tcl: $passed passed, $failed failed"
exit [expr {$failed > 0}]
