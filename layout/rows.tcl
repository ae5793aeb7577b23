set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]
source [file join $here unit_cap.tcl]
source [file join $here devices.tcl]
source [file join $here ring.tcl]

# Rows of devices with a routing channel between each pair of rows. Every
# terminal leaves on a vertical met2 stub to a horizontal met3 track of its
# net in the channel next to it, and a net that meets more than one channel
# or a port climbs a met4 spine. vss and vdd run on the tap rails of each
# row to spines at the left and right edges.
set stub_pitch 0.6
set track_pitch 0.8
set spine_pitch 0.8
set items [dict create]
set rows {}
set isolated_nets {}
set isolation_rows 1

# Isolated nets take their track rows in this order from the lower row of a
# channel up, with * for those not named.
set track_order {}

# ITEMS
# A terminal on the row's rail takes the bar above, so that its stub only
# reaches the rail; the other goes on the strip, whose stub leaves on the
# gate's side.
proc mos {name kind w l nf d g s} {
    set rail [dict get {n vss p vdd} [string index $kind 0]]
    if {$s eq $rail || $d ne $rail} {
        lassign [list drain $s $d] strip bar_net strip_net
    } else {
        lassign [list source $d $s] strip bar_net strip_net
    }
    set cell [mos_cell $kind $w $l $nf $strip]
    set geometry [mos_geometry $w $l $nf]
    dict with geometry {}
    set edge 0.25
    set right [expr {$width - $edge}]
    dict set ::items $name [dict create cell $cell width $width low $low high $high w $w \
        polarity [string index $kind 0] snap $edge anchor {0 0} orient 0 \
        pins [list [list $bar_net $edge $right $drain_y via1 up] [list $strip_net $edge $right $source_y none down] \
            [list $g $edge $right $gate_y via1 down]]]
}

proc resistor {name l a b} {
    lassign [resistor_cell $l] cell pad_low pad_high
    set width [expr {ceil((2.0 * $pad_high + 1.0) * 20.0) / 20.0}]
    set centre [expr {$width / 2.0}]
    dict set ::items $name [dict create cell $cell width $width low -0.545 high 1.725 w 1.2 \
        polarity r snap "" anchor [list $centre 0.6] orient 90 \
        pins [list [list $a [expr {$centre - $pad_high + 0.16}] [expr {$centre - $pad_low - 0.16}] 0.6 via1 up] \
            [list $b [expr {$centre + $pad_low + 0.16}] [expr {$centre + $pad_high - 0.16}] 0.6 via1 up]]]
}

proc mim {name side top bottom} {
    set cell [mim_cell $side]
    set half [expr {$side / 2.0}]
    set x [expr {$half + 0.6}]
    set y [expr {$half + 0.2}]
    dict set ::items $name [dict create cell $cell width [expr {2.0 * $half + 2.06}] low 0 \
        high [expr {$y + $half + 2.22}] w 0 polarity m snap [expr {$x + $half + 0.36}] \
        anchor [list $x $y] orient 0 \
        pins [list [list $top [expr {$x - $half + 0.55}] [expr {$x + $half - 0.55}] [expr {$y + $half + 1.75}] via32 up] \
            [list $bottom [expr {$x + $half + 0.36}] [expr {$x + $half + 0.36}] [expr {$y + $half - 0.3}] none up]]]
}

# ROWS
# A row holds its centre items about x = 0, and optionally a right side
# running outwards with its mirror image on the left. -ring closes a guard
# ring of p+ tap around the innermost item of each side.
proc row {kind args} {
    set spec [dict create kind $kind centre {} left {} right {} ring 0 group "" labels {} flip 0 place {}]
    foreach {option value} $args {
        dict set spec [string trimleft $option -] $value
    }
    if {$kind ni {n p passive}} {
        error "row: kind must be n, p or passive, not '$kind'"
    }
    if {[llength [dict get $spec left]] != [llength [dict get $spec right]]} {
        error "row: the left side holds [llength [dict get $spec left]] items and the right [llength [dict get $spec right]]"
    }
    lappend ::rows $spec
}

