package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set here [file join $root layout]
source [file join $here channels.tcl]
source [file join $here bank_map.tcl]

proc centroid {group} {
    set rows 0.0
    set columns 0.0
    set count 0
    for {set row 0} {$row < $::rows} {incr row} {
        for {set column 0} {$column < $::columns} {incr column} {
            if {[lindex [map_entry $::array_map $::groups $row $column] 0] eq $group} {
                set rows [expr {$rows + $row}]
                set columns [expr {$columns + $column}]
                incr count
            }
        }
    }
    return [list $count [expr {$rows / $count}] [expr {$columns / $count}]]
}

# BANK MAP
test channels-map-1 {map of the bank reads whole} -body {
    check_map $array_map $groups $rows $columns
} -result {}

test channels-map-2 {unit counts and centroids of the bank} -body {
    lmap group {cinp cinn c12p c12n cn1p cn1n cdp cdn cbp cbn} {centroid $group}
} -result {{16 3.5 3.0} {16 3.5 3.0} {4 3.5 3.0} {4 3.5 3.0} {4 3.5 3.0} {4 3.5 3.0} {2 3.5 3.0} {2 3.5 3.0} {2 3.5 3.0} {2 3.5 3.0}}

# Column c mirrors column 8 - c with C_12 and C_n1 exchanged and the strap
# sides swapped, so both see the same wiring.
test channels-map-3 {map mirrors with C_12 and C_n1 exchanged} -body {
    set faults {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns / 2} {incr column} {
            lassign [map_entry $array_map $groups $row $column] group side
            lassign [map_entry $array_map $groups $row [expr {$columns - 1 - $column}]] mirror mirror_side
            set expected [string map {c12 cn1 cn1 c12} $group]
            if {$mirror ne $expected || $mirror_side eq $side} {
                lappend faults "$row,$column"
            }
        }
    }
    set faults
} -result {}

test channels-map-4 {every channel of the bank nests} -body {
    for {set column 0} {$column < $columns} {incr column} {
        foreach side {L R} {
            nest_order [lindex [side_nets $array_map $groups $column $side $rows] 0]
        }
    }
} -result {}

test channels-map-5 {entry without a side fails} -body {
    map_entry {{cinp}} $groups 0 0
} -returnCodes error -match glob -result {*is no group:side*}

test channels-map-6 {unknown group fails} -body {
    map_entry {{cinq:L}} $groups 0 0
} -returnCodes error -match glob -result {*is no group:side*}

test channels-map-7 {side other than L or R fails} -body {
    map_entry {{cinp:X}} $groups 0 0
} -returnCodes error -match glob -result {*is no group:side*}

test channels-map-8 {row missing from the map fails} -body {
    check_map [lrange $array_map 0 end-1] $groups $rows $columns
} -returnCodes error -match glob -result {*7 rows where 8 are drawn*}

test channels-map-9 {short row fails} -body {
    check_map [lreplace $array_map 2 2 [lrange [lindex $array_map 2] 0 end-1]] $groups $rows $columns
} -returnCodes error -match glob -result {*row 2 holds 6 entries where 7 are drawn*}

# NESTING
test channels-nest-1 {net above takes the inner track} -body {
    lmap entry [nest_order {ps12p {1 4} sump 0}] {lindex $entry 0}
} -result {sump ps12p}

test channels-nest-2 {the same nets given in the other order} -body {
    lmap entry [nest_order {sump 0 ps12p {1 4}}] {lindex $entry 0}
} -result {sump ps12p}

test channels-nest-3 {interleaved nets fail} -body {
    nest_order {sump {0 3} ps12p {1 4}}
} -returnCodes error -match glob -result {*straps of ps12p would cross*}

test channels-nest-4 {interleaved nets given in the other order fail} -body {
    nest_order {ps12p {1 4} sump {0 3}}
} -returnCodes error -match glob -result {*straps of ps12p would cross*}

test channels-nest-5 {unit of the outer net on the last row of the inner one fails} -body {
    nest_order {sump {0 2} ps12p {2 4}}
} -returnCodes error -match glob -result {*would cross*}

# ROOM
test channels-room-1 {tracks at the pitch fit} -body {
    check_room {1.0 1.65 2.3} 0.65 1.0 2.3
} -result {}

test channels-room-2 {tracks just under the pitch fail} -body {
    check_room {1.0 1.649} 0.65 1.0 2.3
} -returnCodes error -match glob -result {*closer than 0.65 um*}

test channels-room-3 {the same tracks given in the other order fail} -body {
    check_room {1.649 1.0} 0.65 1.0 2.3
} -returnCodes error -match glob -result {*closer than 0.65 um*}

test channels-room-4 {track just past the channel edge fails} -body {
    check_room {1.0 2.301} 0.65 1.0 2.3
} -returnCodes error -match glob -result {*leaves the channel*}

test channels-room-5 {track just before the channel edge fails} -body {
    check_room {0.999 1.65} 0.65 1.0 2.3
} -returnCodes error -match glob -result {*leaves the channel*}

cleanupTests
