package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root bazis]
package require bazis

test sizing-committed {bazis size gives the committed sizes} -body {
    set out [file join $root build sizing residue_stage.tcl]
    file mkdir [file dirname $out]
    bazis::main [list size --out $out]
    set texts {}
    foreach path [list $out [file join $root sizing residue_stage.tcl]] {
        set channel [open $path]
        lappend texts [read $channel]
        close $channel
    }
    expr {[lindex $texts 0] eq [lindex $texts 1]}
} -result 1 -output "*| ss_hot |*" -match glob

cleanupTests
