proc map_entry {map groups row column} {
    set entry [lindex $map $row $column]
    if {![regexp {^(\w+):([LR])$} $entry -> group side] || ![dict exists $groups $group]} {
        error "array map: '$entry' at row $row, column $column is no group:side of a known group"
    }
    return [list $group $side {*}[dict get $groups $group]]
}

proc check_map {map groups rows columns} {
    if {[llength $map] != $rows} {
        error "array map: [llength $map] rows where $rows are drawn"
    }
    for {set row 0} {$row < $rows} {incr row} {
        if {[llength [lindex $map $row]] != $columns} {
            error "array map: row $row holds [llength [lindex $map $row]] entries where $columns are drawn"
        }
        for {set column 0} {$column < $columns} {incr column} {
            map_entry $map $groups $row $column
        }
    }
}

# Rows of each top-plate and bottom-plate net among the units of one column
# that are strapped to one side.
proc side_nets {map groups column side rows} {
    set top_rows [dict create]
    set bottom_rows [dict create]
    for {set row 0} {$row < $rows} {incr row} {
        lassign [map_entry $map $groups $row $column] group unit_side cell top bottom
        if {$unit_side ne $side} { continue }
        dict lappend top_rows $top $row
        dict lappend bottom_rows $bottom $row
    }
    return [list $top_rows $bottom_rows]
}

# Met4 tracks of one side, innermost first. A strap runs from its unit to
# its track, so every track that passes the unit's row must lie further
# out: the net that reaches furthest down goes outermost, and no unit of an
# outer net may sit at or above the lowest row of an inner one.
proc nest_order {top_rows} {
    set order {}
    dict for {net rows} $top_rows {
        lappend order [list [tcl::mathfunc::max {*}$rows] [tcl::mathfunc::min {*}$rows] $net]
    }
    set reach -1
    set nested {}
    foreach entry [lsort -integer -index 0 $order] {
        lassign $entry lowest highest net
        if {$highest <= $reach} {
            error "the straps of $net would cross a foreign track"
        }
        set reach $lowest
        lappend nested [list $net $lowest $highest [dict get $top_rows $net]]
    }
    return $nested
}

proc check_room {positions pitch low high} {
    set sorted [lsort -real $positions]
    foreach x $sorted {
        if {$x < $low - 1e-6 || $x > $high + 1e-6} {
            error [format "a track at %.3f um leaves the channel from %.3f to %.3f um" $x $low $high]
        }
    }
    foreach a [lrange $sorted 0 end-1] b [lrange $sorted 1 end] {
        if {$b - $a < $pitch - 1e-6} {
            error [format "tracks at %.3f and %.3f um stand closer than %.2f um" $a $b $pitch]
        }
    }
}
