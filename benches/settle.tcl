set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root bazis]
package require bazis

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "settle: SIGNOFF_DIR is not set"
    exit 1
}
set log [file join $env(SIGNOFF_DIR) run.log]
if {[catch {
    bazis::bench::check_common $log
    lassign [bazis::bench::settle_error [bazis::bench::settle_figures $log]] worst where
    puts "error_pct = $worst"
} message]} {
    puts stderr $message
    exit 1
}
