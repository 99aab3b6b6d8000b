# wrdata reader

set number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

# Read a number, or stop through the caller's fail
proc number_or_fail {text what} {
    if {![regexp $::number_pattern $text]} {
        fail "$what is not a number: '$text'"
    }
    return [expr {double($text)}]
}

# Read a wrdata table into a dict of columns
proc read_wrdata {path needed} {
    if {![file exists $path]} {
        fail "no such file: $path"
    }
    if {[catch {open $path r} channel]} {
        fail "cannot open $path: $channel"
    }
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        fail "empty file: $path"
    }

    set lines [split [string trimright $text] "\n"]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $header {
        if {[regexp $::number_pattern $name]} {
            fail "$path has no header line (the deck must set wr_vecnames)"
        }
    }
    set width [llength $header]

    # Map each needed name to one column
    set index {}
    foreach name $needed {
        set hits [lsearch -all -exact -nocase $header $name]
        if {[llength $hits] == 0} {
            fail "$path has no column '$name' (header: $header)"
        }
        if {[llength $hits] > 1} {
            fail "$path has column '$name' more than once (complex vector or no wr_singlescale)"
        }
        dict set index $name [lindex $hits 0]
    }

    set columns {}
    foreach name $needed {
        dict set columns $name {}
    }
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            fail "$path line $line_number has [llength $fields] fields, expected $width"
        }
        foreach field $fields {
            if {![regexp $::number_pattern $field]} {
                fail "$path line $line_number has a non-numeric field '$field'"
            }
        }
        dict for {name column} $index {
            dict lappend columns $name [expr {double([lindex $fields $column])}]
        }
    }
    if {$line_number < 3} {
        fail "$path holds fewer than two data rows"
    }
    return $columns
}
