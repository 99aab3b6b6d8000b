# Pole-zero fit tests

source [file join [file dirname [file normalize [info script]]] testlib.tcl]

# Run the fit and collect its roots and DC gain
proc run_fit {paths} {
    lassign [run_command [list python3 [file join $::root benches polezero.py] --fit-only {*}$paths]] \
        status stdout_text stderr_text
    set poles {}
    set zeros {}
    set gain ""
    foreach line [split $stdout_text "\n"] {
        if {[regexp {^(pole|zero) (\S+) (\S+) Hz$} $line -> kind real imaginary]} {
            lappend [expr {$kind eq "pole" ? "poles" : "zeros"}] [list $real $imaginary]
        } elseif {[regexp {^dc_gain = (\S+)$} $line -> value]} {
            set gain $value
        }
    }
    return [dict create status $status poles $poles zeros $zeros gain $gain stderr $stderr_text]
}

# Write H(jf) = gain * prod(1 - jf/z) / prod(1 - jf/p), roots in Hz on the real axis
proc write_response {path gain poles zeros {descending 0}} {
    set rows {}
    set points [expr {6 * 40}]
    for {set k 0} {$k <= $points} {incr k} {
        set frequency [expr {1e3 * pow(10.0, double($k) / 40)}]
        set real $gain
        set imaginary 0.0
        foreach zero $zeros {
            set a 1.0
            set b [expr {-$frequency / $zero}]
            lassign [list [expr {$real * $a - $imaginary * $b}] [expr {$real * $b + $imaginary * $a}]] real imaginary
        }
        foreach pole $poles {
            set a 1.0
            set b [expr {-$frequency / $pole}]
            set norm [expr {$a * $a + $b * $b}]
            lassign [list [expr {($real * $a + $imaginary * $b) / $norm}] \
                [expr {($imaginary * $a - $real * $b) / $norm}]] real imaginary
        }
        lappend rows [format " %.9e %.9e %.9e" $frequency $real $imaginary]
    }
    if {$descending} {
        set rows [lreverse $rows]
    }
    set channel [open $path w]
    puts $channel " frequency        re               im"
    puts $channel [join $rows "\n"]
    close $channel
    return $path
}

# Match every expected root to one fitted root within 1 %
proc roots_match {expected fitted} {
    if {[llength $expected] != [llength $fitted]} {
        return "expected [llength $expected] roots, got [llength $fitted] ($fitted)"
    }
    foreach value $expected {
        set found 0
        foreach root $fitted {
            lassign $root real imaginary
            if {hypot($real - $value, $imaginary) <= 0.01 * abs($value)} {
                set found 1
                break
            }
        }
        if {!$found} {
            return "no fitted root within 1 % of $value ($fitted)"
        }
    }
    return ""
}

proc expect_fit {name path gain poles zeros} {
    set result [run_fit [list $path]]
    if {[dict get $result status] ne "0"} {
        report $name 0 "exit [dict get $result status]: [dict get $result stderr]"
        return
    }
    set problems {}
    foreach {label expected} [list poles $poles zeros $zeros] {
        set problem [roots_match $expected [dict get $result $label]]
        if {$problem ne ""} {
            lappend problems "$label: $problem"
        }
    }
    set fitted_gain [dict get $result gain]
    if {![string is double -strict $fitted_gain] || abs($fitted_gain - $gain) > 0.01 * abs($gain)} {
        lappend problems "dc_gain '$fitted_gain', expected $gain"
    }
    report $name [expr {[llength $problems] == 0}] [join $problems "; "]
}

proc expect_failure {name paths} {
    set result [run_fit $paths]
    if {[dict get $result status] eq "0"} {
        report $name 0 "exited 0"
    } elseif {[llength [dict get $result poles]] > 0} {
        report $name 0 "failed but printed poles"
    } elseif {![string match "*error*" [dict get $result stderr]]} {
        report $name 0 "failed without an error message"
    } else {
        report $name 1
    }
}

puts "scratch folder $scratch"

# Recover known roots
set file [write_response [file join $scratch lhp.txt] 1000.0 {-1e3 -20e6} {-5e6}]
expect_fit "two poles, LHP zero" $file 1000.0 {-1e3 -20e6} {-5e6}
set file [write_response [file join $scratch rhp.txt] 5000.0 {-2e3 -10e6} {50e6}]
expect_fit "two poles, RHP zero" $file 5000.0 {-2e3 -10e6} {50e6}
set file [write_response [file join $scratch descending.txt] 1000.0 {-1e3 -20e6} {-5e6} 1]
expect_fit "frequencies descending" $file 1000.0 {-1e3 -20e6} {-5e6}

# Broken inputs
expect_failure "missing file" [list [file join $scratch absent.txt]]
set channel [open [file join $scratch lhp.txt]]
set lines [split [string trimright [read $channel]] "\n"]
close $channel
set garbled [file join $scratch garbled.txt]
set channel [open $garbled w]
puts $channel [join [lreplace $lines 100 100 " 1.000000000e+05 9.9-00000e+02 -7.000000000e+02"] "\n"]
close $channel
expect_failure "garbled line" [list $garbled]
set headless [file join $scratch headless.txt]
set channel [open $headless w]
puts $channel [join [lrange $lines 1 end] "\n"]
close $channel
expect_failure "missing header line" [list $headless]

file delete -force $scratch
puts "test_polezero.tcl: $passed passed, $failed failed"
exit [expr {$failed > 0}]
