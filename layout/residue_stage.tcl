set here [file dirname [file normalize [info script]]]
source [file join $here rows.tcl]

# The amplifier sits above the bank with its ports turned down towards it,
# and the phase gating below, with its ports facing up. Control lines climb
# a corridor on the left to the ends of the bank's control buses, and the
# outputs come down a corridor on the right to the output buses under the
# array. No wire crosses the capacitor array.
set ports {vdd vss vresp vresn sump sumn voutp voutn xp xn dacp dacn vcm vocm cmfb iref phi1 phi2 sel rst}

# SUBCELL PORTS
# Each cell below was saved by its own build in this folder; its port
# labels and fixed box are read from that file.
proc mag_file {cell} {
    set path [file join [pwd] $cell.mag]
    if {![file readable $path]} {
        error "no $cell.mag beside the build: make $cell first"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set unit 0.01
    if {[regexp -line {^magscale (\d+) (\d+)$} $text -> numerator denominator]} {
        set unit [expr {0.01 * $numerator / $denominator}]
    }
    set labels [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^flabel (\S+)(?: s)? (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> layer x1 y1 x2 y2 name]} {
            dict set labels $name [list [expr {($x1 + $x2) / 2.0 * $unit}] [expr {($y1 + $y2) / 2.0 * $unit}] $layer]
        }
    }
    return $labels
}

proc cell_box {cell} {
    load $cell
    select top cell
    set extent [lmap value [select bbox] {expr {$value / 200.0}}]
    select clear
    return $extent
}

set bank_ports [mag_file alc_bank]
set amp_ports [mag_file residue_amp]
set gate_ports [mag_file gates]
lassign [cell_box alc_bank] bank_left bank_bottom bank_right bank_top
lassign [cell_box residue_amp] amp_x1 amp_y1 amp_x2 amp_y2
lassign [cell_box gates] gate_x1 gate_y1 gate_x2 gate_y2

proc port_of {ports name} {
    if {![dict exists $ports $name]} {
        error "no port $name"
    }
    return [dict get $ports $name]
}

# BANK TARGETS
# Via stacks from met4 onto the buses of the bank, at columns that the
# bank leaves free on met3 and met4.
set bank_stacks {
    sump {25.0 73.2}
    sumn {27.4 74.1}
    vcm {38.0 80.4}
    voutp {16.0 -15.2}
    voutn {18.4 -16.1}
}

# The bank's own names for the lines that the gating drives.
set bank_controls {
    output12 output12 output12_b output12_b outputn1 outputn1 outputn1_b outputn1_b
    load12 load12 load12_b load12_b loadn1 loadn1 loadn1_b loadn1_b
    phi1 short phi1_b short_b feed12 feed12 feed12_b feed12_b feedn1 feedn1 feedn1_b feedn1_b
    reset reset reset_b reset_b
}
set controls [dict values $bank_controls]

# CORRIDORS
# Left: vss innermost, then the clocks of the amplifier, then the control
# lines. Right: vdd innermost, then the outputs. Each clock of the
# amplifier runs between two vss shields: beside the other clocks over the
# length of the bank it took 20 fF from each, the weak inverters of
# phi1_b and phi2_b let their edges through to the CMFB switches, and the
# outputs then lay 0.15 V apart. A boosted line runs between its own
# complement and a shield, as on the bank's buses.
set left_slots {vss phi1 vss phi2 vss phi1_b vss phi2_b vss output12 output12_b vss outputn1 outputn1_b vss
    load12 load12_b vss loadn1 loadn1_b vss short short_b vss feed12 feed12_b feedn1 feedn1_b reset reset_b}
set right_nets {vdd voutp voutn}
set trunk_x [dict create]
set index 0
foreach net $left_slots {
    dict lappend trunk_x $net [expr {$bank_left - 0.9 - 0.8 * $index}]
    incr index
}
set stage_left [expr {$bank_left - 0.9 - 0.8 * ($index - 1) - 1.0}]
set index 0
foreach net $right_nets {
    dict lappend trunk_x $net [expr {$bank_right + 0.9 + 0.8 * $index}]
    incr index
}
set stage_right [expr {$bank_right + 0.9 + 0.8 * ($index - 1) + 1.0}]

