package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root bazis]
package require bazis

# Two of the thirteen lengths, the pair's and the one on the bin edge at
# 0.5 um, every VDS, VSB and VGS of them. The whole table takes one ngspice
# run of about five minutes.
test table-nfet_01v8_lvt-tt {nfet_01v8_lvt at tt regenerated at two lengths repeats the committed table} -body {
    set out [file join $root build gmid regenerated]
    file delete -force $out
    bazis::main [list gmid --device nfet_01v8_lvt --corner tt --lengths {0.15 0.5} --out $out \
        --work [file join $root build gmid regenerate]]
    bazis::gmid::compare_files [file join $root tests cases gmid nfet_01v8_lvt_tt.tsv] [file join $out nfet_01v8_lvt_tt.tsv] \
        1e-3 {0.15 0.5}
} -result 6360 -output "gmid nfet_01v8_lvt tt: 6360 rows*" -match glob

cleanupTests
