# Microns on the 5 nm grid
proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# VIAS
# Magic draws a contact with its enclosure included, and the metal pads add
# the directional surround of each rule. Met3 pads are 0.5 um square because
# a lone pad in a via stack must still meet the met3 minimum area.

proc via1 {x y} {
    pad metal1 $x $y 0.16
    pad metal2 $x $y 0.16
    pad via1 $x $y 0.13
}

proc via2 {x y} {
    pad metal2 $x $y 0.19
    pad metal3 $x $y 0.25
    pad via2 $x $y 0.14
}

proc via3 {x y} {
    pad metal3 $x $y 0.25
    pad metal4 $x $y 0.165
    pad via3 $x $y 0.16
}

proc label_port {name layer x y index} {
    box values [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make $index
}

# The box must be set with "box values": after a generator call the box
# still belongs to the generated cell, and "box position" keeps it there.
proc place {cell x y {orient 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell $orient child 0 0
}

# The kit names a generated cell from a sequence that starts afresh in every
# Magic run, so two builds would write different devices under one name in
# the shared build folder. Each device cell is renamed after its parameters.
proc device {kind args} {
    set unique [string map {. p - m} [join [list $kind {*}$args] _]]
    if {$unique in [cellname list allcells]} {
        return $unique
    }
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$kind {*}$args]
    cellname rename $name $unique
    return $unique
}
