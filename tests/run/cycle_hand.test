package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root bazis]
package require bazis
set source [file join $root build signoff residue spec current tt]
set work [file join $root build tests cycle_hand]

# TIMES
# In the current bench rst falls 27.1 ns and phi1 50.1 ns into each
# cycle. For the phi2 read at 515.9 ns C_12 feeds back, S floats from
# 477.2 ns and the P_s plate of C_12 from 500.1 ns. The next cycle, with
# C_n1, is 50 ns later.
set roles {12 {477.2 500.1 515.9} n1 {527.2 550.1 565.9}}

# NETLIST
# The extracted stage as the bank's hand calculation reads it, with the
# wiring capacitors summed for each pair of nets and the MIM capacitors
# for each pair of plates, in farads, and the port order of the stage.
proc netlist {path} {
    set read [bazis::bank::read_netlist $path]
    set wiring {}
    foreach wire [dict get $read wires] {
        lassign $wire a b value
        foreach key [list "$a $b" "$b $a"] {
            dict set wiring $key [expr {([dict exists $wiring $key] ? [dict get $wiring $key] : 0.0) + 1e-15 * $value}]
        }
    }
    set mim {}
    foreach device [dict get $read devices] {
        if {![bazis::bank::is_mim $device]} { continue }
        lassign [dict get $device nodes] a b
        set value [expr {1e-15 * [bazis::bank::mim_value $device nom]}]
        foreach key [list "$a $b" "$b $a"] {
            dict set mim $key [expr {([dict exists $mim $key] ? [dict get $mim $key] : 0.0) + $value}]
        }
    }
    if {![regexp -line {^\.subckt residue_stage (.*)$} [bazis::read_text $path "no netlist at $path"] -> ports]} {
        error "no subcircuit residue_stage in $path"
    }
    return [list $wiring $mim $ports]
}

# Every net that a wiring capacitor ties to a member of the islands.
proc neighbours {wiring members} {
    set found {}
    dict for {pair value} $wiring {
        lassign $pair a b
        if {$a in $members && $b ni $members} { dict set found $b 1 }
    }
    return [lsort [dict keys $found]]
}

# The bench names a port of the stage by its own net, and an inner net
# through the instance.
proc bench_node {net ports} {
    set outer {vdd 0 vresp vresn sump sumn voutp voutn xp xn dac dac vcm vocm cmfb iref phi1 phi2 sel rst}
    set index [lsearch -exact $ports $net]
    if {$index >= 0} { return [lindex $outer $index] }
    return xstage.$net
}

# HAND CALCULATION
# The charge of S and of the P_s plate of the feedback capacitor holds from
# the instant each floats to the end of phi2, through the wiring
# capacitors, C_in and the feedback capacitor. So the P_o plate moves by
# the change of P_s plus the sum of C (dv of the island less dv of the
# other net) over C_f, and the differential output follows from both
# sides. The switches and the pair's gate are left out, and the same on
# both sides.
proc hand_output {wiring mim levels role times} {
    lassign $times float_s float_plate end
    set output {}
    foreach side {p n} {
        set s sum$side
        set plate xbank_ps$role$side
        set top xbank_po$role$side
        set charge 0.0
        foreach {member start} [list $s $float_s $plate $float_plate] {
            set own [expr {[dict get $levels $member $end] - [dict get $levels $member $start]}]
            dict for {pair value} $wiring {
                lassign $pair a b
                if {$a ne $member || $b in [list $s $plate] || ($member eq $plate && $b eq $top)} { continue }
                set other [expr {$b eq "vss" ? 0.0 : [dict get $levels $b $end] - [dict get $levels $b $start]}]
                set charge [expr {$charge + $value * ($own - $other)}]
            }
        }
        set input [dict get $mim "$s vres$side"]
        set charge [expr {$charge + $input * (([dict get $levels $s $end] - [dict get $levels $s $float_s])
            - ([dict get $levels vres$side $end] - [dict get $levels vres$side $float_s]))}]
        set feedback [expr {[dict get $mim "$plate $top"] + [dict get $wiring "$plate $top"]}]
        set moved [expr {[dict get $levels $plate $end] - [dict get $levels $plate $float_plate] + $charge / $feedback}]
        dict set output $side [expr {[dict get $levels $top $float_plate] + $moved}]
    }
    return [expr {1000 * ([dict get $output p] - [dict get $output n])}]
}

