package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root bazis]
package require bazis
set library [bazis::gmid::models sky130]
set work [file join $root build tests sim switch]
file mkdir $work

# One PMOS plate switch at tt, gate at 0 V and its source at vcm, with the
# body at the source as in the gm/ID tables or at vdd as drawn.
proc resistance {name width source across body} {
    set deck [file join $::work $name.sp]
    set channel [open $deck w]
    puts $channel "* plate switch $name"
    puts $channel ".lib \"$::library\" tt"
    puts $channel ".temp 27"
    puts $channel "vsource source 0 $source"
    puts $channel "vdrain drain 0 [expr {$source - $across}]"
    puts $channel "vgate gate 0 0"
    puts $channel "vbody body 0 [expr {$body eq "source" ? $source : 1.4}]"
    puts $channel "x1 drain gate source body sky130_fd_pr__pfet_01v8_lvt w=$width l=0.35 m=1"
    puts $channel ".control\nset num_threads=1\nop\nlet resistance = $across / i(vdrain)\necho bazis done\nprint resistance\n.endc\n.end"
    close $channel
    lassign [bazis::ngspice::simulate $deck [file join $::work $name.log]] status log complaints
    bazis::ngspice::check_complaints $complaints
    bazis::ngspice::check_temperature $log 27
    if {$status || ![regexp -line {^resistance = (\S+)$} $log -> value] || ![string is double -strict $value]} {
        error "switch: the .op run of the plate switch $name gave no resistance"
    }
    return $value
}

# The tables hold ID/W at VDS 0.1 V with the body at the source.
proc from_tables {width source} {
    set table [bazis::amplifier::table pfet_01v8_lvt tt]
    set row [bazis::gmid::lookup $table L 0.35 VDS 0.1 VSB 0 VGS $source]
    return [expr {0.1 / ([dict get $row ID/W] * 1e-6 * $width)}]
}

proc compare {label model simulated tolerance} {
    set difference [bazis::ngspice::agree $label $model $simulated $tolerance]
    puts [format "switch %s: model %.0f ohm, .op %.0f ohm, %+.1f %%" $label $model $simulated [expr {100 * $difference}]]
    return agreed
}

test switch-table-1 {the plate switch from the tables against an .op run with the body at the source, within 3 %} -body {
    compare "plate, tables, body at source" [from_tables 6 0.854] [resistance tables_source 6 0.854 0.1 source] 0.03
} -result agreed

# The tables stop at VSB 0.15 V for the pfet, so they leave out the body
# effect of the drawn switch, whose n-well sits at vdd. They read 15 % low
# at tt, within the 20 % that this test allows.
test switch-table-2 {the plate switch from the tables against an .op run with the body at vdd, within 20 %} -body {
    compare "plate, tables, body at vdd" [from_tables 6 0.854] [resistance tables_vdd 6 0.854 0.1 vdd] 0.2
} -result agreed

# The settling model's own switch run, read between its levels at 0.854 V,
# against a separate .op run of the bank's plate switch, at the width the
# bank draws, at that level. The
# resistance falls along a convex curve between the 0.1 V steps of the run,
# so the straight line between them reads about 3 % high, and the test allows 5 %.
test switch-table-3 {the plate switch of the settling model against an .op run at vcm, within 5 %} -body {
    set switches [bazis::amplifier::switch_table [bazis::spec::corner [bazis::spec::read [file join $root signoff residue.limits.toml]] tt]]
    set width [dict get [bazis::amplifier::drawn_widths] plate_p]
    compare "plate, settling model" [bazis::amplifier::plate_resistance $switches 0.854] [resistance model_vdd $width 0.854 0.05 vdd] 0.05
} -result agreed

cleanupTests
