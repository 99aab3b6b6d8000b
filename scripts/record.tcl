# Model record of a sampled sine

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "record.tcl: error: $message"
    exit 1
}

source [file join $root benches options.tcl]

proc say {message} {
    puts stderr "record.tcl: $message"
    flush stderr
}

# Parse the command line
set options [dict create --run "" --sequencer [file join $root build seq velsense_seq.vvp] \
    --work [file join $root build record] --output [file join $root doc records model_sine.txt] \
    --samples 256 --cycles 7 --period 4e-6 --amplitude 0.055 --command "make record"]
set options [parse_options $options $argv "usage: record.tcl --run FOLDER \[--sequencer VVP\] \[--work FOLDER\] \[--output FILE\]"]
set run [dict get $options --run]
set sequencer [file normalize [dict get $options --sequencer]]
set work [file normalize [dict get $options --work]]
set output [file normalize [dict get $options --output]]
set samples [dict get $options --samples]
set cycles [dict get $options --cycles]
set period [dict get $options --period]
set amplitude [dict get $options --amplitude]
if {$run eq ""} {
    fail "no --run given (the model bench's run folder at the corner to record)"
}
set run [file normalize $run]
set header [file join $run header.spice]
set card [file join $run velsense_model.inc]
set osdi [file join $root build model velsense_model.osdi]
foreach path [list $header $card $sequencer $osdi] {
    if {![file exists $path]} {
        fail "no such file: $path"
    }
}
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
foreach {name value} [list samples $samples cycles $cycles] {
    if {![string is integer -strict $value] || $value < 1} {
        fail "--$name must be a positive whole number"
    }
}
foreach {name value} [list period $period amplitude $amplitude] {
    if {![string is double -strict $value] || $value <= 0} {
        fail "--$name must be a positive number"
    }
}

# Keep the read of each sample ahead of the next reset, which record.sp places for 4 us
if {$period < 4e-6} {
    fail "--period must be 4e-6 s or more"
}

# Read a file whole
proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Assemble the deck: header, the body with its includes resolved, the digital side inlined
# The digital side is copied in, since ngspice reads $ROOT and $PDK_ROOT in an included file literally.
set benches [file join $root benches]
set body [split [string trimright [slurp [file join $benches record.sp]]] "\n"]
set deck [list [lindex $body 0] ".include $header"]
set settings 0
foreach line [lrange $body 1 end] {
    if {[regexp {^\.include\s+record_digital\.inc\s*$} $line]} {
        set digital [slurp [file join $benches record_digital.inc]]
        set line [string map [list {$ROOT/build/seq/velsense_seq.vvp} $sequencer {$PDK_ROOT} $env(PDK_ROOT)] $digital]
    } elseif {[regexp {^\.include\s+velsense_model\.inc\s*$} $line]} {
        set line ".include $card"
    } elseif {[regexp {^\.include\s+(\S+)\s*$} $line -> path] && [file pathtype $path] eq "relative"} {
        set line ".include [file join $benches $path]"
    } elseif {[regexp {^pre_osdi\s+} $line]} {
        set line "pre_osdi $osdi"
    } elseif {[regexp {^\.param samples=} $line]} {
        set line ".param samples=$samples cycles=$cycles period=$period amplitude=$amplitude"
        incr settings
    }
    lappend deck $line
}
if {$settings != 1} {
    fail "record.sp has no line '.param samples=...'"
}
file mkdir $work
set channel [open [file join $work run.sp] w]
puts $channel [join $deck "\n"]
close $channel

# Note the commit before the run, so that a later commit cannot be named
set commit [string trim [exec git -C $root rev-parse --short HEAD]]
if {[string trim [exec git -C $root status --porcelain --untracked-files=no]] ne ""} {
    append commit " with uncommitted changes"
}

