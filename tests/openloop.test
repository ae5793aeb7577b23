package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root bazis]
package require bazis
set cases [file join $root tests cases openloop]

proc pick {name} {
    return [bazis::openloop::lowest [bazis::openloop::read_log [file join $::cases $name.txt]]]
}

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "passed where it should fail"
    }
    if {![string match $pattern $message]} {
        return "failed with another message: $message"
    }
    return failed
}

# LOWEST GAIN
test openloop-lowest-1 {the lowest of three unequal gains, plus lowest} -body {
    pick good
} -result {77.188 plus}

test openloop-lowest-2 {the lowest of three unequal gains, minus lowest} -body {
    pick minus_lowest
} -result {76.9 minus}

test openloop-lowest-3 {the lowest of three unequal gains, zero lowest} -body {
    pick zero_lowest
} -result {70.1 zero}

test openloop-lowest-4 {the same gains in another order of cases give the same pick} -body {
    set figures [bazis::openloop::read_log [file join $cases good.txt]]
    set swapped [dict create minus [dict get $figures minus] plus [dict get $figures plus] zero [dict get $figures zero]]
    bazis::openloop::lowest $swapped
} -result {77.188 plus}

test openloop-post-1 {the post step prints the lowest gain and the worst common mode} -body {
    bazis::openloop::post [file join $cases good.txt]
} -result plus -output "gain_db = 77.188\ncommon_mv = 0.022079\n"

# OPERATING POINT
test openloop-common-1 {a common mode 10.2 mV from vocm fails} -body {
    fails {pick common_off} "*common mode of case plus lies 10.20 mV from vocm*"
} -result failed

test openloop-common-2 {a common mode 9.8 mV below vocm passes} -body {
    pick common_inside
} -result {77.188 plus}

test openloop-output-1 {a differential output 5.2 mV short of its target fails} -body {
    fails {pick output_off} "*case minus holds -594.8 mV where its target is -600 mV*"
} -result failed

# BROKEN RUNS
foreach {name pattern} {
    no_gain "*printed no gain_db for case plus*"
    nan "*gain_db of case zero is 'nan', not a number*"
    twice "*gain_db of case plus is printed twice*"
    empty "*gain_db of case plus is '', not a number*"
    absent "*no run log at*"
} {
    test openloop-broken-$name "a run log that is $name fails" -body {
        fails {pick $name} $pattern
    } -result failed
}

cleanupTests
