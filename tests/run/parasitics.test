package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root bazis]
package require bazis
set run [file join $root build signoff residue]
set committed_path [file join $root sizing bank_parasitics.tsv]

test parasitics-committed {committed node capacitances against the extraction of the run} -body {
    set committed [bazis::parasitics::read $committed_path]
    set result [bazis::parasitics::compare $committed [bazis::parasitics::from_run $run]]
    expr {abs([dict get $result largest]) <= $bazis::parasitics::tolerance}
} -result 1

cleanupTests
