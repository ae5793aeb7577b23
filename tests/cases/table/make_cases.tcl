set here [file dirname [file normalize [info script]]]
set header "L\[um\]\tVGS\[V\]\tVDS\[V\]\tVSB\[V\]\tID/W\[uA/um\]\tgm/ID\[1/V\]\tgm/gds\tfT\[GHz\]\tF"
set note "# written by tests/cases/table/make_cases.tcl"

proc save {name lines {bins {0.1 1}}} {
    set channel [open [file join $::here $name] w]
    puts $channel $::note
    if {$bins ne "none"} {
        puts $channel "# L bins of the test grid, boundaries in um: $bins"
    }
    foreach line $lines { puts $channel $line }
    close $channel
}

proc formula_row {length vds vsb gate} {
    return [join [list $length $gate $vds $vsb \
        [format %.10g [expr {exp(10 * $gate - 2 * $length)}]] \
        [format %.10g [expr {25 - 30 * $gate + 5 * $vds}]] \
        [format %.10g [expr {10 + 20 * $length + 30 * $vds - 5 * $vsb}]] \
        [format %.10g [expr {5 + 10 * $gate - 4 * $length}]] \
        [format %.10g [expr {1 + $length}]]] "\t"]
}

# SMALL GRID
# Every column is linear in the bias, ID/W in its logarithm, so that the
# lookup must give the formula's value anywhere inside.
set rows {}
foreach length {0.2 0.4} {
    foreach vds {0.1 0.3} {
        foreach vsb {0 0.2} {
            foreach gate {0.3 0.4 0.5} {
                lappend rows [formula_row $length $vds $vsb $gate]
            }
        }
    }
}
save small.tsv [list $header {*}$rows]
save reversed.tsv [list $header {*}[lreverse $rows]]

# BROKEN TABLES
save no_column.tsv [list [join [lrange [split $header "\t"] 0 end-1] "\t"] {*}[lmap row $rows {join [lrange [split $row "\t"] 0 end-1] "\t"}]]
save garbled.tsv [list $header {*}[lrange $rows 0 4] "0.2\t0.3\t0.1\t0\tabc\t16\t20\t8.2\t1.2" {*}[lrange $rows 5 end]]
save short_row.tsv [list $header {*}[lrange $rows 0 4] "0.2\t0.3\t0.1\t0\t1.2" {*}[lrange $rows 5 end]]
save no_curve.tsv [list $header {*}[lrange $rows 3 end]]
save no_header.tsv $rows

# BINS
# The same formulas on three lengths, with a bin edge between two grid
# lengths and with one on a grid length, and the bin line missing, twice,
# garbled and out of order.
set rows {}
foreach length {0.2 0.3 0.4} {
    foreach vds {0.1 0.3} {
        foreach vsb {0 0.2} {
            foreach gate {0.3 0.4 0.5} {
                lappend rows [formula_row $length $vds $vsb $gate]
            }
        }
    }
}
save binned.tsv [list $header {*}$rows] {0.1 0.35 1}
save binned_on_grid.tsv [list $header {*}$rows] {0.1 0.3 1}
save no_bins.tsv [list $header {*}$rows] none
save bins_garbled.tsv [list $header {*}$rows] {0.1 0.3x 1}
save bins_order.tsv [list $header {*}$rows] {0.1 0.35 0.3 1}
set channel [open [file join $here bins_twice.tsv] w]
puts $channel $note
puts $channel "# L bins of the test grid, boundaries in um: 0.1 1"
puts $channel "# L bins of the test grid, boundaries in um: 0.1 1"
foreach line [list $header {*}$rows] { puts $channel $line }
close $channel

# PEAK
# gm/ID rises to 24 at 0.2 V and falls after it, as at the weak edge of a
# real curve.
save peak.tsv [list $header \
    "0.5\t0.1\t0.2\t0\t0.1\t20\t30\t1\t1" \
    "0.5\t0.2\t0.2\t0\t1\t24\t30\t2\t1" \
    "0.5\t0.3\t0.2\t0\t10\t22\t30\t3\t1" \
    "0.5\t0.4\t0.2\t0\t100\t15\t30\t4\t1"]
