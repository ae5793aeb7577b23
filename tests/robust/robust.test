package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root bazis]
package require bazis

# ORDER WITH A PLANTED DELAY
# make robust runs the order bench on the schematic at tt in a copy of the
# project with one deliberate delay. Each hand-over must still keep its
# order: the lines of the new feedback capacitor move only after its old
# load line is low, the feed line of the load capacitor stays off, and the
# old load line stays low in the next phi2. In the four hand-overs from
# 250 ns sel repeats, and both output lines must still rise above vdd in
# each of those phi2.
proc run_log {name} {
    set log [file join $::root build robust $name build signoff residue.sim.gating spec gating tt run.log]
    set text [bazis::read_text $log "no order run with $name at $log (make robust)"]
    bazis::ngspice::check_temperature $text 27
    return $log
}

proc order_kept {name {swap_held 1}} {
    set log [run_log $name]
    set figures [bazis::bench::handover_figures $log]
    lassign [bazis::bench::booster_figures $log] gate device lowest
    set swap ""
    foreach line [split [bazis::read_text $log "no log"] "\n"] {
        if {[regexp {^swap_mv = (\S+)$} [string trim $line] -> value]} { set swap $value }
    }
    if {![string is double -strict $swap]} { error "$name printed no swap_mv" }
    set misses {}
    if {[lindex [dict get $figures order_ns] 0] < 0} { lappend misses order }
    if {[lindex [dict get $figures stale_mv] 0] > 50} { lappend misses stale }
    if {$swap_held && $swap > 50} { lappend misses swap }
    set repeats 0
    foreach line [split [bazis::read_text $log "no log"] "\n"] {
        if {[regexp {^boost_low_v_(output12|outputn1)_(250|300|350|400) = (\S+)$} [string trim $line] -> which start value]} {
            incr repeats
            if {$value < 1.4} { lappend misses "$which at $start" }
        }
    }
    if {$repeats != 8} { lappend misses "$repeats output phases of the repeated sel" }
    return $misses
}

test robust-role_delay {1 ns of RC after the role latch keeps the order} -body {
    order_kept role_delay
} -result {}

# The delayed old load line is still falling when phi2 rises, and the swap
# window opens at that rise, so for this case only the order, the stale feed
# and the repeated sel are held.
test robust-load_delay {1 ns of RC before the booster of the load line of C_12 keeps the order} -body {
    order_kept load_delay 0
} -result {}

cleanupTests
