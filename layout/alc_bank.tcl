set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]
source [file join $here unit_cap.tcl]
source [file join $here switch.tcl]
source [file join $here channels.tcl]

# SIZES
# C_u is 50 fF. C_b is two units, and C_d two halves of 48.4 fF for the
# 96.7 fF that bazis size asks with the effective C_X of the extracted bank.
set unit_side 4.85
set bridge_side 4.77
set pitch_x 9.2
set pitch_y 7.0

set switch_sizes {
    output {tg 4 0.15 8 0.35}
    hold {tg 4 0.15 8 0.35}
    short {tg 2 0.15 4 0.35}
    plate {p 0 0 6 0.35}
}

source [file join $here bank_map.tcl]

# BUSES
# Each vss entry is a shield bus. X needs one on both sides, because a DAC2
# bus beside it couples the step past C_b.
set bottom_buses {vss vresp vresn dacp dacn vss xp vss xn vss po12p pon1p vss po12n pon1n vss voutp voutn}
set top_buses {vss sump sumn vss ps12p psn1p vss ps12n psn1n vcm}
# A boosted line floats at its boosted level, so each one runs between its
# own complement and a vss shield, where no other edge can kick it.
set bottom_controls {output12_b output12 vss outputn1 outputn1_b vss load12 load12_b loadn1_b loadn1 vss phi1 phi1_b}
set top_controls {feed12 feed12_b feedn1 feedn1_b reset reset_b load12_b load12 vss loadn1 loadn1_b}
set control_ports {output12 output12_b outputn1 outputn1_b load12 load12_b loadn1 loadn1_b phi1 phi1_b feed12 feed12_b feedn1 feedn1_b reset reset_b}
set joined_controls {load12 load12_b loadn1 loadn1_b}
set port_nets {vresp vresn dacp dacn xp xn voutp voutn sump sumn vcm}
set bus_pitch 0.9
set bus_width 0.5

# SWITCH ROWS
# Pin b carries the half-size dummies, so it faces the node whose charge
# must be kept.
set bottom_switches {
    {po12n_out output voutn po12n output12 output12_b 0}
    {po12n_hold hold xn po12n load12 load12_b 0}
    {po12p_out output voutp po12p output12 output12_b 0}
    {po12p_hold hold xp po12p load12 load12_b 0}
    {short short voutp voutn phi1 phi1_b 0}
    {pon1p_hold hold xp pon1p loadn1 loadn1_b 1}
    {pon1p_out output voutp pon1p outputn1 outputn1_b 1}
    {pon1n_hold hold xn pon1n loadn1 loadn1_b 1}
    {pon1n_out output voutn pon1n outputn1 outputn1_b 1}
}
set top_switches {
    {ps12n_vcm plate vcm ps12n load12 load12_b 0}
    {ps12n_sum plate ps12n sumn feed12 feed12_b 0}
    {ps12p_vcm plate vcm ps12p load12 load12_b 0}
    {ps12p_sum plate ps12p sump feed12 feed12_b 0}
    {resetp plate vcm sump reset reset_b 0}
    {resetn plate vcm sumn reset reset_b 1}
    {psn1p_sum plate psn1p sump feedn1 feedn1_b 1}
    {psn1p_vcm plate vcm psn1p loadn1 loadn1_b 1}
    {psn1n_sum plate psn1n sumn feedn1 feedn1_b 1}
    {psn1n_vcm plate vcm psn1n loadn1 loadn1_b 1}
}

# GEOMETRY
proc column_x {column} {
    return [expr {($column + 1) * $::pitch_x + $::pitch_x / 2.0}]
}

proc row_y {row} {
    return [expr {($::rows - $row) * $::pitch_y + $::pitch_y / 2.0}]
}

proc unit_at {row column} {
    return [map_entry $::array_map $::groups $row $column]
}

check_map $array_map $groups $rows $columns

set array_right [expr {($columns + 2) * $pitch_x}]
set array_top [expr {($rows + 2) * $pitch_y}]
set centre_x [expr {$array_right / 2.0}]
set stack_y [expr {$array_top + 0.6}]
set stack_step 0.8
set bottom_bus_y [expr {-0.8}]
set top_bus_y [expr {$array_top + 2.3}]

proc bus_y {side index} {
    if {$side eq "bottom"} {
        return [expr {$::bottom_bus_y - $index * $::bus_pitch}]
    }
    return [expr {$::top_bus_y + $index * $::bus_pitch}]
}

# LEAF CELLS
set half(unit) [unit_cap unit_cap $unit_side]
set half(bridge) [unit_cap bridge_cap $bridge_side]
set half(dummy) [dummy_cap dummy_cap $unit_side]
set cell(unit) unit_cap
set cell(bridge) bridge_cap

