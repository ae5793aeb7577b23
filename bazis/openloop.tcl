namespace eval bazis::openloop {
    variable cases {zero 0 plus 600 minus -600}

    # The servos must hold the output common mode within 10 mV of vocm and
    # the differential output within 5 mV of its target.
    variable common_limit 10
    variable output_limit 5
}

# Reads the figures that benches/openloop.sp echoes, one of each name for
# each case. A name twice, a missing name or a value that is not a number
# stops the run.
proc bazis::openloop::read_log {path} {
    variable cases
    set text [bazis::read_text $path "openloop: no run log at $path"]
    set figures {}
    foreach line [split $text "\n"] {
        if {![regexp {^(output_mv|common_mv|gain_db)_(zero|plus|minus) = ?(.*)$} [string trim $line] -> name case value]} {
            continue
        }
        if {[dict exists $figures $case $name]} {
            error "openloop: $name of case $case is printed twice"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "openloop: $name of case $case is '$value', not a number"
        }
        dict set figures $case $name $value
    }
    foreach {case target} $cases {
        foreach name {output_mv common_mv gain_db} {
            if {![dict exists $figures $case $name]} {
                error "openloop: the run printed no $name for case $case"
            }
        }
    }
    return $figures
}

# Checks the operating point of every case and returns the lowest gain with
# its case.
proc bazis::openloop::lowest {figures} {
    variable cases
    variable common_limit
    variable output_limit
    set lowest ""
    set worst ""
    foreach {case target} $cases {
        if {![dict exists $figures $case]} {
            error "openloop: no figures for case $case"
        }
        set common [dict get $figures $case common_mv]
        set output [dict get $figures $case output_mv]
        set gain [dict get $figures $case gain_db]
        if {abs($common) > $common_limit} {
            error "openloop: the output common mode of case $case lies [format %.2f $common] mV from vocm"
        }
        if {abs($output - $target) > $output_limit} {
            error "openloop: case $case holds [format %.1f $output] mV where its target is $target mV"
        }
        if {$lowest eq "" || $gain < $lowest} {
            set lowest $gain
            set worst $case
        }
    }
    return [list $lowest $worst]
}

proc bazis::openloop::post {path} {
    set figures [read_log $path]
    lassign [lowest $figures] gain case
    set common 0.0
    dict for {name values} $figures {
        set value [dict get $values common_mv]
        if {abs($value) > abs($common)} { set common $value }
    }
    puts "gain_db = $gain"
    puts "common_mv = $common"
    return $case
}
