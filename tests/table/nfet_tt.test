package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root bazis]
package require bazis

test table-nfet_01v8_lvt-tt {nfet_01v8_lvt at tt regenerated repeats the committed table} -body {
    set out [file join $root build gmid regenerated]
    file delete -force $out
    bazis::main [list gmid --device nfet_01v8_lvt --corner tt --out $out --work [file join $root build gmid regenerate]]
    bazis::gmid::compare_files [file join $root tests cases gmid nfet_01v8_lvt_tt.tsv] [file join $out nfet_01v8_lvt_tt.tsv]
} -result 22230 -output "gmid nfet_01v8_lvt tt: 22230 rows*" -match glob

cleanupTests