foreach size {output hold short plate} {
    lassign [dict get $switch_sizes $size] kind wn ln wp lp
    set switch_width($size) [switch_cell switch_$size $kind $wn $ln $wp $lp]
}

cellname create alc_bank
load alc_bank
box values 0 0 0 0

# CAPACITOR ARRAY
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        lassign [unit_at $row $column] group side kind
        place $cell($kind) [column_x $column] [row_y $row] [expr {$side eq "L" ? "h" : "0"}]
    }
}

# DUMMY RING
# Ring rows turn their end contact outwards, out of the met4 channels.
for {set column -1} {$column <= $columns} {incr column} {
    set x [column_x $column]
    foreach row [list -1 $rows] {
        set y [row_y $row]
        if {$column == -1 || $column == $columns} {
            place dummy_cap $x $y [expr {$column == -1 ? "h" : "0"}]
        } elseif {$row == -1} {
            place dummy_cap $x $y 270
            rect metal4 [expr {$x - 0.3}] [expr {$y + $half(dummy) + 0.4}] [expr {$x + 0.3}] [expr {$top_bus_y + 0.25}]
            via3 $x $top_bus_y
            via2 $x $top_bus_y
        } else {
            place dummy_cap $x $y 90
            rect metal4 [expr {$x - 0.3}] [expr {$y - $half(dummy) - 0.4}] [expr {$x + 0.3}] [expr {$bottom_bus_y - 0.25}]
            via3 $x $bottom_bus_y
            via2 $x $bottom_bus_y
        }
    }
    if {$column == -1 || $column == $columns} {
        for {set row 0} {$row < $rows} {incr row} {
            place dummy_cap $x [row_y $row] [expr {$column == -1 ? "h" : "0"}]
        }
    }
}

# CHANNEL TRACKS
# Top plates leave on met4 tracks in their nesting order. Bottom plates run
# on met1 under met2 straps, which cross them freely.
proc column_half {column} {
    set largest $::half(dummy)
    if {$column >= 0 && $column < $::columns} {
        for {set row 0} {$row < $::rows} {incr row} {
            set largest [expr {max($largest, $::half([lindex [unit_at $row $column] 2]))}]
        }
    }
    return $largest
}

set exits {}
for {set channel 0} {$channel <= $columns} {incr channel} {
    set left_column [expr {$channel - 1}]
    set free_left [expr {[column_x $left_column] + [column_half $left_column] + 0.86 + 0.15}]
    set free_right [expr {[column_x $channel] - [column_half $channel] - 0.86 - 0.15}]
    set top_tracks {}
    set used_bottom {}
    foreach {column side direction edge} [list $left_column R 1 $free_left $channel L -1 $free_right] {
        if {$column < 0 || $column >= $columns} { continue }
        lassign [side_nets $array_map $groups $column $side $rows] top_rows bottom_rows

        # Top-plate tracks
        if {[catch {nest_order $top_rows} nested]} {
            error "channel $channel side $side: $nested"
        }
        set index 0
        foreach entry $nested {
            lassign $entry net lowest highest net_rows
            set x [expr {$edge + $direction * (0.15 + 0.65 * $index)}]
            set straps {}
            foreach row $net_rows {
                set plate [expr {[column_x $column] + $direction * ($::half([lindex [unit_at $row $column] 2]) - 0.3)}]
                lappend straps [list $plate [row_y $row]]
            }
            lappend top_tracks [list $x $net $lowest $highest $direction $straps]
            incr index
        }

        # Bottom-plate tracks
        set index 0
        foreach net [lsort [dict keys $bottom_rows]] {
            set net_rows [dict get $bottom_rows $net]
            set x [expr {$edge + $direction * (0.13 + 0.46 * $index)}]
            lappend used_bottom $x
            set high [expr {[row_y [tcl::mathfunc::min {*}$net_rows]] - 1.04}]
            rect metal1 [expr {$x - 0.13}] $high [expr {$x + 0.13}] 0.0
            foreach row $net_rows {
                set strap [expr {[column_x $column] + $direction * ($::half([lindex [unit_at $row $column] 2]) + 0.36)}]
                rect metal2 $strap [expr {[row_y $row] - 1.35}] $x [expr {[row_y $row] - 1.05}]
                via1 $x [expr {[row_y $row] - 1.2}]
            }
            lappend exits [list bottom $net $x 0.0]
            incr index
        }
    }

    # Staggered exit stacks keep the met3 pads of neighbours apart.
    set stagger 0
    foreach track [lsort -real -index 0 $top_tracks] {
        lassign $track x net lowest highest direction straps
        set internal [expr {$net in $internal_nets}]
        set top [expr {$internal ? [row_y $highest] + 1.45 : $stack_y + $stagger * $stack_step}]
        rect metal4 [expr {$x - 0.15}] [expr {[row_y $lowest] + 0.95}] [expr {$x + 0.15}] $top
        foreach strap $straps {
            lassign $strap plate y
            rect metal4 $plate [expr {$y + 0.95}] [expr {$x + $direction * 0.15}] [expr {$y + 1.45}]
        }
        if {!$internal} {
            via3 $x $top
            via2 $x $top
            via1 $x $top
            lappend exits [list top $net $x $top]
            set stagger [expr {1 - $stagger}]
        }
    }

    # Room in the channel
    foreach {used pitch half_width} [list [lmap track $top_tracks {lindex $track 0}] 0.65 0.15 $used_bottom 0.46 0.13] {
        if {[catch {check_room $used $pitch [expr {$free_left + $half_width}] [expr {$free_right - $half_width}]} message]} {
            error "channel $channel: $message"
        }
    }
}

