namespace eval bazis::openloop {
    variable cases {zero 0 plus 600 minus -600}

    # The servos must hold the output common mode within 10 mV of vocm and
    # the differential output within 5 mV of its target.
    variable common_limit 10
    variable output_limit 5

    # The second opinion of the gain is the chord of two .op points 10 mV to
    # each side of each case's target, which must agree within 0.5 dB.
    variable chord_step 10
    variable chord_limit 0.5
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

# CHORD OF TWO OPERATING POINTS
proc bazis::openloop::chord_lines {} {
    variable cases
    variable chord_step
    set lines {}
    foreach {case target} $cases {
        foreach {end offset} [list low [expr {-$chord_step}] high $chord_step] {
            lappend lines "alter vtarget dc=[expr {($target + $offset) / 1000.0}]" op \
                "let chord_output = v(outp) - v(outn)" "let chord_drive = v(drive)" \
                "echo chord_output_${case}_$end = \$&chord_output" "echo chord_drive_${case}_$end = \$&chord_drive" \
                "destroy all"
        }
    }
    return $lines
}

proc bazis::openloop::chord_deck {path} {
    return [bazis::ngspice::with_control [bazis::read_text $path "openloop: no deck at $path"] [chord_lines] $path]
}

# Gain of each case from the output and drive of its two points. A name
# twice, a missing one or a value that is not a number stops the run.
proc bazis::openloop::read_chord {path} {
    variable cases
    set text [bazis::read_text $path "openloop: no chord log at $path"]
    set points {}
    foreach line [split $text "\n"] {
        if {![regexp {^chord_(output|drive)_(zero|plus|minus)_(low|high) = ?(.*)$} [string trim $line] -> name case end value]} {
            continue
        }
        if {[dict exists $points $case $end $name]} {
            error "openloop: the chord's $name of case $case, $end end, is printed twice"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "openloop: the chord's $name of case $case, $end end, is '$value', not a number"
        }
        dict set points $case $end $name $value
    }
    set gains {}
    foreach {case target} $cases {
        foreach end {low high} {
            foreach name {output drive} {
                if {![dict exists $points $case $end $name]} {
                    error "openloop: the chord run printed no $name for case $case, $end end"
                }
            }
        }
        set output [expr {[dict get $points $case high output] - [dict get $points $case low output]}]
        set drive [expr {[dict get $points $case high drive] - [dict get $points $case low drive]}]
        if {$output == 0 || $drive == 0} {
            error "openloop: the chord of case $case has no slope (output [format %g $output] V over drive [format %g $drive] V)"
        }
        dict set gains $case [expr {20 * log10(abs($output / $drive))}]
    }
    return $gains
}

# Holds the bench's gain of each case against the chord and returns the
# largest difference with its case.
proc bazis::openloop::agree {figures chord} {
    variable cases
    variable chord_limit
    set largest ""
    set worst ""
    foreach {case target} $cases {
        if {![dict exists $figures $case gain_db] || ![dict exists $chord $case]} {
            error "openloop: case $case lacks a bench or a chord gain"
        }
        set difference [expr {[dict get $figures $case gain_db] - [dict get $chord $case]}]
        if {$largest eq "" || abs($difference) > abs($largest)} {
            set largest $difference
            set worst $case
        }
    }
    if {abs($largest) > $chord_limit} {
        error "openloop: case $worst reads [format %.2f [dict get $figures $worst gain_db]] dB on the bench and\
            [format %.2f [dict get $chord $worst]] dB from the chord of its .op points,\
            [format %+.2f $largest] dB against $chord_limit dB allowed"
    }
    return [list $largest $worst]
}
