set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root bazis]
package require bazis

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "common: SIGNOFF_DIR is not set"
    exit 1
}
if {[catch {bazis::bench::check_common [file join $env(SIGNOFF_DIR) run.log]} message]} {
    puts stderr $message
    exit 1
}
