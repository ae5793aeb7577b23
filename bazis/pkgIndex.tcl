package ifneeded bazis 0.1 [list source [file join $dir bazis.tcl]]
