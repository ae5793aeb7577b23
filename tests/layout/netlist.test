package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root layout netlist.tcl]
set cases [file join $root tests cases layout]

proc flat {name top} {
    return [flat_devices [read_subcircuits [file join $::cases $name]] $top]
}

test netlist-flat {instances flatten with their inner nets renamed and their parameters resolved} -body {
    flat nested.spice top
} -result {{x1.xn nfet_lvt {middle in vss vss} {w 1.5 l 0.15 m 1}} {x1.xp pfet_lvt {middle in vdd vdd} {w 2 l 0.35 m 3}} {x2.xn nfet_lvt {out middle vss vss} {w 2 l 0.15 m 1}} {x2.xp pfet_lvt {out middle vdd vdd} {w 2 l 0.35 m 3}} {xr res {out vss vss} {l 4.3}} {xc mim {out vss} {w 3 l 3 m 1}}}

test netlist-inner {a net inside an instance takes the instance name} -body {
    flat_devices [dict create top {ports {a} defaults {} instances {{x1 {a} leaf {}}}} \
        leaf {ports {p} defaults {} instances {{xn {q p vss vss} sky130_fd_pr__nfet_01v8_lvt {w 1}}}}] top
} -result {{x1.xn nfet_lvt {x1.q a x1.vss x1.vss} {w 1}}}

test netlist-missing {a missing netlist fails} -body {
    read_subcircuits [file join $cases absent.spice]
} -returnCodes error -match glob -result {no netlist at *absent.spice}

test netlist-garbled {a line it does not read fails} -body {
    read_subcircuits [file join $cases garbled.spice]
} -returnCodes error -match glob -result {*unread line in top: m1 out in vss vss nfet w=1 l=0.15}

test netlist-model {a model without a layout fails} -body {
    flat unknown_model.spice top
} -returnCodes error -result {xq: no layout for model sky130_fd_pr__nfet_g5v0d10v5}

test netlist-ports {an instance with too few nets fails} -body {
    flat wrong_ports.spice top
} -returnCodes error -result {x1 joins 3 nets to the 4 ports of leaf}

test netlist-value {a parameter without a value fails} -body {
    flat no_value.spice top
} -returnCodes error -result {parameter size has no value}

test netlist-top {an absent top cell fails} -body {
    flat nested.spice other
} -returnCodes error -result {no subcircuit other}

cleanupTests
