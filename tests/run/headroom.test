package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root bazis]
package require bazis

# The openloop decks of the sign-off run at ±0.6 V: every device without a
# booster keeps 10 mV or more at every corner.
test headroom-signoff {unboosted devices keep 10 mV at every corner of the sign-off run} -body {
    bazis::main [list headroom --run [file join $root build signoff residue spec openloop] \
        --work [file join $root build headroom]]
    return met
} -result met -output "*| tt |*" -match glob

cleanupTests
