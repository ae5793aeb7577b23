package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root bazis]
package require bazis
set source [file join $root build signoff residue spec openloop tt]
set work [file join $root build tests openloop_no_servo]

# The deck of the sign-off run at tt, with the common-mode servo taken out,
# leaves cmfb to the CMFB capacitors alone. Its run must not give a gain.
test openloop-servo-removed {the openloop bench without its cmfb servo fails its run} -body {
    if {![file readable [file join $source run.sp]]} {
        error "no openloop run at tt in $source"
    }
    file delete -force $work
    file copy $source $work
    set channel [open [file join $work run.sp]]
    set lines [split [read $channel] "\n"]
    close $channel
    set kept [lsearch -all -inline -not -regexp $lines {^(ecommon|rcommon|ccommon) }]
    if {[llength $lines] - [llength $kept] != 3} {
        error "the deck has no common-mode servo of three elements"
    }
    set channel [open [file join $work run.sp] w]
    puts $channel [join $kept "\n"]
    close $channel
    catch {exec env -C $work ngspice -b run.sp > [file join $work run.log] 2>@1}
    if {![catch {bazis::openloop::post [file join $work run.log]} message]} {
        return "the run gave a gain without the servo"
    }
    puts "openloop without the cmfb servo: $message"
    bazis::ngspice::check_temperature [bazis::read_text [file join $work run.log] "the run left no log"] 27
    if {![string match "*output common mode*from vocm*" $message]} {
        return "the run failed for another reason"
    }
    return failed
} -result failed

cleanupTests
