# Magic stays at its prompt after an error in a sourced script, so the
# build runs the cell's script under catch and leaves with a failing status.
set target $env(CELL)
set script [file join [file dirname [file normalize [info script]]] $target.tcl]
if {[catch {source $script} message]} {
    puts stderr "layout $target: $message"
    exit 1
}
load $target
if {[catch {gds write [file join $env(GDS_DIR) $target.gds]} message]} {
    puts stderr "layout $target: $message"
    exit 1
}
quit -noprompt
