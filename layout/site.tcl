# SITE LEF
# Run: tclsh layout/site.tcl OUTPUT
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tech rules.tcl]
source [file join $root tech template.tcl]
source [file join $root layout lef.tcl]
if {[llength $argv] != 1} {
    puts stderr "usage: tclsh layout/site.tcl OUTPUT"
    exit 1
}
::ectile::rules::load
::ectile::template::build
::ectile::lef::site [lindex $argv 0]
