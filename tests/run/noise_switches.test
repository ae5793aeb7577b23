package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root bazis]
package require bazis
set cases [file join $root tests cases noise]

# SWITCHES AT THE OPERATING POINT
# The noise bench prints the PMOS gate of the feed switch and of the output
# switch of the feedback capacitor C_12, and its load line. Both PMOS gates
# must lie below 0.3 V, so that the switches conduct, and the load line
# below 0.3 V, so that C_12's P_s is off vcm. The boosted NMOS line of the
# output switch must stand at vdd + 0.25 V or more, since a DC analysis
# that leaves it floating near 1 V halves the noise across the load.
proc switches_off {log} {
    set values {}
    foreach line [split [bazis::read_text $log "no noise log at $log"] "\n"] {
        if {[regexp {^feedback_(\w+)_v = ?(.*)$} [string trim $line] -> name value]} {
            if {![string is double -strict $value]} { error "feedback_${name}_v is '$value', not a number" }
            dict set values $name $value
        }
    }
    set off {}
    foreach name {feed_b output_b load output} {
        if {![dict exists $values $name]} { error "$log printed no feedback_${name}_v" }
    }
    foreach name {feed_b output_b load} {
        if {[dict get $values $name] >= 0.3} { lappend off $name }
    }
    if {[dict get $values output] < 1.65} { lappend off output }
    return $off
}

test noise-switches-on {a log with both switches on and the load line off passes} -body {
    switches_off [file join $cases switches_on.txt]
} -result {}

test noise-switches-off {a log with the latches in the wrong state shows every line} -body {
    switches_off [file join $cases switches_off.txt]
} -result {feed_b output_b load output}

test noise-switches-edge {0.301 V fails and 0.299 V passes, and 1.651 V on the boosted line passes} -body {
    switches_off [file join $cases switches_edge.txt]
} -result {feed_b}

test noise-switches-floating {1.649 V on the boosted line fails} -body {
    switches_off [file join $cases switches_floating.txt]
} -result {output}

test noise-switches-missing {a log without the output line fails} -body {
    catch {switches_off [file join $cases switches_missing.txt]} message
    set message
} -result "[file join $cases switches_missing.txt] printed no feedback_output_b_v"

test noise-switches-garbled {a value that is not a number fails} -body {
    catch {switches_off [file join $cases switches_garbled.txt]} message
    set message
} -result {feedback_output_b_v is 'low', not a number}

foreach corner {tt ss_hot ss_cold ff_cold ff_hot} {
    test noise-switches-$corner "the operating point at $corner has the feedback capacitor's switches on" -body {
        switches_off [file join $root build signoff residue spec noise $corner run.log]
    } -result {}
}

cleanupTests
