set here [file dirname [file normalize [info script]]]

proc save {name lines} {
    set channel [open [file join $::here $name] w]
    puts $channel [join $lines "\n"]
    close $channel
}

# LISTINGS
# Four devices whose powers add up to the total: 3, 4, 12 and 0 mV, 13 mV
# in all, with the parts that ngspice lists under a device as well.
set model msky130_fd_pr__nfet_01v8_lvt
set devices [list \
    m.xstage.xamp.xp1.$model 3e-3 \
    m.xstage.xamp.xbnp.xsink_b.$model 4e-3 \
    m.xstage.xamp.xbnn.xsink_a.$model 12e-3 \
    m.xstage.xgates.xshort.xn.$model 0]
proc listing {total devices {tail {"bazis done"}}} {
    set lines [list "Note: the noise analysis" "bazis listing" "inoise_total = 1.0" "onoise_total = $total"]
    foreach {name value} $devices {
        lappend lines "onoise_total.$name = $value" "onoise_total.$name.id = $value" "onoise_total.$name.1overf = 1e-9"
    }
    return [concat $lines $tail]
}
save good.txt [listing 13e-3 $devices]
save unknown.txt [listing 13e-3 [concat $devices [list m.xstage.xother.x1.$model 0]]]
save short_total.txt [listing 12.9e-3 $devices]
save no_total.txt [lsearch -all -inline -not -glob [listing 13e-3 $devices] "onoise_total = *"]
save garbled.txt [listing 13e-3 [lreplace $devices 7 7 nan]]
save cut.txt [listing 13e-3 $devices {}]
save no_device.txt [listing 13e-3 {}]
save not_stage.txt [listing 13e-3 [concat $devices [list m.xbench.x1.$model 0]]]