proc run_levels {} {
    variable ::source
    variable ::work
    variable ::roles
    if {![file readable [file join $::source run.sp]]} { error "no current run at tt in $::source" }
    set text [bazis::read_text [file join $::source run.sp] "no deck in $::source"]
    if {![string match "*vrst rst 0 pulse(0 {vdd} 17n 0.1n 0.1n 10n 50n)*" $text]
        || ![string match "*vphi1 phi1 0 pulse(0 {vdd} 17n 0.1n 0.1n 32.9n 50n)*" $text]} {
        error "the current bench no longer has the rst and phi1 timing of this test"
    }
    file delete -force $::work
    file mkdir [file dirname $::work]
    file copy $::source $::work
    lassign [netlist [file join $::work cells.spice]] wiring mim ports
    set nets {}
    dict for {role times} $::roles {
        lappend nets {*}[neighbours $wiring [list sump sumn xbank_ps${role}p xbank_ps${role}n]]
        lappend nets sump sumn xbank_ps${role}p xbank_ps${role}n xbank_po${role}p xbank_po${role}n
    }
    set nets [lsort -unique [lsearch -all -inline -not -exact $nets vss]]
    set lines ""
    set index 0
    foreach net $nets {
        foreach time [lsort -unique -real [concat {*}[dict values $::roles]]] {
            append lines "meas tran level$index find v([bench_node $net $ports]) at=${time}n\n"
            append lines "echo level $net $time = \$&level$index\n"
            incr index
        }
    }
    set end [string last "\n.endc" $text]
    if {$end < 0} { error "the current deck has no .endc" }
    set channel [open [file join $::work run.sp] w]
    puts -nonewline $channel "[string range $text 0 $end]$lines[string range $text [expr {$end + 1}] end]"
    close $channel
    catch {exec env -C $::work ngspice -b run.sp > [file join $::work run.log] 2> [file join $::work run.err]}
    set log [bazis::read_text [file join $::work run.log] "the repeated current run left no log"]
    bazis::ngspice::check_temperature $log 27
    set levels {}
    foreach line [split $log "\n"] {
        if {[regexp {^level (\S+) (\S+) = ?(.*)$} $line -> net time value]} {
            if {![string is double -strict $value]} { error "the level of $net at $time ns is '$value'" }
            dict set levels $net $time $value
        }
    }
    foreach net $nets {
        if {![dict exists $levels $net]} { error "the repeated run printed no level of $net" }
    }
    set bench {}
    foreach role [dict keys $::roles] {
        if {![regexp -line "^cycle_mv_$role = (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
            error "the repeated run printed no cycle_mv_$role"
        }
        dict set bench $role $value
    }
    return [list $wiring $mim $levels $bench]
}

# The levels are read once for both roles. Each figure by hand is held
# against the bench within 0.7 to 1.4 times and with its sign, each role on
# its own and the difference of the two roles, where the phase lines that
# both roles share drop out.
lassign [run_levels] wiring mim levels bench
set hand {}
dict for {role times} $roles {
    dict set hand $role [hand_output $wiring $mim $levels $role $times]
    puts [format "cycle %s at tt: %.3f mV by hand from the wiring coupling, %.3f mV on the bench" \
        $role [dict get $hand $role] [dict get $bench $role]]
}

proc agrees {hand bench} {
    set ratio [expr {$hand / $bench}]
    return [expr {$ratio >= 0.7 && $ratio <= 1.4}]
}

foreach role [dict keys $roles] {
    test cycle-hand-$role "the error of the $role cycle by hand against the current bench at tt" -body {
        agrees [dict get $hand $role] [dict get $bench $role]
    } -result 1
}

test cycle-hand-roles {the difference of the two roles by hand against the current bench at tt} -body {
    set by_hand [expr {[dict get $hand 12] - [dict get $hand n1]}]
    set measured [expr {[dict get $bench 12] - [dict get $bench n1]}]
    puts [format "cycle 12 less n1 at tt: %.3f mV by hand, %.3f mV on the bench" $by_hand $measured]
    agrees $by_hand $measured
} -result 1

cleanupTests
