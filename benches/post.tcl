set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root bazis]
package require bazis

foreach name {SIGNOFF_DIR SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        puts stderr "post: $name is not set"
        exit 1
    }
}
if {[catch {bazis::bench::post [lindex $argv 0] [file join $env(SIGNOFF_DIR) run.log] $env(SIGNOFF_TEMP)} message]} {
    puts stderr $message
    exit 1
}
