package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root bazis]
package require bazis
set source [file join $root build signoff residue spec openloop tt]
set work [file join $root build tests output_load]

# EXTRACTED LOAD BY HAND
# The sum of the capacitors that the extraction hangs on outp, to ground and
# to other nets, in fF.
proc wiring_ff {netlist net} {
    set total 0.0
    set count 0
    foreach line [split [bazis::read_text $netlist "no netlist at $netlist"] "\n"] {
        if {![regexp -nocase {^c\S* (\S+) (\S+) (\S+)} $line -> a b value]} { continue }
        if {$a ne $net && $b ne $net} { continue }
        if {![string is double -strict $value]} {
            error "an extracted capacitor on $net reads '$value'"
        }
        set total [expr {$total + $value * 1e15}]
        incr count
    }
    if {!$count} {
        error "the extraction hangs no capacitor on $net"
    }
    return $total
}

# LOAD ON THE BENCH
# The open-loop deck of the sign-off run at tt, with its drive at zero and
# 1 A of AC current into outp at 200 MHz: the capacitance of the node is
# the imaginary part of 1 / v(outp) over omega. The same deck without the
# extracted capacitors gives the devices alone, and the difference is the
# extracted load as the bench sees it.
proc bench_ff {deck netlist label} {
    set text [bazis::read_text $deck "no deck at $deck"]
    if {![regsub {vstimulus stimulus 0 0 ac 1} $text {vstimulus stimulus 0 0 ac 0} text]} {
        error "the open-loop deck has no AC stimulus"
    }
    set control "iload 0 outp dc 0 ac 1\n.control\nset num_threads=1\nalter vtarget dc=0\nop\nac lin 1 200e6 200e6\n"
    append control "let load_ff = 1e15 * imag(1 / v(outp)) / (2 * pi * 200e6)\necho load_ff = \$&load_ff\n.endc\n"
    set start [string first ".control" $text]
    set end [string last ".endc" $text]
    if {$start < 0 || $end < $start} {
        error "the open-loop deck has no control block"
    }
    set text "[string range $text 0 [expr {$start - 1}]]$control[string range $text [expr {$end + 6}] end]"

    regsub {\.include cells\.spice} $text ".include [file tail $netlist]" text
    set path [file join [file dirname $deck] $label.sp]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    catch {exec env -C [file dirname $deck] ngspice -b $label.sp > [file join [file dirname $deck] $label.log] 2>@1}
    set log [bazis::read_text [file join [file dirname $deck] $label.log] "the $label run left no log"]
    if {![regexp -line {^load_ff = (\S+)$} $log -> value] || ![string is double -strict $value]} {
        error "the $label run printed no load_ff"
    }
    return $value
}

# The extracted load on outp by hand against the bench, within 40 %, so a
# factor of 2 either way fails.
test output-load-tt {the extracted load of outp by hand against the open-loop bench at tt} -body {
    if {![file readable [file join $source run.sp]]} { error "no open-loop run at tt in $source" }
    file delete -force $work
    file mkdir [file dirname $work]
    file copy $source $work
    set netlist [file join $work cells.spice]
    set hand [wiring_ff $netlist outp]
    set bare [file join $work bare.spice]
    set channel [open $bare w]
    foreach line [split [bazis::read_text $netlist "no netlist"] "\n"] {
        if {![regexp -nocase {^c} $line]} {
            puts $channel $line
        }
    }
    close $channel
    set with [bench_ff [file join $work run.sp] $netlist extracted]
    set without [bench_ff [file join $work run.sp] $bare bare]
    set bench [expr {$with - $without}]
    set ratio [expr {$hand / $bench}]
    puts [format "output load tt: %.1f fF by hand from the extraction, %.1f fF on the bench (%.1f with, %.1f without), ratio %.2f" \
        $hand $bench $with $without $ratio]
    expr {$ratio >= 0.6 && $ratio <= 1.4}
} -result 1

cleanupTests
