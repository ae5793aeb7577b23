set here [file dirname [file normalize [info script]]]
set header "corner\tlevel\tbooster\tpart\tvds_V\tvsb_V\tcurrent_uA"
set note "# written by tests/cases/boosters/make_cases.tcl"

proc save {name lines} {
    set channel [open [file join $::here $name] w]
    puts $channel [join $lines "\n"]
    close $channel
}

# TABLES
set rows {}
foreach corner {tt ss_hot ss_cold ff_cold ff_hot} {
    foreach level {middle low high} {
        foreach booster {booster_n booster_p} {
            foreach {part vds vsb current} {
                input 0.7 0.41 2.5   fold 0.28 0 4.45   cascode 0.73 0.28 1.96
                load 0.18 0 1.96     upper 0.21 0.18 1.96
            } {
                lappend rows [join [list $corner $level $booster $part [format %.4f $vds] [format %.4f $vsb] \
                    [format %.4f $current]] "\t"]
            }
        }
    }
}
save good.tsv [list $note $header {*}$rows]
save missing.tsv [list $note $header {*}[lsearch -all -inline -not -glob $rows "ff_hot\thigh\tbooster_p\tupper\t*"]]
save garbled.tsv [list $header {*}[lreplace $rows 6 6 [string map {"\t4.4500" "\tabc"} [lindex $rows 6]]]]
save twice.tsv [list $header {*}$rows [lindex $rows 0]]
save short.tsv [list $header [join [lrange [split [lindex $rows 0] "\t"] 0 end-1] "\t"] {*}[lrange $rows 1 end]]
save unknown_part.tsv [list $header [string map {input mirror} [lindex $rows 0]] {*}[lrange $rows 1 end]]
save negative_vsb.tsv [list $header [string map {"\t0.4100\t" "\t-0.4100\t"} [lindex $rows 0]] {*}[lrange $rows 1 end]]
save no_header.tsv $rows

# LISTING
# Device names cut at 21 characters, as ngspice lists them: the folding
# devices of booster_p end right after their instance names.
set devices {
    xbnp {xsense xsink_b xcasc_b xload_b xlcasc_b xsink_a}
    xbpp {xsense xsource_b xcasc_b xload_b xlcasc_b xsource_a}
}
set lines {}
foreach {level shift} {middle 0 low 0.01 high 0.02} {
    lappend lines "bazis case $level"
    set names {}
    set vds {}
    set id {}
    set vbs {}
    set index 0
    dict for {booster parts} $devices {
        foreach part $parts {
            incr index
            lappend names [string range "m.xamp.$booster.$part.msky130_fd_pr__nfet_01v8_lvt" 0 20]
            lappend vds [format %.3f [expr {0.1 * $index + $shift}]]
            lappend id [format %.3e [expr {($booster eq "xbnp" ? -1e-6 : 1e-6) * $index}]]
            lappend vbs [format %.3f [expr {-0.05 * $index}]]
        }
    }
    for {set first 0} {$first < [llength $names]} {incr first 4} {
        set last [expr {$first + 3}]
        lappend lines "     device [lrange $names $first $last]" "        vds [lrange $vds $first $last]" \
            "         id [lrange $id $first $last]" "        vbs [lrange $vbs $first $last]"
    }
}
lappend lines "bazis done"
save listing.txt $lines
