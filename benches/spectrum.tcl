# Sampled sine: sample error and harmonics

proc fail {message} {
    puts stderr "spectrum.tcl: error: $message"
    exit 1
}

source [file join [file dirname [info script]] options.tcl]
source [file join [file dirname [info script]] wrdata.tcl]

proc gcd {a b} {
    while {$b != 0} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}

# Amplitude of one DFT bin of a real sequence
proc bin_amplitude {values bin} {
    set count [llength $values]
    set real 0.0
    set imaginary 0.0
    set k 0
    foreach value $values {
        set angle [expr {2.0 * acos(-1) * $bin * $k / $count}]
        set real [expr {$real + $value * cos($angle)}]
        set imaginary [expr {$imaginary - $value * sin($angle)}]
        incr k
    }
    return [expr {2.0 * hypot($real, $imaginary) / $count}]
}

# Parse the command line
set options [dict create --file "" --cycles "" --gain 8 --harmonics 9]
set options [parse_options $options $argv "usage: spectrum.tcl --file F --cycles M \[--gain G\] \[--harmonics H\]"]
set path [dict get $options --file]
if {$path eq ""} {
    fail "no --file given"
}
if {![string is integer -strict [dict get $options --cycles]]} {
    fail "--cycles must be a whole number"
}
if {![string is integer -strict [dict get $options --harmonics]]} {
    fail "--harmonics must be a whole number"
}
set cycles [dict get $options --cycles]
set harmonics [dict get $options --harmonics]
set gain [number_or_fail [dict get $options --gain] "--gain"]

# Load the samples
set data [read_wrdata $path {index time vin vref held}]
set times [dict get $data time]
set count [llength $times]
puts stderr "spectrum.tcl: read $count samples from $path"
if {$count < 16} {
    fail "$count samples are too few for a spectrum"
}
if {$cycles < 1 || 2 * $cycles >= $count || [gcd $cycles $count] != 1} {
    fail "$cycles cycles in $count samples is not coherent sampling"
}
if {$harmonics < 2} {
    fail "--harmonics must be 2 or more"
}
set k 0
foreach index [dict get $data index] {
    if {$index != $k} {
        fail "sample $k is numbered $index"
    }
    incr k
}

# Check that the strobes are evenly spaced
set interval [expr {([lindex $times end] - [lindex $times 0]) / ($count - 1)}]
if {$interval <= 0} {
    fail "sample times do not increase"
}
for {set k 1} {$k < $count} {incr k} {
    set step [expr {[lindex $times $k] - [lindex $times $k-1]}]
    if {abs($step - $interval) > 1e-3 * $interval} {
        fail [format "sample %d follows the last by %.6g s, not %.6g s" $k $step $interval]
    }
}

# Judge each sample against VREF + gain vin
set worst 0.0
set worst_index 0
set k 0
foreach vin [dict get $data vin] vref [dict get $data vref] held [dict get $data held] {
    set error [expr {$held - ($vref + $gain * $vin)}]
    if {abs($error) > abs($worst)} {
        set worst $error
        set worst_index $k
    }
    incr k
}

# Find the largest harmonic of the held samples, folded into the first Nyquist zone
set held [dict get $data held]
set fundamental [bin_amplitude $held $cycles]
if {$fundamental <= 0} {
    fail "the held samples have no component at $cycles cycles"
}
set largest ""
set largest_order 0
for {set order 2} {$order <= $harmonics} {incr order} {
    set bin [expr {($order * $cycles) % $count}]
    if {2 * $bin > $count} {
        set bin [expr {$count - $bin}]
    }
    set amplitude [bin_amplitude $held $bin]
    if {$largest eq "" || $amplitude > $largest} {
        set largest $amplitude
        set largest_order $order
    }
}
set largest_dbc [expr {$largest > 0 ? 20.0 * log10($largest / $fundamental) : -400.0}]

puts [format "sample_rate_khz = %.6f" [expr {1e-3 / $interval}]]
puts [format "sine_khz = %.6f" [expr {1e-3 * $cycles / ($count * $interval)}]]
puts [format "worst_error_mv = %.4f" [expr {1e3 * abs($worst)}]]
puts [format "worst_error_index = %d" $worst_index]
puts [format "fundamental_mv = %.4f" [expr {1e3 * $fundamental}]]
puts [format "harmonic_dbc = %.3f" $largest_dbc]
puts [format "harmonic_order = %d" $largest_order]
