source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] layout draw.tcl]

proc gate {label x y} {
    rect poly [expr {$x - 0.5}] [expr {$y - 0.075}] [expr {$x + 0.5}] [expr {$y + 0.075}]
    box values [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $label FreeSans 0.1um 0 0 0 c poly
}

# The ring runs from (0, 0) to (20, 10) with 0.5 um sides. A cut leaves
# 0.4 um of a side out at its middle.
proc ring {cut} {
    set sides {
        bottom {0 0 20 0.5} top {0 9.5 20 10}
        left {0 0 0.5 10} right {19.5 0 20 10}
    }
    dict for {side coordinates} $sides {
        lassign $coordinates x1 y1 x2 y2
        if {$side ne $cut} {
            rect psubdiff $x1 $y1 $x2 $y2
        } elseif {$side in {bottom top}} {
            rect psubdiff $x1 $y1 9.8 $y2
            rect psubdiff 10.2 $y1 $x2 $y2
        } else {
            rect psubdiff $x1 $y1 $x2 4.8
            rect psubdiff $x1 5.2 $x2 $y2
        }
    }
}

# CASES
# Each is saved as CASE.mag in the folder of OUT.
set folder [file dirname [file normalize $env(OUT)]]
foreach {name cut outside} {
    ring_intact none 0
    ring_cut_bottom bottom 0
    ring_cut_top top 0
    ring_cut_left left 0
    ring_cut_right right 0
    ring_outside none 1
} {
    cellname create $name
    load $name
    ring $cut
    gate pair_p 6 5
    gate pair_n [expr {$outside ? 24 : 14}] 5
    save [file join $folder $name]
}

# The built cells reach the check as GDS, whose labels Magic reads back as
# sticky ones.
load [file join $folder ring_intact]
gds write [file join $folder ring_intact.gds]
quit -noprompt
