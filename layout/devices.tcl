# MOS STRIP
# nf fingers with alternating source and drain columns, the gates joined by
# a poly bar below the diffusion. One terminal rises to a met1 bar above,
# the other meets a met2 strip across the middle, whose stub may leave up or
# down, and the gate contacts sit under a met1 bar. Each bar spans the whole
# footprint, so that a stub may land anywhere along it. Column 0 is a
# source; strip drain puts the odd columns on the strip.
proc mos_geometry {w l nf} {
    set pitch [expr {$l + 0.29}]
    set width [expr {max(0.69 + $nf * $pitch, 2.35)}]
    set width [expr {ceil($width * 20.0 - 1e-6) / 20.0}]
    return [dict create pitch $pitch width $width first [expr {($width - $nf * $pitch) / 2.0}] \
        drain_y [expr {$w + 0.365}] source_y [expr {$w / 2.0}] gate_y -0.385 \
        low -0.545 high [expr {$w + 0.525}]]
}

proc mos_cell {kind w l nf strip} {
    set name [string map {. p} "${kind}_w${w}_l${l}_nf${nf}_$strip"]
    if {$name in [cellname list allcells]} {
        return $name
    }
    if {$w < 0.42 || $l < 0.15 || $nf < 1} {
        error "mos $name: no device below w 0.42 um, l 0.15 um or one finger"
    }
    set geometry [mos_geometry $w $l $nf]
    dict with geometry {}
    set polarity [string index $kind 0]
    set diffusion [dict get {n ndiff p pdiff} $polarity]
    set contact [dict get {n ndc p pdc} $polarity]
    set gate [dict get {nfet nfet pfet pfet nfet_lvt nfetlvt pfet_lvt pfetlvt} $kind]

    cellname create $name
    load $name
    box values 0 0 0 0

    # DIFFUSION AND GATES
    rect $diffusion [expr {$first - 0.145}] 0 [expr {$first + $nf * $pitch + 0.145}] $w
    for {set finger 0} {$finger < $nf} {incr finger} {
        set left [expr {$first + $finger * $pitch + 0.145}]
        rect poly $left -0.22 [expr {$left + $l}] [expr {$w + 0.13}]
        rect $gate $left 0 [expr {$left + $l}] $w
    }

    # GATE BAR
    set first_contact [expr {$first + 0.145 + $l / 2.0}]
    set last_contact [expr {$first_contact + ($nf - 1) * $pitch}]
    rect poly [expr {min($first + 0.145, $first_contact - 0.135)}] -0.55 \
        [expr {max($first + 0.145 + ($nf - 1) * $pitch + $l, $last_contact + 0.135)}] -0.22
    for {set finger 0} {$finger < $nf} {incr finger} {
        set x [expr {$first_contact + $finger * $pitch}]
        rect pc [expr {$x - 0.085}] -0.47 [expr {$x + 0.085}] -0.30
        rect mcon [expr {$x - 0.085}] -0.47 [expr {$x + 0.085}] -0.30
    }
    rect li [expr {$first_contact - 0.185}] -0.47 [expr {$last_contact + 0.185}] -0.30
    rect metal1 0 -0.50 $width -0.27

    # SOURCE AND DRAIN COLUMNS
    for {set column 0} {$column <= $nf} {incr column} {
        set x [expr {$first + $column * $pitch}]
        rect $contact [expr {$x - 0.085}] 0.06 [expr {$x + 0.085}] [expr {$w - 0.06}]
        rect li [expr {$x - 0.085}] -0.02 [expr {$x + 0.085}] [expr {$w + 0.02}]
        rect mcon [expr {$x - 0.085}] 0.06 [expr {$x + 0.085}] [expr {$w - 0.06}]
        if {($column % 2) == ($strip eq "source")} {
            rect metal1 [expr {$x - 0.115}] 0 [expr {$x + 0.115}] [expr {$w + 0.48}]
        } else {
            rect metal1 [expr {$x - 0.115}] 0 [expr {$x + 0.115}] $w
            via1 $x $source_y
        }
    }
    rect metal1 0 [expr {$w + 0.205}] $width [expr {$w + 0.525}]
    rect metal2 0 [expr {$source_y - 0.16}] $width [expr {$source_y + 0.16}]
    save $name
    return $name
}

# POLY RESISTOR
# The kit's xhigh_po cell stands upright about its centre; the row lays it
# on its side, so its end pads run along x.
proc resistor_cell {l} {
    set name [device res_xhigh_po_0p35 l $l w 0.35 guard 0]
    load $name
    box values -200000 0 200000 200000
    select clear
    select area metal1
    lassign [select bbox] x1 y1 x2 y2
    select clear
    return [list $name [expr {$y1 / 200.0}] [expr {$y2 / 200.0}]]
}

# MIM CAPACITOR
# The bottom plate leaves on the met2 strap that unit_cap draws at its
# right, and the top plate on a met4 bar above the capacitor, where a via
# stack may land anywhere along it.
proc mim_cell {side} {
    set name [string map {. p} "mim_$side"]
    if {$name in [cellname list allcells]} {
        return $name
    }
    set half [unit_cap $name $side]
    load $name
    rect metal4 -0.3 [expr {$half - 0.2}] 0.3 [expr {$half + 1.9}]
    rect metal4 [expr {-$half + 0.3}] [expr {$half + 1.58}] [expr {$half - 0.3}] [expr {$half + 1.92}]
    save $name
    return $name
}