# SWITCH PLACEMENT
proc switch_pin {x width mirrored pin} {
    set margin [frame margin]
    set local [expr {$pin in {a g} ? $margin : $width - $margin}]
    return [expr {$mirrored ? $x + $width - $local : $x + $local}]
}

proc place_row {entries centre_y flipped} {
    set total 0.0
    foreach entry $entries {
        set total [expr {$total + $::switch_width([lindex $entry 1])}]
    }
    set x [expr {$::centre_x - $total / 2.0}]
    set pins {}
    foreach entry $entries {
        lassign $entry name size a b g gb mirrored
        set width $::switch_width($size)
        set orient [expr {$flipped ? ($mirrored ? "180" : "v") : ($mirrored ? "h" : "0")}]
        set origin [expr {$mirrored ? $x + $width : $x}]
        place switch_$size $origin $centre_y $orient
        set sign [expr {$flipped ? -1 : 1}]
        foreach pin {a b g gb} net [list $a $b $g $gb] {
            lappend pins [list $net [switch_pin $x $width $mirrored $pin] [expr {$centre_y + $sign * [frame $pin]}] $pin]
        }
        set x [expr {$x + $width}]
    }
    return [list [expr {$::centre_x - $total / 2.0}] $x $pins]
}

set bottom_row_y [expr {[bus_y bottom [expr {[llength $bottom_buses] - 1}]] - $bus_width / 2.0 - 0.6 - [frame vdd] - [frame rail] / 2.0}]
set top_row_y [expr {[bus_y top [expr {[llength $top_buses] - 1}]] + $bus_width / 2.0 + 0.6 + [frame vdd] + [frame rail] / 2.0}]
lassign [place_row $bottom_switches $bottom_row_y 0] bottom_left bottom_right bottom_pins
lassign [place_row $top_switches $top_row_y 1] top_left top_right top_pins

set bottom_control_y [expr {$bottom_row_y + [frame gb] - [frame line] / 2.0 - 0.9}]
set top_control_y [expr {$top_row_y - [frame gb] + [frame line] / 2.0 + 0.9}]

# EDGES
set row_left [expr {min($bottom_left, $top_left, 0.0)}]
set row_right [expr {max($bottom_right, $top_right, $array_right)}]
set vss_x [expr {$row_left - 1.2}]
set vdd_x [expr {$row_right + 1.2}]
set join_x [expr {$vss_x - 1.5}]
set port_x [expr {$join_x - [llength $joined_controls] * 0.9 - 0.6}]

# PLATE BUSES
proc bus_line {side index net left right} {
    set y [bus_y $side $index]
    set half_width [expr {$::bus_width / 2.0}]
    rect metal2 $left [expr {$y - $half_width}] $right [expr {$y + $half_width}]
    return $y
}

