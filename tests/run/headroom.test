package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root bazis]
package require bazis

# The openloop decks at ±0.6 V on the schematic, whose devices keep their
# names where the extracted ones are numbered: every device without a
# booster keeps 10 mV or more at every corner.
test headroom-schematic {unboosted devices keep 10 mV at every corner of the schematic} -body {
    if {[catch {exec env -C $root signoff sim signoff/residue.toml openloop --schematic 2>@1} message]} {
        error "the schematic openloop runs failed: $message"
    }
    bazis::main [list headroom --run [file join $root build signoff residue.sim.openloop spec openloop] \
        --work [file join $root build headroom]]
    return met
} -result met -output "*| tt |*" -match glob

# The same openloop runs give the operating points of the boosters, which
# the model takes from sizing/booster_points.tsv.
test boosters-committed {the committed booster operating points against the schematic's, within 5 mV and 3 %} -body {
    bazis::main [list boosters --check --run [file join $root build signoff residue.sim.openloop spec openloop] \
        --work [file join $root build boosters]]
    return met
} -result met -output "*bazis boosters: VDS or VSB moved by*" -match glob

cleanupTests