# BANDS
# Each net of a band takes one met3 track, packed as in the rows of the
# leaf cells; every point drops a met4 vertical from the track to the band
# edge on its side. The summing nodes, the outputs and the clocks run with
# the rows on either side of their tracks empty.
set isolated_nets {sump sumn voutp voutn phi1 phi2 phi1_b phi2_b}

proc band_tracks {points} {
    set intervals {}
    dict for {net list} $points {
        set xs [lmap point $list {lindex $point 0}]
        lappend intervals [list $net [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]]
    }
    lassign [pack_tracks $intervals] count rows
    set tracks [dict create]
    foreach entry $rows {
        lassign $entry net row low high
        dict set tracks $net [list $row [expr {$low + 0.25}] [expr {$high - 0.25}]]
    }
    return [list $count $tracks]
}

# Verticals of different nets must stand 0.8 um apart. Two of the same net
# must too, unless they share an x, because their via pads on the one track
# leave a gap below the metal4 spacing between them.
proc clashes {points} {
    set all {}
    dict for {net list} $points {
        foreach point $list {
            lappend all [list [lindex $point 0] $net]
        }
    }
    set all [lsort -real -index 0 $all]
    foreach a [lrange $all 0 end-1] b [lrange $all 1 end] {
        set gap [expr {[lindex $b 0] - [lindex $a 0]}]
        if {$gap < 0.8 - 1e-6 && ([lindex $a 1] ne [lindex $b 1] || $gap > 1e-6)} {
            return 1
        }
    }
    return 0
}

proc band_height {points} {
    return [expr {[lindex [band_tracks $points] 0] * 0.8 + 0.5}]
}

proc draw_band {points low high} {
    lassign [band_tracks $points] count tracks
    set track_y [dict create]
    dict for {net entry} $tracks {
        lassign $entry track a b
        set y [expr {$low + 0.65 + $track * 0.8}]
        dict set track_y $net $y
        rect metal3 [expr {$a - 0.25}] [expr {$y - 0.25}] [expr {$b + 0.25}] [expr {$y + 0.25}]
        foreach point [dict get $points $net] {
            lassign $point x side
            via3 $x $y
            if {$side eq "top"} {
                rect metal4 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $high
            } else {
                rect metal4 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $y
            }
        }
    }
    return $track_y
}

# BAND POINTS
# Top band: the amplifier's ports above, the stacks and corridors below.
# Bottom band: the gating's ports below, the stacks and corridors above.
proc top_points {amp_x} {
    global amp_ports trunk_x bank_stacks
    set points [dict create]
    foreach {net port} {sump inn sumn inp vcm vcm voutp outp voutn outn phi1 phi1 phi2 phi2
            phi1_b phi1_b phi2_b phi2_b vss vss vdd vdd} {
        dict lappend points $net [list [expr {$amp_x + [lindex [port_of $amp_ports $port] 0]}] top]
    }
    foreach net {sump sumn vcm} {
        dict lappend points $net [list [lindex [dict get $bank_stacks $net] 0] bottom]
    }
    foreach net {voutp voutn vdd vss phi1 phi2 phi1_b phi2_b} {
        foreach x [dict get $trunk_x $net] {
            dict lappend points $net [list $x bottom]
        }
    }
    return $points
}

proc bottom_points {gate_x} {
    global gate_ports trunk_x bank_stacks controls
    set points [dict create]
    foreach net [concat $controls {phi1 phi2 phi1_b phi2_b vss vdd}] {
        dict lappend points $net [list [expr {$gate_x + [lindex [port_of $gate_ports $net] 0]}] bottom]
    }
    foreach net {voutp voutn} {
        dict lappend points $net [list [lindex [dict get $bank_stacks $net] 0] top]
    }
    dict for {net xs} $trunk_x {
        foreach x $xs {
            dict lappend points $net [list $x top]
        }
    }
    return $points
}

