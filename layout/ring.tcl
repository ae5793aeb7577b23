# GUARD RING
# A closed loop of p+ tap around the input pair. The top and bottom sides
# are tap strips with contacts and the met1 rails of the row; the left and
# right sides are bare tap, which the gate, drain and source bars never
# cross, since they stay inside the device footprints.
proc draw_ring {x1 x2 y1 y2} {
    cellname create ring
    load ring
    box values 0 0 0 0
    tap_strip n $x1 $x2 $y1
    tap_strip n $x1 $x2 [expr {$y2 - 0.53}]
    rect psubdiff $x1 $y1 [expr {$x1 + 0.5}] $y2
    rect psubdiff [expr {$x2 - 0.5}] $y1 $x2 $y2
    save ring
}