proc item {name key} {
    if {![dict exists $::items $name]} {
        error "no item $name"
    }
    return [dict get $::items $name $key]
}

proc fits {kind polarity} {
    return [expr {($kind eq "passive" && $polarity in {m r}) || ($kind eq "n" && $polarity in {n r}) \
        || ($kind eq "p" && $polarity eq "p")}]
}

# PLACEMENT
proc snap_x {x offset} {
    if {$offset eq ""} {
        return $x
    }
    return [expr {ceil(($x + $offset) / $::stub_pitch - 1e-9) * $::stub_pitch - $offset}]
}

proc place_rows {} {
    set placed {}
    set index 0
    foreach spec $::rows {
        dict with spec {}
        foreach {name x} $place {
            lappend centre $name
        }
        foreach name [concat $centre $left $right] {
            if {![fits $kind [item $name polarity]]} {
                error "row $index: $name does not belong in a $kind row"
            }
        }
        foreach a $left b $right {
            if {abs([item $a width] - [item $b width]) > 1e-6} {
                error "row $index: $a and $b differ in width"
            }
        }

        # Centre
        set total 0.0
        foreach name $centre {
            set total [expr {$total + [item $name width] + 0.3}]
        }
        set x [expr {-($total - 0.3) / 2.0}]
        set row_items {}
        foreach name $centre {
            if {[dict exists $place $name]} {
                set x [dict get $place $name]
            } else {
                set x [snap_x $x [item $name snap]]
            }
            lappend row_items [list $name $x 0 centre]
            set x [expr {$x + [item $name width] + 0.3}]
        }
        set outer [expr {$centre eq "" ? 0.15 : $x}]

        # Sides
        set ring_span {}
        set x $outer
        set first 1
        foreach a $left b $right {
            set x [snap_x $x [item $b snap]]
            set width [item $b width]
            lappend row_items [list $b $x 0 right] [list $a [expr {-$x - $width}] 1 left]
            set x [expr {$x + $width + 0.3}]
            if {$first && $ring} {
                set ring_span [list [expr {-$x - 0.6}] [expr {$x + 0.6}]]
                set x [expr {$x + 1.6}]
            }
            set first 0
        }
        if {$ring && $ring_span eq ""} {
            error "row $index: a ring needs an item on each side"
        }
        set row_left 1e9
        set row_right -1e9
        set w 0.0
        foreach entry $row_items {
            lassign $entry name x0
            set row_left [expr {min($row_left, $x0 - 0.3)}]
            set row_right [expr {max($row_right, $x0 + [item $name width] + 0.3)}]
            set w [expr {max($w, [item $name w])}]
        }
        set high -1e9
        set low 1e9
        foreach entry $row_items {
            set high [expr {max($high, [item [lindex $entry 0] high])}]
            set low [expr {min($low, [item [lindex $entry 0] low])}]
        }
        # A row without a ring has taps only on its bar side, away from
        # the channel that it faces.
        if {$kind eq "passive"} {
            set tap_low $low
            set tap_high $high
        } else {
            set tap_low [expr {$ring_span eq "" ? $low : -1.33}]
            set tap_high [expr {max($w + 1.23, $high + 0.3)}]
            set w [expr {$tap_high - 1.23}]
        }
        if {$flip} {
            lassign [list [expr {-$high}] [expr {-$low}] [expr {-$tap_high}] [expr {-$tap_low}]] low high tap_low tap_high
        }
        lappend placed [dict create kind $kind items $row_items left $row_left right $row_right \
            w $w low $low high $high tap_low $tap_low tap_high $tap_high ring $ring_span \
            group $group labels $labels flip $flip \
            rails [expr {$kind eq "passive" ? {} : $ring_span ne "" ? {up down} : $flip ? {down} : {up}}]]
        incr index
    }
    return $placed
}

