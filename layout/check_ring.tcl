proc fail {message} {
    puts stderr "check_ring: $message"
    exit 1
}

foreach name {RING_CELL RING_LAYOUT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set cell $env(RING_CELL)
set layout $env(RING_LAYOUT)
set step 0.1

# LAYOUT
if {![file readable $layout]} {
    fail "no layout at $layout"
}
if {[file extension $layout] eq ".gds"} {
    gds readonly true
    if {[catch {gds read $layout} message]} {
        fail "$layout does not read: $message"
    }
    if {$cell ni [cellname list allcells]} {
        fail "$layout holds no cell $cell"
    }
} else {
    if {![file readable [file join [file dirname $layout] $cell.mag]]} {
        fail "$layout holds no cell $cell"
    }
    addpath [file dirname [file normalize $layout]]
}
load $cell
flatten ring_check_flat
load ring_check_flat

# INPUT DEVICES
# Each input device carries a label on its gate, pair_p and pair_n. Magic
# finds a label only through a window, so the flat cell is saved and its
# labels are read from the file. A label read from GDS is saved with the
# sticky flag s after its layer.
set work [expr {[info exists env(RING_WORK)] ? $env(RING_WORK) : [pwd]}]
save [file join $work ring_check_flat]
set channel [open [file join $work ring_check_flat.mag]]
set saved [read $channel]
close $channel
# A cell saved without magscale is in 10 nm units, and with magscale 1 2
# in 5 nm units.
set unit 0.01
if {[regexp -line {^magscale (\d+) (\d+)$} $saved -> numerator denominator]} {
    set unit [expr {0.01 * $numerator / $denominator}]
}
set starts {}
foreach label {pair_p pair_n} {
    set found {}
    foreach line [split $saved "\n"] {
        if {[regexp {^[fr]label \S+(?: s)? (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> x1 y1 x2 y2 text] && $text eq $label} {
            lappend found [expr {($x1 + $x2) / 2.0 * $unit}] [expr {($y1 + $y2) / 2.0 * $unit}]
        }
    }
    if {[llength $found] != 2} {
        fail "$cell has [expr {[llength $found] / 2}] labels $label on an input device, where one is needed"
    }
    lappend starts $label {*}$found
}

# TAP QUERY
# A grid point is blocked when p+ tap or its contact covers any part of a
# 20 nm square around it. Magic reports an empty selection as 0 0 1 1, so
# the grid stays 25 nm off the origin.
proc blocked {x y} {
    set low_x [expr {round(($x - 0.01) * 200)}]
    set low_y [expr {round(($y - 0.01) * 200)}]
    set high_x [expr {round(($x + 0.01) * 200)}]
    set high_y [expr {round(($y + 0.01) * 200)}]
    box values ${low_x}i ${low_y}i ${high_x}i ${high_y}i
    select clear
    select area psubdiff,psubdiffcont
    lassign [select bbox] a b c d
    return [expr {$c > $a && $a >= $low_x && $c <= $high_x && $b >= $low_y && $d <= $high_y}]
}

# TAP EXTENT
select top cell
lassign [select bbox] cell_x1 cell_y1 cell_x2 cell_y2
box values ${cell_x1}i ${cell_y1}i ${cell_x2}i ${cell_y2}i
select clear
select area psubdiff,psubdiffcont
set extent [select bbox]
lassign $extent tap_x1 tap_y1 tap_x2 tap_y2
if {$extent eq "0 0 1 1" || $tap_x2 <= $tap_x1 || $tap_y2 <= $tap_y1} {
    fail "$cell has no p+ tap"
}

# FLOOD FILL
# From the first device over the grid points that no tap blocks. Passing
# the outermost tap means the ring leaves a way out. DRC and LVS both pass
# such a ring, because a cut ring still ties the substrate.
lassign $starts first origin_x origin_y second other_x other_y
set origin_x [expr {round($origin_x / $step) * $step + 0.025}]
set origin_y [expr {round($origin_y / $step) * $step + 0.025}]
array set seen {}
if {[blocked $origin_x $origin_y]} {
    fail "$first sits on a tap"
}
set queue [list {0 0}]
set seen(0,0) 1
set head 0
while {$head < [llength $queue]} {
    lassign [lindex $queue $head] i j
    incr head
    set x [expr {($origin_x + $i * $step) * 200}]
    set y [expr {($origin_y + $j * $step) * 200}]
    if {$x < $tap_x1 || $x > $tap_x2 || $y < $tap_y1 || $y > $tap_y2} {
        fail "the ring around $first is open: its inside reaches past the outermost tap"
    }
    foreach {di dj} {1 0 -1 0 0 1 0 -1} {
        set ni [expr {$i + $di}]
        set nj [expr {$j + $dj}]
        if {[info exists seen($ni,$nj)]} { continue }
        set seen($ni,$nj) 1
        if {![blocked [expr {$origin_x + $ni * $step}] [expr {$origin_y + $nj * $step}]]} {
            lappend queue [list $ni $nj]
        }
    }
}
# SECOND DEVICE
set other_i [expr {round(($other_x - $origin_x) / $step)}]
set other_j [expr {round(($other_y - $origin_y) / $step)}]
set inside 0
foreach {di dj} {0 0 1 0 -1 0 0 1 0 -1} {
    set key [expr {$other_i + $di}],[expr {$other_j + $dj}]
    if {[info exists seen($key)] && ![blocked [expr {$origin_x + ($other_i + $di) * $step}] \
            [expr {$origin_y + ($other_j + $dj) * $step}]]} {
        set inside 1
    }
}
if {!$inside} {
    fail "$second lies outside the ring that closes around $first"
}
puts "check_ring: one closed ring around $first and $second in $cell, [llength $queue] grid points inside"
exit 0
