package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root bazis]
package require bazis
set work [file join $root build tests sim settle_time]
file mkdir $work

# TIME TO 0.1 % BY HAND
# The settle bench takes the last crossing of 0.1 % of the settled value,
# counted from the end of the phase edge. On a single RC pole of time
# constant tau after a step, that is tau ln(1000), 6.91 ns for 1 ns. The
# step here rises from 1 to 1.1 ns, as phi2 does, so the pole lags the
# ideal step by under 0.1 ns.
proc settle_time {tau} {
    set deck [file join $::work rc_$tau.sp]
    set channel [open $deck w]
    puts $channel [join [list "* single pole for the time to 0.1 %" \
        "vstep a 0 pwl(0 0 1n 0 1.1n 1)" "r1 a b 1k" "c1 b 0 [expr {$tau * 1e-3}]n" \
        ".control" "set num_threads=1" "tran 0.01n 99n" \
        "meas tran final find v(b) at=98.9n" \
        "let error_frac = abs(v(b) - final) / abs(final)" \
        "meas tran settled_at when error_frac=0.001 cross=last from=1.1n to=98.9n" \
        "let to_ns = 1e9 * (settled_at - 1.1e-9)" "echo time_ns = \$&to_ns" ".endc" ".end"] "\n"]
    close $channel
    lassign [bazis::ngspice::simulate $deck [file join $::work rc_$tau.log]] status log
    if {![regexp -line {^time_ns = (\S+)$} $log -> value]} { error "the RC run printed no time_ns" }
    return $value
}

foreach tau {1 2} {
    test settle-time-rc-$tau "the time to 0.1 % of a $tau ns pole against tau ln(1000), within 2 %" -body {
        set measured [settle_time $tau]
        set hand [expr {$tau * log(1000)}]
        set difference [bazis::ngspice::agree "time to 0.1 %" $hand $measured 0.02]
        puts [format "time to 0.1 %% of a %s ns pole: measure %.3f ns, by hand %.3f ns, %+.2f %%" $tau $measured $hand \
            [expr {100 * $difference}]]
        return agreed
    } -result agreed
}

cleanupTests