# Run ngspice
say "running ngspice in $work ($samples wakes)"
set start [clock seconds]
set previous [pwd]
cd $work
set status [catch {exec ngspice -b run.sp >& run.log} message]
cd $previous
set seconds [expr {[clock seconds] - $start}]
set log [slurp [file join $work run.log]]
if {$status} {
    fail "ngspice failed after $seconds s: $message (see $work/run.log)"
}
foreach line [split $log "\n"] {
    if {[regexp -nocase {\merror\M} $line]} {
        fail "ngspice reported: [string trim $line] (see $work/run.log)"
    }
}
say "ngspice took $seconds s"

# Collect the strobes and check that no wake raised fault
set rows [list "index time vin vref held"]
set fault ""
foreach line [split $log "\n"] {
    if {[regexp {^sample\s+(\d+\s.*)$} $line -> fields]} {
        if {[llength $fields] != 5} {
            fail "garbled sample line: $line"
        }
        lappend rows $fields
    } elseif {[regexp {^fault_peak_v = (\S+)$} $line -> fault]} {
    }
}
if {$fault eq "" || ![string is double -strict $fault]} {
    fail "no fault level in $work/run.log"
}
if {$fault > 0.9} {
    fail "fault rose during the record (peak $fault V)"
}
if {[llength $rows] != $samples + 1} {
    fail "[expr {[llength $rows] - 1}] strobes in $work/run.log, expected $samples"
}
set table [file join $work samples.txt]
set channel [open $table w]
puts $channel [join $rows "\n"]
close $channel

# Analyse the samples
if {[catch {exec [info nameofexecutable] [file join $benches spectrum.tcl] --file $table --cycles $cycles 2>@1} figures]} {
    fail "spectrum.tcl failed: $figures"
}
set values {}
foreach line [split $figures "\n"] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
        dict set values $name $value
    }
}
foreach name {sample_rate_khz sine_khz worst_error_mv fundamental_mv harmonic_dbc harmonic_order} {
    if {![dict exists $values $name]} {
        fail "spectrum.tcl printed no $name"
    }
}

# Write the record with its provenance
set corner [lindex [split [string trim [lindex [split [slurp $header] "\n"] 0]]] end]
set parameters {}
foreach line [split [slurp $card] "\n"] {
    if {[regexp {^\.model\s+\S+\s+\S+\s+(.*)$} $line -> rest] || [regexp {^\+\s*(.*)$} $line -> rest]} {
        lappend parameters {*}$rest
    }
}
set relative [string range $sequencer [string length $root/] end]
if {![string match "$root/*" $sequencer]} {
    set relative $sequencer
}
file mkdir [file dirname $output]
set sample_copy "[file rootname $output]_samples.txt"
file copy -force $table $sample_copy
set channel [open $output w]
puts $channel "velsense record: model, sampled sine"
puts $channel ""
puts $channel "Written by scripts/record.tcl. The channel is the Verilog-A model with the"
puts $channel "parameters that the model bench took from the extracted transistors at the"
puts $channel "same corner. The ADC samples on its bottom plate at the sequencer's strobe."
puts $channel ""
puts $channel "view          model"
puts $channel "command       [dict get $options --command]"
puts $channel "date          [clock format [clock seconds] -gmt 1 -format {%Y-%m-%d %H:%M UTC}]"
puts $channel "corner        $corner"
puts $channel "commit        $commit"
puts $channel "sequencer     $relative"
puts $channel "model card    $parameters"
puts $channel "samples       $samples wakes, one strobe each"
puts $channel [format "sample rate   %.6g kHz (period %.6g us)" [dict get $values sample_rate_khz] [expr {1e6 * $period}]]
puts $channel [format "sine          %.6g kHz, %d cycles, amplitude %.6g mV" \
    [dict get $values sine_khz] $cycles [expr {1e3 * $amplitude}]]
puts $channel "run time      $seconds s of ngspice"
puts $channel ""
puts $channel "Result"
puts $channel ""
foreach name {worst_error_mv worst_error_index fundamental_mv harmonic_dbc harmonic_order} {
    puts $channel [format "%-18s %s" $name [dict get $values $name]]
}
puts $channel ""
puts $channel "The samples are in [file tail $sample_copy] beside this file."
close $channel
say "wrote $output and $sample_copy"
puts [string trim $figures]
