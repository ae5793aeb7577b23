namespace eval bazis::bench {
    variable common_limit 10
}

# OUTPUT COMMON MODE
# A bench on the stage prints common_mv, the output common mode against
# vocm, once or more. The run fails when one lies more than 10 mV away, when
# none is printed, or when one is not a number.
proc bazis::bench::check_common {path} {
    variable common_limit
    if {![file readable $path]} {
        error "bench: no run log at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set values {}
    foreach line [split $text "\n"] {
        if {![regexp {^common_mv(_\w+)? = ?(.*)$} [string trim $line] -> case value]} { continue }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "bench: common_mv$case is '$value', not a number"
        }
        if {abs($value) > $common_limit} {
            error "bench: the output common mode lies [format %.2f $value] mV from vocm (common_mv$case)"
        }
        lappend values $value
    }
    if {![llength $values]} {
        error "bench: the run printed no common_mv"
    }
    return $values
}
