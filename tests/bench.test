package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root bazis]
package require bazis
set cases [file join $root tests cases bench]

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "passed where it should fail"
    }
    if {![string match $pattern $message]} {
        return "failed with another message: $message"
    }
    return failed
}

test bench-common-1 {a common mode 8 mV below vocm passes} -body {
    bazis::bench::check_common [file join $cases inside.txt]
} -result -7.99

test bench-common-2 {9.9 mV either side passes} -body {
    bazis::bench::check_common [file join $cases both_inside.txt]
} -result {9.9 -9.9}

foreach {name pattern} {
    below "*-10.10 mV from vocm (common_mv)*"
    above "*10.10 mV from vocm (common_mv_minus)*"
    none "*printed no common_mv*"
    nan "*'nan', not a number*"
    absent "*no run log at*"
} {
    test bench-common-$name "a run log that is $name fails" -body {
        fails {bazis::bench::check_common [file join $cases $name.txt]} $pattern
    } -result failed
}

# SETTLING
# By hand for settle_good: X of the 600 mV case is |-595.1 + 601.27| /
# 601.27 = 1.0262 % off, the worst of the four; the load capacitor of the
# same case is 1.0129 %.
proc settle {name} {
    return [bazis::bench::settle_error [bazis::bench::settle_figures [file join $::cases settle_$name.txt]]]
}

test bench-settle-1 {the worst error is X of the 600 mV case} -body {
    lassign [settle good] worst where
    list [format %.4f $worst] $where
} -result {1.0262 {x 600}}

test bench-settle-2 {X of the 260 mV case the worst} -body {
    lassign [settle x_worst] worst where
    list [format %.3f $worst] $where
} -result {4.064 {x 260}}

test bench-settle-3 {the 260 mV case the worst once the 600 mV case has settled} -body {
    lassign [settle 260_worst] worst where
    list [format %.4f $worst] $where
} -result {0.5488 {x 260}}

test bench-settle-4 {a final output 4.98 % high passes} -body {
    lindex [settle final_inside] 1
} -result {x 600}

foreach {name pattern} {
    final_high "*case 600 is 630.1 mV, more than 5 % from 600 mV*"
    final_low "*case 260 is 246.9 mV, more than 5 % from 260 mV*"
    missing "*printed no settled_x_mv_260*"
    garbled "*load_mv_600 is '-5x5.19'*"
} {
    test bench-settle-$name "a settle run that is $name fails" -body {
        fails {settle $name} $pattern
    } -result failed
}

cleanupTests
