package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set work [file join $root build tests ring]
file delete -force $work
file mkdir $work
set magicrc [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] sky130A libs.tech magic sky130A.magicrc]

proc magic {script environment} {
    foreach {name value} $environment {
        set ::env($name) $value
    }
    set status [catch {exec magic -dnull -noconsole -rcfile $::magicrc $script </dev/null 2>@1} output]
    foreach {name value} $environment {
        unset ::env($name)
    }
    return [list $status $output]
}

# CASES
# The small layouts are drawn once, in a Magic run of their own.
lassign [magic [file join $root tests layout ring_cases.tcl] [list OUT [file join $work cases]]] status output
if {$status} {
    puts stderr "ring cases: $output"
}

proc check {cell layout} {
    lassign [magic [file join $::root layout check_ring.tcl] \
        [list RING_CELL $cell RING_LAYOUT $layout RING_WORK $::work]] status output
    set lines [lsearch -all -inline [split $output "\n"] "check_ring:*"]
    return [list [expr {$status ? "fails" : "passes"}] [join $lines " "]]
}

test ring-1 {a whole ring around both input devices passes, with its inside counted} -body {
    check ring_intact [file join $work ring_intact.mag]
} -result {passes {check_ring: one closed ring around pair_p and pair_n in ring_intact, 17100 grid points inside}}

test ring-gds {the whole ring read back from GDS passes} -body {
    check ring_intact [file join $work ring_intact.gds]
} -result {passes {check_ring: one closed ring around pair_p and pair_n in ring_intact, 17100 grid points inside}}

foreach side {bottom top left right} {
    test ring-cut-$side "a ring cut on its $side side fails" -body {
        check ring_cut_$side [file join $work ring_cut_$side.mag]
    } -result {fails {check_ring: the ring around pair_p is open: its inside reaches past the outermost tap}}
}

test ring-outside {a closed ring that leaves pair_n outside fails} -body {
    check ring_outside [file join $work ring_outside.mag]
} -result {fails {check_ring: pair_n lies outside the ring that closes around pair_p}}

test ring-no-layout {a missing layout fails} -body {
    lindex [check ring_intact [file join $work absent.mag]] 0
} -result fails

test ring-no-cell {a layout without the cell fails} -body {
    check residue_amp [file join $work ring_intact.mag]
} -result {fails {check_ring: */ring_intact.mag holds no cell residue_amp}} -match glob

test ring-no-label {a cell without the input device labels fails} -body {
    set path [file join $work ring_unlabelled.mag]
    set channel [open [file join $work ring_intact.mag]]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub -all {pair_p} $text pair_x]
    close $channel
    check ring_unlabelled $path
} -result {fails {check_ring: ring_unlabelled has 0 labels pair_p on an input device, where one is needed}}

test ring-no-tap {a cell without p+ taps fails} -body {
    set path [file join $work ring_bare.mag]
    set channel [open [file join $work ring_intact.mag]]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub {<< psubdiff >>\n(rect [^\n]*\n)*} $text ""]
    close $channel
    check ring_bare $path
} -result {fails {check_ring: ring_bare has no p+ tap}}

cleanupTests
