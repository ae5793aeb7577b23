package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root bazis]
package require bazis
set cases [file join $root tests cases breakdown]
set scratch [file join $root build tests breakdown]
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

proc listing {name} {
    return [bazis::breakdown::parse [bazis::read_text [file join $::cases $name.txt] "no case $name"]]
}

# LISTING AND GROUPS
# good.txt: 3 mV from the pair, 4 and 12 mV from two folding sinks, nothing
# from a gating switch, 13 mV in all.
test breakdown-parse-1 {the total and each device without its parts} -body {
    set parsed [listing good]
    list [dict get $parsed total] [dict size [dict get $parsed devices]]
} -result {13e-3 4}

test breakdown-group-1 {the two folding sinks add in power, and every group is listed} -body {
    set powers [bazis::breakdown::group [listing good]]
    list [format %.3g [dict get $powers "NMOS-cascode boosters, folding sinks"]] [format %.3g [dict get $powers "input pair"]] \
        [dict get $powers gating] [dict get $powers "PMOS sources"]
} -result {0.00016 9e-06 0.0 0.0}

test breakdown-table-1 {the table is input-referred over G and ordered by size} -body {
    set parsed [listing good]
    set rows [bazis::breakdown::table [bazis::breakdown::group $parsed] [dict get $parsed total]]
    lmap row [lrange $rows 0 1] {list [lindex $row 0] [format %.1f [lindex $row 1]] [format %.1f [lindex $row 2]]}
} -result {{{NMOS-cascode boosters, folding sinks} 3162.3 94.7} {{input pair} 750.0 5.3}}

test breakdown-table-2 {the larger group comes first in either order of the devices} -body {
    set one [bazis::breakdown::table [dict create a 4e-6 b 9e-6] 3.61e-3]
    set two [bazis::breakdown::table [dict create b 9e-6 a 4e-6] 3.61e-3]
    list [lindex $one 0 0] [lindex $two 0 0]
} -result {b b}

# The devices of good.txt add up to 169e-6 V^2. Totals whose square lies
# 0.099 % and 0.101 % under that pass and fail.
foreach {name share expected} {inside 0.99901 1 past 0.99899 failed} {
    test breakdown-total-$name "a total whose square is $share of the devices' power" -body {
        set parsed [listing good]
        dict set parsed total [expr {sqrt(169e-6 * $share)}]
        if {[catch {bazis::breakdown::group $parsed} message]} {
            return [expr {[string match "*the devices add up to*" $message] ? "failed" : $message}]
        }
        return 1
    } -result $expected
}

foreach {name pattern} {
    unknown "*no group takes xother.x1*"
    short_total "*the devices add up to 0.000169 V^2 where the total is 0.0001664 V^2*"
    no_total "*has no onoise_total*"
    garbled "*onoise_total.m.xstage.xgates.xshort.xn.msky130_fd_pr__nfet_01v8_lvt is 'nan'*"
    cut "*ends before its last line*"
    no_device "*names no device*"
    not_stage "*m.xbench.x1.msky130_fd_pr__nfet_01v8_lvt is no transistor of the stage*"
    absent "*no case absent*"
} {
    test breakdown-fails-$name "a listing with $name fails" -body {
        fails {bazis::breakdown::group [listing $name]} $pattern
    } -result failed
}

# DECK
test breakdown-deck-1 {the deck keeps the noise analysis across the load with its sweep} -body {
    set path [file join $scratch run.sp]
    set channel [open $path w]
    puts $channel "* noise\nr1 a 0 1k\n.control\nop\nnoise v(load_p, load_n) vstimulus dec 20 1 1e11 1\nsetplot noise4\n.endc\n.end"
    close $channel
    set deck [bazis::breakdown::deck $path]
    list [regexp {\nnoise v\(load_p, load_n\) vstimulus dec 20 1 1e11 1\n} $deck] [regexp {\nprint all\n} $deck]
} -result {1 1}

test breakdown-deck-2 {a deck without the noise across the load fails} -body {
    set path [file join $scratch outputs.sp]
    set channel [open $path w]
    puts $channel "* noise\nr1 a 0 1k\n.control\nop\nnoise v(voutp, voutn) vstimulus dec 20 1 1e11 1\n.endc\n.end"
    close $channel
    fails {bazis::breakdown::deck $path} "*runs no noise analysis across the load capacitor*"
} -result failed

cleanupTests
