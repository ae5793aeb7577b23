package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root bazis]
package require bazis
set source [file join $root build signoff residue spec noise tt]
set work [file join $root build tests noise_hand]

# FINGERS
# The extracted stage names its devices X0, X1 and so on, so the fingers of
# the pair and of the PMOS sources are found by their nets: a pair finger
# has its gate on a summing node and its drain on d1p or d1n, a source
# finger its gate on cmfb and its drain on pp or pn.
proc fingers {netlist} {
    set found {pair {} source {}}
    foreach line [split [bazis::read_text $netlist "no netlist at $netlist"] "\n"] {
        if {![regexp -nocase {^(x\w+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[np]fet_01v8_lvt)} $line -> name d g s b model]} { continue }
        set name [string tolower $name]
        if {$g in {sump sumn} && ([lsearch -exact {xamp_d1p xamp_d1n} $d] >= 0 || [lsearch -exact {xamp_d1p xamp_d1n} $s] >= 0)} {
            dict lappend found pair [list $name $model]
        }
        if {$g eq "cmfb" && ([lsearch -exact {xamp_pp xamp_pn} $d] >= 0 || [lsearch -exact {xamp_pp xamp_pn} $s] >= 0)} {
            dict lappend found source [list $name $model]
        }
    }
    return $found
}

# The pair and the PMOS sources of the noise bench at tt, on the extracted
# stage, against the hand formula 2 kT F / (beta C_L,eff), over G, with
# beta, the load and F from the amplifier model. A single-pole loop is the
# least noise that formula can give: the switch poles near the crossover
# and the wiring only add, so the bench must read 1 to 2 times the formula
# in rms. The run repeats the noise analysis of the sign-off deck with the
# sum of those fingers printed.
test noise-hand-tt {the branch noise of the noise bench at tt against the hand formula} -body {
    if {![file readable [file join $source run.sp]]} { error "no noise run at tt in $source" }
    file delete -force $work
    file mkdir [file dirname $work]
    file copy $source $work
    set found [fingers [file join $work cells.spice]]
    if {[llength [dict get $found pair]] != 18 || [llength [dict get $found source]] != 116} {
        error "found [llength [dict get $found pair]] pair and [llength [dict get $found source]] source fingers, where 18 and 116 are drawn"
    }
    set terms {}
    dict for {group list} $found {
        foreach entry $list {
            lassign $entry name model
            lappend terms "onoise_total.m.xstage.$name.m$model^2"
        }
    }
    set text [bazis::read_text [file join $work run.sp] "no deck in $work"]
    set lines "let branch_sq = 0\n"
    foreach term $terms {
        append lines "let branch_sq = branch_sq + $term\n"
    }
    append lines "let branch_uv = 1e6 * sqrt(branch_sq) / 4\necho branch_uv = \$&branch_uv\n"
    set end [string last "\n.endc" $text]
    if {$end < 0} { error "the noise deck has no .endc" }
    set text "[string range $text 0 $end]$lines[string range $text [expr {$end + 1}] end]"
    set channel [open [file join $work run.sp] w]
    puts -nonewline $channel $text
    close $channel
    catch {exec env -C $work ngspice -b run.sp > [file join $work run.log] 2> [file join $work run.err]}
    set log [bazis::read_text [file join $work run.log] "the repeated noise run left no log"]
    if {![regexp -line {^branch_uv = (\S+)$} $log -> bench] || ![string is double -strict $bench]} {
        error "the repeated noise run printed no branch_uv"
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
