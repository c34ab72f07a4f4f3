# TECH/TIE_REACH.PY FROM A TEST
# Sourced by the suites that run it.  Returns the exit code, the
# far_portions count and the far lines; a run that does not start or dies
# returns "error" and its output.
set tie_reach_root [file dirname [file dirname [file normalize [info script]]]]

proc tie_reach {path {top ""}} {
    set command [list klayout -zz -r [file join $::tie_reach_root tech tie_reach.py] -rd gds=$path]
    if {$top ne ""} {
        lappend command -rd top=$top
    }
    set code 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            return [list error $output]
        }
        set code [lindex [dict get $options -errorcode] 2]
    }
    set portions ""
    regexp -line {^far_portions = (\d+)$} $output -> portions
    return [list $code $portions [regexp -all -inline -line {^far = .*$} $output]]
}
