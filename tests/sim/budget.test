package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root bazis]
package require bazis
set work [file join $root build tests sim budget]

# KT/C AGAINST .NOISE
foreach {name capacitance temperature} {baseline 800e-15 27 hot 200e-15 85} {
    test budget-ktc-$name "kT/C of $capacitance F at $temperature C against .noise of an RC sampler, within 2 %" -body {
        set simulated [bazis::budget::opinion ktc [file join $work ktc_$name] [list $capacitance $temperature] $temperature]
        set budget [bazis::budget::ktc $capacitance $temperature]
        set difference [bazis::ngspice::agree "kT/C" $budget $simulated 0.02]
        puts [format "budget kT/C %s: %.2f uV, .noise %.2f uV, %+.3f %%" $name [expr {$budget * 1e6}] \
            [expr {$simulated * 1e6}] [expr {100 * $difference}]]
        return agreed
    } -result agreed
}

# BRIDGE AGAINST .AC
# The baseline bridge with C_d solved for a = 1/8, and the same with 8 fF on Y.
foreach {name y} {baseline 0 node_y 8} {
    test budget-bridge-$name "a of the bridge with C_Y = $y fF against .ac, within 0.5 %" -body {
        set dac [bazis::budget::bridge_dac 0.125 2 50 370 $y]
        set budget [bazis::budget::attenuation 100 $dac 370 $y]
        set simulated [bazis::budget::opinion bridge [file join $work bridge_$name] \
            [list 100e-15 [expr {$dac * 1e-15}] 370e-15 [expr {$y * 1e-15}]]]
        set difference [bazis::ngspice::agree "a" $budget $simulated 0.005]
        puts [format "budget a %s: C_d %.2f fF, a %.5f, .ac %.5f, %+.4f %%" $name $dac $budget $simulated [expr {100 * $difference}]]
        return agreed
    } -result agreed
}

# A bridge with C_Y left out of the budget must miss the .ac run that has it.
test budget-bridge-miss {a without C_Y against .ac with 8 fF on Y fails} -body {
    set dac [bazis::budget::bridge_dac 0.125 2 50 370 8]
    set simulated [bazis::budget::opinion bridge [file join $work bridge_miss] \
        [list 100e-15 [expr {$dac * 1e-15}] 370e-15 8e-15]]
    if {![catch {bazis::ngspice::agree "a" [bazis::budget::attenuation 100 $dac 370 0] $simulated 0.005} message]} {
        return "passed where it should fail"
    }
    string match "*% against 0.5 % allowed*" $message
} -result 1

cleanupTests
