package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root bazis]
package require bazis

# READ VALUES
# make forms runs each bench on the schematic at tt into its own folder.
# Every value a form prints is read as a number in mV. The S levels of
# s_swing are given in V and its tracking as a fraction of a 0.35 V step.
proc values {bench} {
    set log [file join $::root build signoff forms.sim.$bench spec $bench tt run.log]
    set text [bazis::read_text $log "no run of $bench at $log (make forms)"]
    bazis::ngspice::check_temperature $text 27
    set values {}
    foreach line [split $text "\n"] {
        if {![regexp {^(\w+) = ?(.*)$} [string trim $line] -> name value]} { continue }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "$bench printed $name = '$value', not a number"
        }
        switch -glob -- $name {
            track_* { set value [expr {350.0 * $value}] }
            s_*_v { set value [expr {1000.0 * $value}] }
            error_uv { set value [expr {$value / 250.0}] }
        }
        dict set values $name $value
    }
    return $values
}

# The one-transient form against the two-run form: every value that either
# prints must be printed by both and lie within 0.01 mV.
proc compare_forms {one two} {
    set first [values $one]
    set second [values $two]
    set names [lsort -unique [concat [dict keys $first] [dict keys $second]]]
    if {![llength $names]} { error "neither form printed a value" }
    set worst 0.0
    set where ""
    foreach name $names {
        foreach {form values} [list $one $first $two $second] {
            if {![dict exists $values $name]} { error "$form printed no $name" }
        }
        set gap [expr {abs([dict get $first $name] - [dict get $second $name])}]
        if {$gap >= $worst} {
            set worst $gap
            set where $name
        }
    }
    puts [format "%s against %s: %d values, largest gap %.4f mV in %s" $one $two [llength $names] $worst $where]
    return [expr {$worst <= 0.01}]
}

test forms-settle {the one-transient settle bench gives the two-run figures within 0.01 mV} -body {
    compare_forms settle settle_two_runs
} -result 1

test forms-s_swing {the one-transient s_swing bench gives the two-run figures within 0.01 mV} -body {
    compare_forms s_swing s_swing_two_runs
} -result 1

cleanupTests
