package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root bazis]
package require bazis

# The pair and the PMOS sources of the noise bench at tt against the hand
# formula 2 kT F / (beta C_L,eff), over G, with beta, the load and F from the
# amplifier model. A single-pole loop is the least noise that formula can
# give: the switch poles near the crossover and the schematic's missing
# wiring only add, so the bench must read 1 to 2 times the formula in rms.
test noise-hand-tt {the branch noise of the noise bench at tt against the hand formula} -body {
    set log [file join $root build signoff residue spec noise tt run.log]
    if {![file readable $log]} { error "no noise run at tt in $log" }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {![regexp -line {^branch_uv = (\S+)$} $text -> bench] || ![string is double -strict $bench]} {
        error "the noise run at tt printed no branch_uv"
    }
    set spec [bazis::spec::read [file join $root signoff residue.limits.toml]]
    set corner [bazis::spec::corner $spec tt]
    set figures [bazis::amplifier::corner $corner [bazis::netlist::read_sizes [file join $root sizing residue_stage.tcl]] \
        [bazis::parasitics::read [file join $root sizing bank_parasitics.tsv]]]
    set kt [expr {1.380649e-23 * ([dict get $corner temp] + 273.15)}]
    set hand [expr {1e6 * sqrt(2 * $kt * [dict get $figures excess] / ([dict get $figures beta] * [dict get $figures load])) / 4}]
    set ratio [expr {$bench / $hand}]
    puts [format "noise tt: pair and PMOS sources %.1f uV on the bench, %.1f uV by hand, ratio %.2f" $bench $hand $ratio]
    expr {$ratio >= 1.0 && $ratio <= 2.0}
} -result 1

cleanupTests
