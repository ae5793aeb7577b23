package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root bazis]
package require bazis
set values [file join $root build signoff residue spec values.csv]
set corners [bazis::spec::corner_names [bazis::spec::read [file join $root signoff residue.limits.toml]]]

test gating-current-committed {the committed gating current against the gating_current row of the run, within 5 %} -body {
    set committed [bazis::gating::read [file join $root sizing gating_current.tsv] $corners]
    set result [bazis::gating::compare $committed [bazis::gating::from_values [bazis::compare::read_values $values] $corners]]
    puts [format "gating current: the run lies %+.2f %% from the committed table at %s" \
        [expr {100 * [dict get $result largest]}] [dict get $result corner]]
    expr {abs([dict get $result largest]) <= $bazis::gating::tolerance}
} -result 1

cleanupTests
