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

# CHORD OF TWO OPERATING POINTS
# By hand at +0.6 V: 0.609911 - 0.589924 = 19.987 mV of output over
# 88.5034 - 75.9066 = 12.5968 uV of drive, a ratio of 1586.7 or 64.01 dB.
test openloop-chord-1 {the chord's gain of each case against a hand calculation} -body {
    set gains [bazis::openloop::read_chord [file join $cases chord_good.txt]]
    list [format %.2f [dict get $gains zero]] [format %.2f [dict get $gains plus]] [format %.2f [dict get $gains minus]]
} -result {86.28 64.01 64.01}

test openloop-chord-2 {the deck keeps the run's circuit and steps the target 10 mV to each side} -body {
    set deck [bazis::openloop::chord_deck [file join $root benches openloop.sp]]
    list [regexp {\nxamp vdd 0 inp inn} $deck] [regexp -all {alter vtarget dc=} $deck] \
        [regexp {alter vtarget dc=0\.59\n} $deck] [regexp {alter vtarget dc=-0\.61\n} $deck] [regexp -all {\nac } $deck]
} -result {1 6 1 1 0}

proc chord {zero plus minus} {
    return [dict create zero $zero plus $plus minus $minus]
}

test openloop-agree-1 {a bench 0.49 dB above the chord passes} -body {
    lindex [bazis::openloop::agree [bazis::openloop::read_log [file join $cases good.txt]] [chord 81.017 76.698 77.5]] 1
} -result plus

test openloop-agree-2 {a bench 0.51 dB above the chord fails} -body {
    fails {bazis::openloop::agree [bazis::openloop::read_log [file join $cases good.txt]] [chord 81.017 76.678 77.5]} \
        "*case plus reads 77.19 dB on the bench and 76.68 dB from the chord*+0.51 dB against 0.5 dB allowed*"
} -result failed

test openloop-agree-3 {a bench 0.51 dB below the chord fails} -body {
    fails {bazis::openloop::agree [bazis::openloop::read_log [file join $cases good.txt]] [chord 81.017 77.188 78.01]} \
        "*case minus reads 77.50 dB on the bench and 78.01 dB from the chord*-0.51 dB against 0.5 dB allowed*"
} -result failed

test openloop-agree-4 {the largest of two unequal differences, the larger first} -body {
    set result [bazis::openloop::agree [bazis::openloop::read_log [file join $cases good.txt]] [chord 80.717 77.088 77.5]]
    list [format %.2f [lindex $result 0]] [lindex $result 1]
} -result {0.30 zero}

test openloop-agree-5 {the largest of two unequal differences, the larger last} -body {
    set result [bazis::openloop::agree [bazis::openloop::read_log [file join $cases good.txt]] [chord 80.917 77.188 77.8]]
    list [format %.2f [lindex $result 0]] [lindex $result 1]
} -result {-0.30 minus}

test openloop-agree-6 {the common-mode loop left open, 6.7 dB at the ends, fails} -body {
    fails {bazis::openloop::agree [bazis::openloop::read_log [file join $cases good.txt]] [chord 81.017 70.488 70.9]} \
        "*case plus*+6.70 dB against 0.5 dB allowed*"
} -result failed

test openloop-agree-7 {a case without a chord gain fails} -body {
    fails {bazis::openloop::agree [bazis::openloop::read_log [file join $cases good.txt]] [dict create zero 81 plus 77]} \
        "*case minus lacks a bench or a chord gain*"
} -result failed

foreach {name pattern} {
    missing "*printed no drive for case minus, high end*"
    twice "*output of case plus, low end, is printed twice*"
    nan "*drive of case plus, high end, is 'nan', not a number*"
    garbled "*output of case zero, high end, is '0.0099x', not a number*"
    flat "*chord of case plus has no slope*"
    absent "*no chord log at*"
} {
    test openloop-chord-broken-$name "a chord log that is $name fails" -body {
        fails {bazis::openloop::read_chord [file join $cases chord_$name.txt]} $pattern
    } -result failed
}

cleanupTests
