package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root bazis]
package require bazis
set cases [file join $root tests cases]
set scratch [file join $root build tests sizing]
file mkdir $scratch

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "passed where it should fail"
    }
    if {![string match $pattern $message]} {
        return "failed with another message: $message"
    }
    return failed
}

# SIZE ON ONE CANDIDATE
# The search is cut to one candidate so that the test runs in seconds.
proc one_candidate {script} {
    set saved [list $bazis::size::tails $bazis::size::pair_gm_id $bazis::size::plate_scales $bazis::size::output_scales \
        $bazis::size::cmfb_units]
    set bazis::size::tails {25 25}
    set bazis::size::pair_gm_id 18
    set bazis::size::plate_scales 1
    set bazis::size::output_scales 1
    set bazis::size::cmfb_units 25
    set status [catch {uplevel 1 $script} result]
    lassign $saved bazis::size::tails bazis::size::pair_gm_id bazis::size::plate_scales bazis::size::output_scales \
        bazis::size::cmfb_units
    return -code $status $result
}

test size-1 {the candidate of the committed sizes meets every row} -body {
    one_candidate {
        bazis::main [list size --out [file join $scratch sizes.tcl]]
    }
    set sizes [bazis::netlist::read_sizes [file join $scratch sizes.tcl]]
    list [dict get $sizes tail m] [dict get $sizes pair m] [dict get $sizes psrc m]
} -result {25 9 58} -output "*| ff_hot |*"  -match glob

test size-2 {an unreachable current limit fails with the reason} -body {
    one_candidate {
        fails {bazis::main [list size --spec [file join $cases size unreachable.toml] --out [file join $scratch unreachable.tcl]]} \
            "*no candidate meets every row*"
    }
} -result failed -output "*- current at tt, 398 uA against 300 uA*" -match glob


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
