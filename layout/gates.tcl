set here [file dirname [file normalize [info script]]]
source [file join $here rows.tcl]
source [file join $here netlist.tcl]

set netlist [file join $here .. cells gates.spice]
set devices [flat_devices [read_subcircuits $netlist] gates]
set ports {vdd vss phi1 phi2 sel rst short short_b output12 output12_b outputn1 outputn1_b
    load12 load12_b loadn1 loadn1_b feed12 feed12_b feedn1 feedn1_b reset reset_b phi1_b phi2_b}

# CAPACITORS
# The boost capacitors and the ballast stand in the bottom row, below every
# spine, because their top plates are met4.
set capacitors {}
foreach device $devices {
    if {[lindex $device 1] eq "mim"} {
        lappend capacitors [lindex $device 0]
    }
}
set at 0.0
set placed {}
foreach item [device_items $devices $capacitors] {
    set at [snap_x $at [item $item snap]]
    lappend placed $item $at
    set at [expr {$at + [item $item width] + 0.3}]
}
row passive -place $placed

# GATE ROWS
# Each gate is a column with its NMOS below and its PMOS above, in a pair of
# rows that face one channel, so that the nets inside a gate stay there.
# Gates follow in netlist order up to the row width.
set fold_width 4.0

# The phases of the stage run on to the amplifier, so they keep clear of the
# gate nets here as they do in the stage.
set isolated_nets {phi1 phi2 phi1_b phi2_b short output12 outputn1 load12 loadn1}
set row_width 100.0
set columns [dict create]
set order {}
foreach device $devices {
    lassign $device name kind
    if {$kind eq "mim"} { continue }
    set gate [lindex [split $name .] 0]
    if {$gate ni $order} {
        lappend order $gate
    }
    dict lappend columns $gate $name
}

proc grid_x {x} {
    return [snap_x $x 0.25]
}

set pairs {}
set nmos {}
set pmos {}
set x 0.0
foreach gate $order {
    set gate_n {}
    set gate_p {}
    foreach name [dict get $columns $gate] {
        set item [device_items $devices [list $name]]
        if {[item $item polarity] eq "n"} {
            lappend gate_n $item
        } else {
            lappend gate_p $item
        }
    }
    set width 0.0
    foreach list [list $gate_n $gate_p] {
        set end 0.0
        foreach item $list {
            set end [grid_x $end]
            set end [expr {$end + [item $item width] + 0.3}]
        }
        set width [expr {max($width, $end)}]
    }
    if {$x + $width > $row_width && $x > 0} {
        lappend pairs [list $nmos $pmos]
        set nmos {}
        set pmos {}
        set x 0.0
    }
    foreach list [list $gate_n $gate_p] side {n p} {
        set at $x
        foreach item $list {
            set at [grid_x $at]
            if {$side eq "n"} {
                lappend nmos $item $at
            } else {
                lappend pmos $item $at
            }
            set at [expr {$at + [item $item width] + 0.3}]
        }
    }
    set x [grid_x [expr {$x + $width}]]
}
lappend pairs [list $nmos $pmos]

foreach pair $pairs {
    lassign $pair nmos pmos
    row n -flip 1 -place $nmos
    row p -place $pmos
}

build_cell gates $ports