# STUBS
# Stubs of one channel take distinct points of one grid, so that stubs
# from the rows on either side never meet. The earliest-ending pin takes
# the lowest free point in its reach.
proc assign_stubs {pins} {
    set taken [dict create]
    set stubs {}
    foreach pin [lsort -real -index 2 $pins] {
        lassign $pin net low high
        set point [expr {int(ceil($low / $::stub_pitch - 1e-9))}]
        while {[dict exists $taken $point]} {
            incr point
        }
        if {$point * $::stub_pitch > $high + 1e-9} {
            error [format "no room for a stub of %s between %.2f and %.2f um" $net $low $high]
        }
        dict set taken $point 1
        lappend stubs [list $point {*}$pin]
    }
    return $stubs
}

# TRACKS
# Intervals go to the lowest track row where they meet no other, in order
# of their left ends. An isolated net comes first, in the rank that
# track_order gives it, and keeps isolation_rows rows on either side empty
# along its span, so that a clock and a summing node never run side by side.
proc span_free {taken row low high} {
    if {![dict exists $taken $row]} {
        return 1
    }
    foreach span [dict get $taken $row] {
        lassign $span a b
        if {$low < $b + 0.85 && $a < $high + 0.85} {
            return 0
        }
    }
    return 1
}

proc track_rank {net} {
    set rank [lsearch -exact $::track_order $net]
    if {$rank < 0} { set rank [lsearch -exact $::track_order *] }
    if {$rank < 0} { set rank [llength $::track_order] }
    return $rank
}

proc pack_tracks {intervals} {
    set taken [dict create]
    set rows {}
    set count 0
    set isolated {}
    set plain {}
    foreach interval [lsort -real -index 1 $intervals] {
        if {[lindex $interval 0] in $::isolated_nets} {
            lappend isolated [list [track_rank [lindex $interval 0]] $interval]
        } else {
            lappend plain $interval
        }
    }
    set isolated [lmap entry [lsort -integer -index 0 $isolated] {lindex $entry 1}]
    foreach interval [concat $isolated $plain] {
        lassign $interval net low high
        set alone [expr {$net in $::isolated_nets}]
        set wide_low [expr {$alone ? $low - 1.0 : $low}]
        set wide_high [expr {$alone ? $high + 1.0 : $high}]
        set clear [expr {$alone ? $::isolation_rows : 0}]
        for {set row 0} {1} {incr row} {
            if {![span_free $taken $row $low $high]} { continue }
            set free 1
            for {set step 1} {$step <= $clear} {incr step} {
                foreach side {-1 1} {
                    if {![span_free $taken [expr {$row + $side * $step}] $wide_low $wide_high]} {
                        set free 0
                    }
                }
            }
            if {$free} { break }
        }
        dict lappend taken $row [list $low $high]
        for {set step 1} {$step <= $clear} {incr step} {
            foreach side {-1 1} {
                dict lappend taken [expr {$row + $side * $step}] [list $wide_low $wide_high]
            }
        }
        set count [expr {max($count, $row + 1 + $clear)}]
        lappend rows [list $net $row $low $high]
    }
    return [list $count $rows]
}

proc rail_net {kind} {
    return [dict get {n vss p vdd passive ""} $kind]
}

