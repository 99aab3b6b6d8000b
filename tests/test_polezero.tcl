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

# Run the closed-loop analysis that follows the bench's simulations
# The open-loop table is only printed, so it is given the loop's own data.
set analysis_driver {
import sys
from pathlib import Path
sys.path.insert(0, sys.argv[1])
import polezero
folders = {"with Rz": Path(sys.argv[3]), "without Rz": Path(sys.argv[4])}
try:
    polezero.analyse(Path(sys.argv[2]), folders, 1e-5, 200e6)
except polezero.PoleZeroError as problem:
    print(f"polezero.py: error: {problem}", file=sys.stderr)
    sys.exit(1)
}

# Lay out the files that the analysis reads, each from a file or left out ("")
proc run_analysis {op with_rz without_rz} {
    set folders {}
    foreach {name source targets} [list op $op polezero_op.txt \
            with_rz $with_rz {polezero_loop.txt polezero_open.txt} \
            without_rz $without_rz {polezero_loop.txt polezero_open.txt}] {
        set folder [file join $::scratch analysis $name]
        file delete -force $folder
        file mkdir $folder
        if {$source ne ""} {
            foreach target $targets {
                file copy -force $source [file join $folder $target]
            }
        }
        lappend folders $folder
    }
    lassign [run_command [list python3 -c $::analysis_driver [file join $::root benches] {*}$folders]] \
        status stdout_text stderr_text

    # Keep the figures, and leave the printed tables aside
    set figures {}
    foreach line [split $stdout_text "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return [dict create status $status figures $figures stray {} stderr $stderr_text]
}

puts "scratch folder $scratch"

# Recover known roots
set file [write_response [file join $scratch lhp.txt] 1000.0 {-1e3 -20e6} {-5e6}]
expect_fit "two poles, LHP zero" $file 1000.0 {-1e3 -20e6} {-5e6}
set file [write_response [file join $scratch rhp.txt] 5000.0 {-2e3 -10e6} {50e6}]
expect_fit "two poles, RHP zero" $file 5000.0 {-2e3 -10e6} {50e6}
set file [write_response [file join $scratch descending.txt] 1000.0 {-1e3 -20e6} {-5e6} 1]
expect_fit "frequencies descending" $file 1000.0 {-1e3 -20e6} {-5e6}

# Closed-loop Q and phase margin of two-pole loops T = A/((1+s/p1)(1+s/p2))
# Both have p1 = 1 kHz and p2 = 1 MHz, with A set so that |T| = 1 at fc.
#   A^2 = (1 + (fc/p1)^2)(1 + (fc/p2)^2)
#   PM = 180 - atan(fc/p1) - atan(fc/p2)
#   closed loop s^2 + (p1 + p2) s + p1 p2 (1 + A) = 0, so f0 = sqrt(p1 p2 (1 + A)) and Q = f0 / (p1 + p2)
# fc = 1 MHz: A = sqrt(2000002) = 1414.2143, PM = 180 - 89.94270 - 45 = 45.0573 deg,
#   f0 = sqrt(1e9 x 1415.2143) = 1.189628 MHz, Q = 1.189628 / 1.001 = 1.18844
# fc = 2 MHz: A = sqrt(20000005) = 4472.1365, PM = 180 - 89.97135 - 63.43495 = 26.5937 deg,
#   f0 = sqrt(1e9 x 4473.1365) = 2.114979 MHz, Q = 2.114979 / 1.001 = 2.11287
# The phase margin is read between sweep points 40 a decade apart, hence 0.01 deg.
set op [case_file polezero_op.txt]
set pm45 [case_file polezero_pm45.txt]
set pm27 [case_file polezero_pm27.txt]
expect_figures "two-pole loops, 45 deg with Rz and 27 deg without" [run_analysis $op $pm45 $pm27] \
    {pm_rz_deg 45.0573 0.01 crossover_rz_mhz 1.0 0.001 q_rz 1.18844 0.001
     pm_no_rz_deg 26.5937 0.01 crossover_no_rz_mhz 2.0 0.001 q_no_rz 2.11287 0.001}

# Take the highest Q of the pairs that carry a tenth of the step, in both orders
# Each loop is T = N/(C - N), where C is the product of the closed-loop pairs.
expect_figures "two closed-loop pairs, Q 1.5 below and above Q 0.7" \
    [run_analysis $op [case_file polezero_pairs_high_q_low.txt] [case_file polezero_pairs_high_q_high.txt]] \
    {q_rz 1.5 0.001 q_no_rz 1.5 0.001}

# Pass over a Q-3 pair that a zero pair at 310 kHz leaves with 3 % of the step
expect_figures "Q-3 doublet passed over for the Q-0.6 pair" \
    [run_analysis $op [case_file polezero_doublet.txt] $pm45] \
    {q_rz 0.6 0.001 q_no_rz 1.18844 0.001}

# Analyses that cannot run
expect_failure "no operating point" [run_analysis "" $pm45 $pm27]
set op_lines [lsearch -all -inline -not -glob [read_lines $op] "rz =*"]
expect_failure "operating point without rz" \
    [run_analysis [write_lines [file join $scratch op_without_rz.txt] $op_lines] $pm45 $pm27]
expect_failure "no loop gain without Rz" [run_analysis $op $pm45 ""]
set short [write_lines [file join $scratch pm27_short.txt] [lrange [read_lines $pm27] 0 120]]
expect_failure "sweep ends at 0.94 MHz, before |T| = 1" [run_analysis $op $pm45 $short]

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
