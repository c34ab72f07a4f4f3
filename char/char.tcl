# CHARACTERISER
#   tclsh char/char.tcl jobs                   every job of one corner, a buffer each
#   tclsh char/char.tcl run CORNER CELL OUT EXTRACTED
#                                              one deck on the netlists in EXTRACTED,
#                                              its figures to OUT
#   tclsh char/char.tcl liberty CORNER OUT     the library of one corner, checked
#   tclsh char/char.tcl check LIB              transition coverage of one library
#   tclsh char/char.tcl verilog LIB CELL OUT   one cell's Verilog from a library

set here [file dirname [file normalize [info script]]]
source [file join $here liberty.tcl]
source [file join $here verilog.tcl]

proc ::ectile::char::main {words} {
    switch -- [lindex $words 0] {
        jobs {
            puts [join [jobs] " "]
        }
        corners {
            puts [join [corner_names] " "]
        }
        grid {
            puts "[llength [grid slew]] slews x [llength [grid load]] loads x [llength [dict keys $::ectile::char::arcs]] arcs x [llength [buffers]] buffers"
        }
        lib_name {
            puts [corner [lindex $words 1] lib]
        }
        run {
            if {[llength $words] != 5} {
                error "usage: tclsh char/char.tcl run CORNER CELL OUT EXTRACTED"
            }
            lassign [lrange $words 1 end] corner cell output extracted
            run_job $corner $cell $output $extracted
        }
        liberty {
            # Checked before it is written, so make never keeps a library that fails.
            lassign [lrange $words 1 end] corner output
            set text [liberty $corner]
            set found [check_transitions $text]
            write_file $output $text
            puts [coverage_line $found]
        }
        check {
            puts [coverage_line [check_transitions [read_text [lindex $words 1]]]]
        }
        verilog {
            lassign [lrange $words 1 end] lib cell output
            write_file $output [verilog $lib $cell]
        }
        default {
            error "usage: tclsh char/char.tcl jobs|corners|lib_name|run|liberty|check|verilog ..."
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::ectile::char::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