# BUILD
# ports: the port names in order; groups: cell names whose items on the
# right side are drawn once in that cell and placed again mirrored.
proc build_cell {name ports} {
    set placed [place_rows]
    set count [llength $placed]

    # Pins of every channel; channel r lies above row r, channel -1 below row 0
    set channel_pins [dict create]
    set index 0
    foreach spec $placed {
        foreach entry [dict get $spec items] {
            lassign $entry item x0 mirrored
            set width [item $item width]
            foreach pin [item $item pins] {
                lassign $pin net low high y via direction
                if {$mirrored} {
                    lassign [list [expr {$width - $high}] [expr {$width - $low}]] low high
                }
                if {[dict get $spec flip]} {
                    set y [expr {-$y}]
                    set direction [dict get {up down down up} $direction]
                }
                set channel [expr {$direction eq "up" ? $index : $index - 1}]
                set rail [expr {$net eq [rail_net [dict get $spec kind]] && $direction in [dict get $spec rails]}]
                dict lappend channel_pins $channel [list $net [expr {$x0 + $low}] [expr {$x0 + $high}] $index $y $via $direction $rail]
            }
        }
        incr index
    }

    set stubs [dict create]
    dict for {channel pins} $channel_pins {
        if {[catch {assign_stubs $pins} result]} {
            error "$name channel $channel: $result"
        }
        dict set stubs $channel $result
    }

    # Extent
    set left 1e9
    set right -1e9
    foreach spec $placed {
        set left [expr {min($left, [dict get $spec left])}]
        set right [expr {max($right, [dict get $spec right])}]
    }
    set left [expr {floor(($left - 1.2) * 10.0) / 10.0}]
    set right [expr {ceil(($right + 1.2) * 10.0) / 10.0}]
    set vss_x [expr {$left + 0.45}]
    set vdd_x [expr {$right - 0.45}]

    # Nets that need a spine
    set channels_of [dict create]
    set xs_of [dict create]
    dict for {channel list} $stubs {
        foreach stub $list {
            lassign $stub point net low high row y via direction rail
            if {$rail} { continue }
            dict set channels_of $net $channel 1
            dict lappend xs_of $net [expr {$point * $::stub_pitch}]
        }
    }
    set spine_x [dict create vss $vss_x vdd $vdd_x]
    set order {}
    dict for {net channels} $channels_of {
        if {$net in {vss vdd}} { continue }
        if {[dict size $channels] > 1 || $net in $ports} {
            lappend order [list $net [llength [dict get $xs_of $net]]]
        } elseif {[llength [dict get $xs_of $net]] < 2} {
            error "$name: net $net has a single pin"
        }
    }

    # A slot carries several spines whose channels do not meet; a port's
    # spine runs on to the top edge. An isolated net takes its spines first
    # and keeps the slots on either side empty along its reach.
    set slots [dict create]
    set first [expr {int(ceil(($left + 1.4) / $::spine_pitch))}]
    set last [expr {int(floor(($right - 1.4) / $::spine_pitch))}]
    set isolated {}
    set plain {}
    foreach entry [lsort -integer -decreasing -index 1 $order] {
        if {[lindex $entry 0] in $::isolated_nets} {
            lappend isolated $entry
        } else {
            lappend plain $entry
        }
    }
    foreach entry [concat $isolated $plain] {
        set net [lindex $entry 0]
        set alone [expr {$net in $::isolated_nets}]
        set xs [lsort -real [dict get $xs_of $net]]
        set median [lindex $xs [expr {[llength $xs] / 2}]]
        set used [lsort -integer [dict keys [dict get $channels_of $net]]]
        set low [lindex $used 0]
        set high [expr {$net in $ports ? 1000000 : [lindex $used end]}]
        set best ""
        for {set slot $first} {$slot <= $last} {incr slot} {
            set free 1
            foreach neighbour [expr {$alone ? [list [expr {$slot - 1}] $slot [expr {$slot + 1}]] : $slot}] {
                if {![dict exists $slots $neighbour]} { continue }
                foreach span [dict get $slots $neighbour] {
                    lassign $span a b
                    if {$low <= $b && $a <= $high} {
                        set free 0
                    }
                }
            }
            if {!$free} { continue }
            if {$best eq "" || abs($slot * $::spine_pitch - $median) < abs($best * $::spine_pitch - $median)} {
                set best $slot
            }
        }
        if {$best eq ""} {
            error "$name: no spine slot left for $net"
        }
        foreach neighbour [expr {$alone ? [list [expr {$best - 1}] $best [expr {$best + 1}]] : $best}] {
            dict lappend slots $neighbour [list $low $high]
        }
        dict set spine_x $net [expr {$best * $::spine_pitch + 0.4}]
    }
    foreach port $ports {
        if {$port ni {vss vdd} && ![dict exists $spine_x $port]} {
            error "$name: port $port has no pin"
        }
    }

    # Track rows of each channel
    set packed [dict create]
    dict for {channel list} $stubs {
        set span [dict create]
        foreach stub $list {
            lassign $stub point net low high row y via direction rail
            if {$rail} { continue }
            set x [expr {$point * $::stub_pitch}]
            if {![dict exists $span $net]} {
                dict set span $net [list $x $x]
            }
            lassign [dict get $span $net] a b
            dict set span $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        }
        set intervals {}
        dict for {net ends} $span {
            lassign $ends a b
            if {[dict exists $spine_x $net]} {
                set s [dict get $spine_x $net]
                lassign [list [expr {min($a, $s)}] [expr {max($b, $s)}]] a b
            }
            lappend intervals [list $net [expr {$a - 0.25}] [expr {$b + 0.25}]]
        }
        dict set packed $channel [pack_tracks $intervals]
    }

    # Heights
    set bases {}
    set tracks_below [expr {[dict exists $packed -1] ? [lindex [dict get $packed -1] 0] : 0}]
    set first_low [dict get [lindex $placed 0] low]
    set base [expr {$tracks_below > 0 ? 0.335 + ($tracks_below - 1) * $::track_pitch + 0.335 - $first_low : 0.0}]
    for {set index 0} {$index < $count} {incr index} {
        set spec [lindex $placed $index]
        if {$index > 0} {
            set below [lindex $placed [expr {$index - 1}]]
            set previous [lindex $bases end]
            set tracks [expr {[dict exists $packed [expr {$index - 1}]] ? [lindex [dict get $packed [expr {$index - 1}]] 0] : 0}]
            set by_tracks [expr {$previous + [dict get $below high] + 0.67 + max($tracks - 1, 0) * $::track_pitch - [dict get $spec low]}]
            set kinds [list [dict get $below kind] [dict get $spec kind]]
            set gap [expr {[lindex $kinds 0] eq [lindex $kinds 1] ? 0.4 : 1.3}]
            set by_taps [expr {$previous + [dict get $below tap_high] + $gap - [dict get $spec tap_low]}]
            set base [expr {ceil(max($by_tracks, $by_taps) * 20.0) / 20.0}]
        }
        lappend bases $base
    }
    set top_spec [lindex $placed end]
    set tracks_above [expr {[dict exists $packed [expr {$count - 1}]] ? [lindex [dict get $packed [expr {$count - 1}]] 0] : 0}]
    set top [expr {[lindex $bases end] + max([dict get $top_spec tap_high], [dict get $top_spec high] + 0.335 + $tracks_above * $::track_pitch) + 0.6}]
    set bottom [expr {min([lindex $bases 0] + [dict get [lindex $placed 0] tap_low], $tracks_below > 0 ? 0.0 : 1e9) - 0.6}]

    set ::layout_bases $bases
    set ::layout_placed $placed

    # GROUP CELLS
    set groups [dict create]
    foreach spec $placed base $bases {
        set group [dict get $spec group]
        if {$group eq ""} { continue }
        foreach entry [dict get $spec items] {
            lassign $entry item x0 mirrored side
            if {$side eq "right"} {
                dict lappend groups $group [list $item $x0 $base 0 [dict get $spec flip]]
            }
        }
    }
    dict for {group members} $groups {
        cellname create $group
        load $group
        box values 0 0 0 0
        foreach member $members {
            draw_item {*}$member
        }
        save $group
    }

    # DEVICES
    cellname create $name
    load $name
    box values 0 0 0 0
    dict for {group members} $groups {
        place $group 0 0 0
        place $group 0 0 h
    }
    foreach spec $placed base $bases {
        set group [dict get $spec group]
        foreach entry [dict get $spec items] {
            lassign $entry item x0 mirrored side
            if {$group ne "" && $side ne "centre"} { continue }
            draw_item $item $x0 $base $mirrored [dict get $spec flip]
        }
        foreach {item label} [dict get $spec labels] {
            foreach entry [dict get $spec items] {
                lassign $entry other x0
                if {$other eq $item} {
                    set x [expr {$x0 + [item $item width] / 2.0}]
                    set y [expr {$base + ([dict get $spec flip] ? 0.25 : -0.25)}]
                    box values [um [expr {$x - 0.01}]] [um [expr {$y - 0.01}]] [um [expr {$x + 0.01}]] [um [expr {$y + 0.01}]]
                    label $label FreeSans 0.1um 0 0 0 c poly
                }
            }
        }
    }

    # TAPS, RAILS AND WELLS
    set index 0
    foreach spec $placed base $bases {
        set kind [dict get $spec kind]
        if {$kind ne "passive"} {
            set pieces [list [list [dict get $spec left] [dict get $spec right]]]
            set ring [dict get $spec ring]
            if {$ring ne ""} {
                lassign $ring ring_left ring_right
                set pieces [list [list [dict get $spec left] $ring_left] [list $ring_right [dict get $spec right]]]
                draw_ring $ring_left $ring_right [expr {$base + [dict get $spec tap_low]}] [expr {$base + [dict get $spec tap_high]}]
                load $name
                place ring 0 0 0
            }
            set strips {}
            foreach side [dict get $spec rails] {
                lappend strips [expr {$side eq "down" ? $base + [dict get $spec tap_low] : $base + [dict get $spec tap_high] - 0.53}]
            }
            foreach y $strips {
                foreach piece $pieces {
                    lassign $piece x1 x2
                    tap_strip $kind $x1 $x2 $y
                }
                rect li [expr {[dict get $spec left] + 0.04}] [expr {$y + 0.18}] [expr {[dict get $spec right] - 0.04}] [expr {$y + 0.35}]
                set spine [expr {$kind eq "n" ? $vss_x : $vdd_x}]
                rect metal1 [expr {$left + 0.1}] [expr {$y + 0.12}] [expr {$right - 0.1}] [expr {$y + 0.41}]
                via1 $spine [expr {$y + 0.265}]
                via2 $spine [expr {$y + 0.265}]
                via3 $spine [expr {$y + 0.265}]
            }
            if {$kind eq "p"} {
                set well_low [expr {$base + [dict get $spec tap_low] - 0.18}]
                set well_high [expr {$base + [dict get $spec tap_high] + 0.18}]
                if {$index + 1 < $count && [dict get [lindex $placed [expr {$index + 1}]] kind] eq "p"} {
                    set next [lindex $placed [expr {$index + 1}]]
                    set well_high [expr {[lindex $bases [expr {$index + 1}]] + [dict get $next tap_low]}]
                }
                rect nwell [expr {[dict get $spec left] - 0.18}] $well_low [expr {[dict get $spec right] + 0.18}] $well_high
            }
        }
        incr index
    }

    # STUBS AND TRACKS
    dict for {channel list} $stubs {
        lassign [dict get $packed $channel] track_count track_rows
        set track_of [dict create]
        foreach entry $track_rows {
            lassign $entry net track a b
            set y [track_y $channel $track]
            dict set track_of $net $y
            rect metal3 $a [expr {$y - 0.25}] $b [expr {$y + 0.25}]
            if {[dict exists $spine_x $net]} {
                via3 [dict get $spine_x $net] $y
            }
        }
        foreach stub $list {
            lassign $stub point net low high row y via direction rail
            set x [expr {$point * $::stub_pitch}]
            set pin_y [expr {[lindex $bases $row] + $y}]
            if {$rail} {
                set spec [lindex $placed $row]
                set end [expr {[lindex $bases $row] + ($direction eq "up" ? [dict get $spec tap_high] - 0.265 : [dict get $spec tap_low] + 0.265)}]
                via1 $x $end
            } else {
                set end [dict get $track_of $net]
                via2 $x $end
            }
            rect metal2 [expr {$x - 0.1}] [expr {min($pin_y, $end)}] [expr {$x + 0.1}] [expr {max($pin_y, $end)}]
            switch -- $via {
                via1 { via1 $x $pin_y }
                via32 { via3 $x $pin_y; via2 $x $pin_y }
            }
        }
    }

    # SPINES
    set reach [dict create]
    dict for {channel list} $packed {
        foreach entry [lindex $list 1] {
            set net [lindex $entry 0]
            if {![dict exists $spine_x $net]} { continue }
            set y [track_y $channel [lindex $entry 1]]
            if {![dict exists $reach $net]} {
                dict set reach $net [list $y $y]
            }
            lassign [dict get $reach $net] a b
            dict set reach $net [list [expr {min($a, $y)}] [expr {max($b, $y)}]]
        }
    }
    dict set reach vss [list $bottom $top]
    dict set reach vdd [list $bottom $top]

    # The edge spines carry met3 under them as well, so that the via stacks
    # of the rails and the ends of the supply tracks merge without notches.
    foreach x [list $vss_x $vdd_x] {
        rect metal3 [expr {$x - 0.25}] [expr {$bottom + 0.2}] [expr {$x + 0.25}] [expr {$top - 0.2}]
    }
    dict for {net ends} $reach {
        lassign $ends a b
        set b [expr {$net in $ports ? $top : $b + 0.2}]
        set x [dict get $spine_x $net]
        rect metal4 [expr {$x - 0.2}] [expr {$a - 0.2}] [expr {$x + 0.2}] $b
    }

    # PORTS
    set index 1
    foreach port $ports {
        label_port $port metal4 [dict get $spine_x $port] [expr {$top - 0.2}] $index
        incr index
    }
    property FIXED_BBOX [list [expr {round($left * 200)}] [expr {round($bottom * 200)}] \
        [expr {round($right * 200)}] [expr {round($top * 200)}]]
    save $name
    return [list $left $bottom $right $top]
}

