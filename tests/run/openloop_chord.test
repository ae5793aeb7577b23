package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root bazis]
package require bazis
set corner ss_hot
set source [file join $root build signoff residue spec openloop $corner]
set work [file join $root build tests openloop_chord $corner]

# The deck of the sign-off run at ss_hot, its control block replaced by
# .op points 10 mV to each side of 0 and ±0.6 V. Their chord is the DC gain
# with the output common mode held, which the bench must give at 1 kHz.
test openloop-chord {the bench's gain of each case within 0.5 dB of the chord of two .op points} -body {
    if {![file readable [file join $source run.sp]]} {
        error "no openloop run at $corner in $source"
    }
    set spec [bazis::spec::read [file join $root signoff residue.limits.toml]]
    set temperature [dict get [bazis::spec::corner $spec $corner] temp]
    bazis::ngspice::repeat $source $work chord [bazis::openloop::chord_deck [file join $source run.sp]] $temperature
    set chord [bazis::openloop::read_chord [file join $work chord.log]]
    set figures [bazis::openloop::read_log [file join $source run.log]]
    lassign [bazis::openloop::agree $figures $chord] difference case
    puts "openloop at $corner: the chord gives [format %.2f [dict get $chord plus]] dB at +0.6 V,\
        the bench [dict get $figures plus gain_db] dB; largest difference [format %+.3f $difference] dB ($case)"
    return agreed
} -result agreed -output "*openloop at ss_hot*" -match glob

cleanupTests