foreach side {bottom top} {
    set buses [set ${side}_buses]
    set pins [set ${side}_pins]
    set index 0
    foreach net $buses {
        set xs {}
        foreach exit $exits {
            lassign $exit exit_side exit_net x
            if {$exit_side eq $side && $exit_net eq $net} { lappend xs $x }
        }
        foreach pin $pins {
            lassign $pin pin_net x y name
            if {$pin_net eq $net && $name in {a b}} { lappend xs $x }
        }
        if {$net eq "vss"} {
            set left $vss_x
            set right [expr {$array_right - 0.3}]
        } else {
            if {$xs eq ""} { error "bus $net on the $side has no connection" }
            set left [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
            set right [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        }
        set y [bus_line $side $index $net $left $right]

        # Shields to the vss straps
        if {$net eq "vss"} {
            via2 $vss_x $y
            via3 $vss_x $y
            if {$index == 0} {
                via2 [expr {$array_right - 0.4}] $y
                via3 [expr {$array_right - 0.4}] $y
            }
        }

        # Tracks from the array
        foreach exit $exits {
            lassign $exit exit_side exit_net x start
            if {$exit_side ne $side || $exit_net ne $net} { continue }
            rect metal1 [expr {$x - 0.13}] $start [expr {$x + 0.13}] $y
            via1 $x $y
        }

        # Switch pins
        foreach pin $pins {
            lassign $pin pin_net x pin_y name
            if {$pin_net ne $net || $name ni {a b}} { continue }
            via2 $x $pin_y
            rect metal3 [expr {$x - 0.15}] $pin_y [expr {$x + 0.15}] $y
            via2 $x $y
        }
        if {$net in $port_nets} {
            label_port $net metal2 [expr {$left + 0.3}] $y [expr {[lsearch $port_nets $net] + 1}]
        }
        incr index
    }
}

# CONTROL BUSES
set control_base [expr {[llength $port_nets] + 1}]
foreach side {bottom top} sign {-1 1} {
    set controls [set ${side}_controls]
    set pins [set ${side}_pins]
    set start [set ${side}_control_y]
    set row_right [tcl::mathfunc::max {*}[lmap pin $pins {lindex $pin 1}]]
    set index 0
    foreach net $controls {
        set y [expr {$start + $sign * $index * $bus_pitch}]
        set control_edge($side) $y
        if {$net eq "vss"} {
            rect metal2 [expr {$vss_x - 0.4}] [expr {$y - $bus_width / 2.0}] [expr {$row_right + 0.3}] [expr {$y + $bus_width / 2.0}]
            via2 $vss_x $y
            via3 $vss_x $y
            incr index
            continue
        }
        set xs {}
        foreach pin $pins {
            lassign $pin pin_net x pin_y name
            if {$pin_net eq $net && $name in {g gb}} { lappend xs $x }
        }
        set left $port_x
        set right [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        rect metal2 $left [expr {$y - $bus_width / 2.0}] $right [expr {$y + $bus_width / 2.0}]
        foreach pin $pins {
            lassign $pin pin_net x pin_y name
            if {$pin_net ne $net || $name ni {g gb}} { continue }
            via2 $x $pin_y
            rect metal3 [expr {$x - 0.15}] $pin_y [expr {$x + 0.15}] $y
            via2 $x $y
        }
        set control_y($side,$net) $y
        if {$side eq "bottom" || $net ni $joined_controls} {
            label_port $net metal2 [expr {$left + 0.3}] $y [expr {$control_base + [lsearch $control_ports $net]}]
        }
        incr index
    }
}
set port_index [expr {$control_base + [llength $control_ports]}]

# Selects of both rows
foreach net $joined_controls {
    set x [expr {$join_x - [lsearch $joined_controls $net] * 0.9}]
    via2 $x $control_y(bottom,$net)
    via2 $x $control_y(top,$net)
    rect metal3 [expr {$x - 0.15}] $control_y(bottom,$net) [expr {$x + 0.15}] $control_y(top,$net)
}

# SUPPLIES
set bottom_vss [expr {$bottom_row_y + [frame vss]}]
set bottom_vdd [expr {$bottom_row_y + [frame vdd]}]
set top_vss [expr {$top_row_y - [frame vss]}]
set top_vdd [expr {$top_row_y - [frame vdd]}]
rect metal4 [expr {$vss_x - 0.4}] [expr {min($bottom_vss, $control_edge(bottom) - 0.4)}] [expr {$vss_x + 0.4}] \
    [expr {max($top_vss, $control_edge(top) + 0.4)}]
rect metal4 [expr {$array_right - 0.8}] $bottom_bus_y [expr {$array_right}] $top_bus_y
rect metal4 [expr {$vdd_x - 0.4}] $bottom_vdd [expr {$vdd_x + 0.4}] $top_vdd

# Row rails
foreach y [list $bottom_vss $top_vss] left [list $bottom_left $top_left] {
    rect metal2 $vss_x [expr {$y - 0.25}] $left [expr {$y + 0.25}]
    via2 $vss_x $y
    via3 $vss_x $y
}
foreach y [list $bottom_vdd $top_vdd] right [list $bottom_right $top_right] {
    rect metal2 $right [expr {$y - 0.25}] $vdd_x [expr {$y + 0.25}]
    via2 $vdd_x $y
    via3 $vdd_x $y
}

# Side dummies
for {set row -1} {$row <= $rows} {incr row} {
    set y [row_y $row]
    rect metal4 $vss_x [expr {$y - 0.3}] [expr {[column_x -1] - $half(dummy) - 0.5}] [expr {$y + 0.3}]
    rect metal4 [expr {[column_x $columns] + $half(dummy) + 0.5}] [expr {$y - 0.3}] [expr {$array_right - 0.4}] [expr {$y + 0.3}]
}

# Supply ports
label_port vss metal4 $vss_x [expr {$array_top / 2.0}] $port_index
label_port vdd metal4 $vdd_x [expr {$array_top / 2.0}] [expr {$port_index + 1}]

save alc_bank