proc track_y {channel track} {
    if {$channel < 0} {
        return [expr {[lindex $::layout_bases 0] + [dict get [lindex $::layout_placed 0] low] - 0.335 - $track * $::track_pitch}]
    }
    return [expr {[lindex $::layout_bases $channel] + [dict get [lindex $::layout_placed $channel] high] + 0.335 + $track * $::track_pitch}]
}

proc draw_item {item x0 base mirrored flip} {
    lassign [item $item anchor] ax ay
    set width [item $item width]
    set orient [item $item orient]
    if {$mirrored} {
        set x [expr {$x0 + $width - $ax}]
    } else {
        set x [expr {$x0 + $ax}]
    }
    set y [expr {$flip ? $base - $ay : $base + $ay}]
    set key [list $orient $mirrored $flip]
    set orient [dict get {{0 0 0} 0 {0 1 0} h {0 0 1} v {0 1 1} 180 {90 0 0} 90 {90 1 0} 270 {90 0 1} 270 {90 1 1} 90} $key]
    place [item $item cell] $x $y $orient
}

# TAP STRIP
# 0.53 um of tap with a contact row and a met1 rail over it.
proc tap_strip {kind x1 x2 y} {
    set diffusion [dict get {n psubdiff p nsubdiff} $kind]
    set contact [dict get {n psubdiffcont p nsubdiffcont} $kind]
    rect $diffusion $x1 $y $x2 [expr {$y + 0.53}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y + 0.18}] [expr {$x2 - 0.12}] [expr {$y + 0.35}]
    rect li [expr {$x1 + 0.04}] [expr {$y + 0.18}] [expr {$x2 - 0.04}] [expr {$y + 0.35}]
    rect mcon [expr {$x1 + 0.12}] [expr {$y + 0.18}] [expr {$x2 - 0.12}] [expr {$y + 0.35}]
}
