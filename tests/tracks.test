package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout rows.tcl]

proc rows_of {intervals} {
    set rows {}
    foreach entry [lindex [pack_tracks $intervals] 1] {
        lappend rows [lindex $entry 0] [lindex $entry 1]
    }
    return $rows
}

# Five isolated nets over one span, a share plate starting leftmost
set spans {{share -12 0} {phi1 -10 8} {phi1_b -9 11} {phi2 -4 13} {phi2_b -3 15}}

# TRACK ORDER
test tracks-order-1 {without an order isolated nets go up by their left ends} -body {
    set ::isolated_nets {share phi1 phi1_b phi2 phi2_b}
    set ::track_order {}
    rows_of $spans
} -result {share 0 phi1 3 phi1_b 6 phi2 9 phi2_b 12}

test tracks-order-2 {the NMOS clocks low, the PMOS clocks high and the rest between} -body {
    set ::isolated_nets {share phi1 phi1_b phi2 phi2_b}
    set ::track_order {phi1 phi2 * phi1_b phi2_b}
    rows_of $spans
} -result {phi1 0 phi2 3 share 6 phi1_b 9 phi2_b 12}

test tracks-order-3 {two named nets in the other order swap their rows} -body {
    set ::isolated_nets {share phi1 phi1_b phi2 phi2_b}
    set ::track_order {phi2 phi1 * phi2_b phi1_b}
    rows_of $spans
} -result {phi2 0 phi1 3 share 6 phi2_b 9 phi1_b 12}

test tracks-order-4 {without * the nets not named come after the named ones} -body {
    set ::isolated_nets {share phi1 phi1_b phi2 phi2_b}
    set ::track_order {phi2_b}
    rows_of $spans
} -result {phi2_b 0 share 3 phi1 6 phi1_b 9 phi2 12}

test tracks-order-5 {plain nets take the rows left free, whatever the order} -body {
    set ::isolated_nets {phi1}
    set ::track_order {* phi1}
    rows_of {{d1 -5 5} {phi1 -10 8} {g2 20 30}}
} -result {phi1 0 d1 2 g2 0}

set ::isolated_nets {}
set ::track_order {}
cleanupTests