proc settle {make low high} {
    for {set step 0} {$step < 2000} {incr step} {
        foreach sign {1 -1} {
            set x [expr {($low + $high) / 2.0 + $sign * $step * 0.05}]
            set points [$make $x]
            if {![clashes $points]} {
                return [list $x $points]
            }
        }
    }
    error "no place clears the corridors and stacks for $make"
}

# The amplifier is turned upside down, so that its ports face the bank.
lassign [settle top_points [expr {$stage_left - ($amp_x1 + $amp_x2) / 2.0}] \
    [expr {$stage_right - ($amp_x1 + $amp_x2) / 2.0}]] amp_x top_set
lassign [settle bottom_points [expr {$stage_left - ($gate_x1 + $gate_x2) / 2.0}] \
    [expr {$stage_right - ($gate_x1 + $gate_x2) / 2.0}]] gate_x bottom_set
set top_low [expr {$bank_top + 0.5}]
set top_high [expr {$top_low + [band_height $top_set]}]
set bottom_high [expr {$bank_bottom - 0.5}]
set bottom_low [expr {$bottom_high - [band_height $bottom_set]}]
set amp_y [expr {$top_high + $amp_y2}]
set gate_y [expr {$bottom_low - $gate_y2}]

# DRAWING
cellname create residue_stage
load residue_stage
box values 0 0 0 0
place alc_bank 0 0 0
place residue_amp $amp_x $amp_y v
place gates $gate_x $gate_y 0

set top_tracks [draw_band $top_set $top_low $top_high]
set bottom_tracks [draw_band $bottom_set $bottom_low $bottom_high]

# Corridor trunks between the bands
dict for {net xs} $trunk_x {
    foreach x $xs {
        rect metal4 [expr {$x - 0.2}] $bottom_high [expr {$x + 0.2}] $top_low
    }
}

# Control lines into the bank's buses
dict for {bank_port net} $bank_controls {
    set x [lindex [dict get $trunk_x $net] 0]
    lassign [port_of $bank_ports $bank_port] - y
    via3 $x $y
    via2 $x $y
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.25}] [expr {$bank_left + 0.5}] [expr {$y + 0.25}]
}

# Stacks onto the bank's buses
dict for {net stack} $bank_stacks {
    lassign $stack x y
    via3 $x $y
    via2 $x $y
    if {$net in {voutp voutn}} {
        rect metal4 [expr {$x - 0.2}] $bottom_high [expr {$x + 0.2}] $y
    } else {
        rect metal4 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $top_low
    }
}

# Supplies onto the bank's vss column and vdd edge
set x [lindex [dict get $trunk_x vss] 0]
rect metal4 [expr {$x - 0.2}] -30.3 [expr {$bank_left + 6.0}] -29.7
set x [lindex [dict get $trunk_x vdd] 0]
rect metal4 [expr {$bank_right - 0.5}] 29.7 [expr {$x + 0.2}] 30.3

# PORTS
# Each port is labelled on a piece of metal drawn here, over the metal of
# the net where it is labelled.
proc port_here {name layer x y index} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label_port $name $layer $x $y $index
}

set index 1
foreach port $ports {
    switch -- $port {
        vdd - vss - phi1 - phi2 {
            port_here $port metal4 [lindex [dict get $trunk_x $port] 0] [expr {$bottom_high + 1.0}] $index
        }
        vocm - cmfb - iref {
            lassign [port_of $amp_ports $port] x y
            port_here $port metal4 [expr {$amp_x + $x}] [expr {$top_high + 0.2}] $index
        }
        sel - rst {
            lassign [port_of $gate_ports $port] x y
            port_here $port metal4 [expr {$gate_x + $x}] [expr {$gate_y + $y}] $index
        }
        default {
            lassign [port_of $bank_ports $port] x y layer
            port_here $port $layer $x $y $index
        }
    }
    incr index
}
save residue_stage
