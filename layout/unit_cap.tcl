proc layer_box {layer} {
    box values -200000 -200000 200000 200000
    select clear
    select area $layer
    set extent [select bbox]
    select clear
    return [lmap value $extent {expr {$value / 200.0}}]
}

# One MIM unit drawn by the kit's generator, moved so that the capacitor
# sits centred on the origin, with its end extension on the right.
proc mim_core {name side} {
    cellname create $name
    load $name
    box values 0 0 0 0
    set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $side l $side end_spacing 0.4]]
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters
    lassign [layer_box mimcap] left bottom right top
    set dx [expr {-($left + $right) / 2.0}]
    set dy [expr {-($bottom + $top) / 2.0}]
    box values -200000 -200000 200000 200000
    select area
    move [um $dx] [um $dy]
    select clear
    return [expr {$side / 2.0}]
}

# The bottom plate leaves through via2 on the end extension and a met2
# strap, so the generator's met3-to-met4 end contact comes off: it would
# stand in the met4 channel where the top plates are strapped.
proc unit_cap {name side} {
    set half [mim_core $name $side]
    box values [um [expr {$half + 0.3}]] -2000 [um [expr {$half + 0.9}]] 2000
    erase via3
    erase metal4
    rect metal3 [expr {$half + 0.14}] [expr {-$half - 0.2}] [expr {$half + 0.86}] [expr {$half + 0.2}]
    set strap_low [expr {-$half + 0.3}]
    set strap_high [expr {$half - 0.3}]
    rect via2 [expr {$half + 0.22}] $strap_low [expr {$half + 0.5}] $strap_high
    rect metal2 [expr {$half + 0.175}] [expr {$strap_low - 0.045}] [expr {$half + 0.545}] [expr {$strap_high + 0.045}]
    property FIXED_BBOX [list [expr {round(-($half + 0.2) * 200)}] [expr {round(-($half + 0.2) * 200)}] \
        [expr {round(($half + 0.86) * 200)}] [expr {round(($half + 0.2) * 200)}]]
    save $name
    return $half
}

# A dummy keeps the generator's end contact and ties it to the top plate,
# so both plates sit on one net.
proc dummy_cap {name side} {
    set half [mim_core $name $side]
    rect metal4 [expr {$half - 0.3}] -0.5 [expr {$half + 0.5}] 0.5
    property FIXED_BBOX [list [expr {round(-($half + 0.2) * 200)}] [expr {round(-($half + 0.2) * 200)}] \
        [expr {round(($half + 0.86) * 200)}] [expr {round(($half + 0.2) * 200)}]]
    save $name
    return $half
}
