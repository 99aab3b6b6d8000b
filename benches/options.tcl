# Command-line options

# Overlay the KEY VALUE pairs of the command line on the defaults
# Each script defines fail, which reports and exits.
proc parse_options {defaults arguments usage} {
    if {[llength $arguments] % 2 != 0} {
        fail $usage
    }
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            fail "unknown option $key"
        }
        dict set defaults $key $value
    }
    return $defaults
}
