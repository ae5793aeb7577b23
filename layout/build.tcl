# Magic stays at its prompt after an error in a sourced script, so the
# build runs the cell's script under catch and leaves with a failing status.
set target $env(CELL)
set script [file join [file dirname [file normalize [info script]]] $target.tcl]
set output [file join $env(GDS_DIR) $target.gds]
file delete -force $output
if {[catch {source $script} message]} {
    puts stderr "layout $target: $message"
    exit 1
}

# The kit's generated cells live only in memory, so each one without a file
# is saved beside the build, where the level above reads them. A cell read
# from a file is left alone, since the level above would write it back
# without the parameters the kit drew it from.
foreach built [cellname list allcells] {
    if {![file exists $built.mag]} {
        load $built
        save $built
    }
}
load $target
if {[catch {gds write $output} message] || ![file exists $output] || [file size $output] == 0} {
    puts stderr "layout $target: no GDS written"
    file delete -force $output
    exit 1
}
quit -noprompt
