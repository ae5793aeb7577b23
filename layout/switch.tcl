# Offsets of the kit's MOS generator (nf = 1, gate contact at the bottom,
# ring contacted at the top), relative to the centre of the diffusion. They
# were read off the cells that Magic 8.3 draws for sky130A.
set switch_generator {
    nfet_01v8_lvt {shift 0.155 pad_low 0.39 pad_high 0.16 pad_half 0.115 ring_side 0.8 ring_low 0.87 ring_high 0.56 well 0}
    pfet_01v8_lvt {shift 0.18 pad_low 0.435 pad_high 0.205 pad_half 0.115 ring_side 0.8 ring_low 0.92 ring_high 0.56 well 0.18}
}

# FRAME
# Every switch shares one frame so that cells abut in a row with continuous
# rails. Devices are centred on y = 0 and may be up to 8 um wide.
set switch_frame {
    a 0.3 b -0.3
    vss 5.4 vdd 6.1
    g -5.7 gb -6.4
    line 0.34 rail 0.5 margin 0.9 max_width 8.0
}

proc frame {key} {
    return [dict get $::switch_frame $key]
}

# One transistor of a switch at diffusion centre (x, 0). Source goes to a,
# drain to b; a dummy has both ends on b.
proc switch_device {kind w l x gate role} {
    set geometry [dict get $::switch_generator $kind]
    dict with geometry {}
    set cell [device $kind w $w l $l nf 1 topc 0 botc 1 guard 1 viagt 100]
    place $cell $x [expr {-$shift}]

    set strip [expr {$l / 2.0 + 0.145}]
    set source [expr {$x - $strip}]
    set drain [expr {$x + $strip}]

    # SOURCE AND DRAIN
    if {$role eq "dummy"} {
        via1 $source [frame b]
        via1 $drain [frame b]
        rect metal1 $source [expr {[frame b] - 0.16}] $drain [expr {[frame b] + 0.16}]
    } else {
        via1 $source [frame a]
        via1 $drain [frame b]
    }

    # GATE
    set pad_top [expr {-$w / 2.0 - $pad_high}]
    set line [frame $gate]
    rect metal1 [expr {$x - $pad_half}] [expr {$pad_top - 0.05}] [expr {$x + $pad_half}] $line
    via1 $x $line

    # BODY
    set ring_top [expr {$w / 2.0 + 0.36}]
    set rail [expr {$kind eq "nfet_01v8_lvt" ? [frame vss] : [frame vdd]}]
    rect metal1 [expr {$x - 0.3}] [expr {$ring_top + 0.05}] [expr {$x + 0.3}] $rail
    via1 $x $rail
}

proc device_half_width {kind l} {
    set geometry [dict get $::switch_generator $kind]
    return [expr {$l / 2.0 + [dict get $geometry ring_side] + [dict get $geometry well]}]
}

# A switch cell: kind tg (transmission gate) or p (PMOS only), each main
# device with a half-size dummy on side b.
# The a and b lines run through every device at y = +-0.3 um, so the
# half-size dummy needs a width of 0.92 um or more.
proc check_switch {name kind wn wp} {
    switch -- $kind {
        tg { set widths [list $wn $wp] }
        p { set widths [list $wp] }
        default { error "switch $name: kind must be tg or p, not '$kind'" }
    }
    foreach w $widths {
        if {![string is double -strict $w] || $w > [frame max_width] || $w < 1.84} {
            error "switch $name: width $w um lies outside the frame (1.84 to [frame max_width] um)"
        }
    }
}

proc switch_cell {name kind wn ln wp lp} {
    check_switch $name $kind $wn $wp
    cellname create $name
    load $name
    set devices {}
    if {$kind eq "tg"} {
        lappend devices [list nfet_01v8_lvt $wn $ln g main]
        lappend devices [list nfet_01v8_lvt [expr {$wn / 2.0}] $ln gb dummy]
    }
    lappend devices [list pfet_01v8_lvt [expr {$wp / 2.0}] $lp g dummy]
    lappend devices [list pfet_01v8_lvt $wp $lp gb main]

    set x [frame margin]
    set previous ""
    set well {}
    foreach entry $devices {
        lassign $entry kind w l gate role
        set half [device_half_width $kind $l]
        if {$previous ne ""} {
            set x [expr {$x + ($kind eq $previous ? 0.4 : 1.0)}]
        }
        set centre [expr {$x + $half}]
        switch_device $kind $w $l $centre $gate $role
        set x [expr {$centre + $half}]
        set previous $kind
        if {$kind eq "pfet_01v8_lvt"} {
            set geometry [dict get $::switch_generator $kind]
            set reach [expr {$w / 2.0 + [dict get $geometry ring_low] + [dict get $geometry well]}]
            if {$well eq ""} {
                set well [list [expr {$centre - $half}] [expr {-$reach}] $x $reach]
            } else {
                lassign $well left low right high
                set well [list $left [expr {min($low, -$reach)}] $x [expr {max($high, $reach)}]]
            }
        }
    }

    # One well for the PMOS devices, so that their wells do not stand a
    # spacing apart.
    rect nwell {*}$well
    set width [expr {ceil(($x + [frame margin]) * 10.0) / 10.0}]

    # LINES AND RAILS
    set half_line [expr {[frame line] / 2.0}]
    foreach net {a b g gb} {
        set y [frame $net]
        rect metal2 0.2 [expr {$y - $half_line}] [expr {$width - 0.2}] [expr {$y + $half_line}]
    }
    set half_rail [expr {[frame rail] / 2.0}]
    foreach net {vss vdd} {
        set y [frame $net]
        rect metal2 0 [expr {$y - $half_rail}] $width [expr {$y + $half_rail}]
    }

    # PINS
    set left [frame margin]
    set right [expr {$width - [frame margin]}]
    label_port a metal2 $left [frame a] 1
    label_port b metal2 $right [frame b] 2
    label_port g metal2 $left [frame g] 3
    label_port gb metal2 $right [frame gb] 4
    label_port vdd metal2 [expr {$width / 2.0}] [frame vdd] 5
    label_port vss metal2 [expr {$width / 2.0}] [frame vss] 6
    property FIXED_BBOX "0 [expr {round(([frame gb] - 0.5) * 200)}] [expr {round($width * 200)}] [expr {round(([frame vdd] + 0.5) * 200)}]"
    save $name
    return $width
}
