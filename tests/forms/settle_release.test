package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root bazis]
package require bazis
set source [file join $root build signoff forms.sim.settle spec settle tt]
set work [file join $root build tests settle_release]

# The settle deck of make forms, on the schematic at tt, with X forced to
# vocm from the phi1 of cycle A through phi2 of cycle B. The output can't
# reach its step, and the run must fail. Only the 600 mV case runs, to keep
# the test short.
test settle-release-removed {the settle bench without the release of X fails its run} -body {
    if {![file readable [file join $source run.sp]]} {
        error "no settle run at tt in $source (make forms)"
    }
    file delete -force $work
    file copy $source $work
    set channel [open [file join $work run.sp]]
    set text [read $channel]
    close $channel
    set forced [regsub {445n \{vdd\} 445.1n 0\)} $text {666.5n {vdd})} text]
    set single [regsub {foreach case 600 260} $text {foreach case 600} text]
    if {!$forced || !$single} {
        error "the settle deck has no forcing source or no case loop"
    }
    set channel [open [file join $work run.sp] w]
    puts -nonewline $channel $text
    close $channel
    catch {exec env -C $work ngspice -b run.sp > [file join $work run.log] 2> [file join $work run.err]}
    bazis::ngspice::check_temperature [bazis::read_text [file join $work run.log] "the forced run left no log"] 27
    set figures [bazis::bench::settle_figures [file join $work run.log]]
    foreach name {load_mv x_mv settled_load_mv settled_x_mv final_mv} {
        if {![dict exists $figures 600 $name]} { error "the forced run printed no ${name}_600" }
    }
    set final [expr {abs([dict get $figures 600 final_mv])}]
    puts [format "settle without the release of X: final output %.1f mV" $final]
    expr {abs($final - 600) > 30}
} -result 1

cleanupTests
