package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root bazis]
package require bazis
set library [bazis::gmid::models sky130]
set work [file join $root build tests sim switch]
file mkdir $work

# One PMOS plate switch of the size that bazis size asks for, gate at 0 V and
# 0.1 V across it from vcm, once with its body at the source as in the
# tables and once at vdd as drawn.
proc resistance {body} {
    set deck [file join $::work plate_$body.sp]
    set channel [open $deck w]
    puts $channel "* plate switch with its body at $body"
    puts $channel ".lib \"$::library\" tt"
    puts $channel ".temp 27"
    puts $channel "vsource source 0 0.854"
    puts $channel "vdrain drain 0 0.754"
    puts $channel "vgate gate 0 0"
    puts $channel "vbody body 0 [expr {$body eq "source" ? 0.854 : 1.4}]"
    puts $channel "x1 drain gate source body sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 m=1"
    puts $channel ".control\nset num_threads=1\nop\nlet resistance = 0.1 / i(vdrain)\necho bazis done\nprint resistance\n.endc\n.end"
    close $channel
    lassign [bazis::ngspice::simulate $deck [file join $::work plate_$body.log]] status log complaints
    bazis::ngspice::check_complaints $complaints
    bazis::ngspice::check_temperature $log 27
    if {$status || ![regexp -line {^resistance = (\S+)$} $log -> value] || ![string is double -strict $value]} {
        error "switch: the .op run of the plate switch gave no resistance"
    }
    return $value
}

test switch-table-1 {the plate switch from the tables against an .op run with the body at the source, within 3 %} -body {
    set table [bazis::amplifier::switch_resistance tt pfet_01v8_lvt 6 0.35 0 0.854]
    set simulated [resistance source]
    set difference [bazis::ngspice::agree "plate switch" $table $simulated 0.03]
    puts [format "switch plate, body at source: tables %.0f ohm, .op %.0f ohm, %+.1f %%" $table $simulated [expr {100 * $difference}]]
    return agreed
} -result agreed

# The tables stop at VSB 0.15 V for the pfet, so the model leaves out the
# body effect of the switch, whose n-well sits at vdd. It reads 15 % low at
# tt, within the 20 % that this test allows.
test switch-table-2 {the plate switch from the tables against an .op run with the body at vdd, within 20 %} -body {
    set table [bazis::amplifier::switch_resistance tt pfet_01v8_lvt 6 0.35 0 0.854]
    set simulated [resistance vdd]
    set difference [bazis::ngspice::agree "plate switch" $table $simulated 0.2]
    puts [format "switch plate, body at vdd: tables %.0f ohm, .op %.0f ohm, %+.1f %%" $table $simulated [expr {100 * $difference}]]
    return agreed
} -result agreed

cleanupTests
