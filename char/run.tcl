# RUNS
# Each job runs in its own folder under build/run/, one ngspice thread,
# and leaves its figures as name = value lines.  A failed measure, a
# missing or garbled figure, or an ngspice error stops the job with a
# message that names the deck; nothing is read as zero.

source [file join [file dirname [file normalize [info script]]] deck.tcl]
source [file join [file dirname [file normalize [info script]]] .. benches figures.tcl]

namespace eval ::ectile::char {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable figures {delay_rise delay_fall transition_rise transition_fall swing_rise swing_fall
        supply_charge_rise supply_charge_fall standing_current standing_current_high
        input_charge_rise input_charge_fall}
    # The figures that must be above zero.  A delay may be negative: with a
    # slow input edge the output can cross its middle first.
    variable positive {transition_rise transition_fall swing_rise swing_fall standing_current
        standing_current_high input_charge_rise input_charge_fall}
}

# The figures of one deck's output, as a dict.  Any fault names the deck.
proc ::ectile::char::read_output {deck text} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\M|failed} $line]} {
            error "char: deck $deck: bench output holds an error: [string trim $line]"
        }
    }
    if {![regexp {Note: Simulation executed} $text]} {
        error "char: deck $deck: the output is cut off before the run ended"
    }
    return [read_figures $deck $text]
}

proc ::ectile::char::read_figures {deck text} {
    variable figures
    variable positive
    set found [dict create]
    foreach name $figures {
        if {[catch {::ectile::bench::figure $text $name} value]} {
            error "char: deck $deck: $value"
        }
        if {$name in $positive && $value <= 0} {
            error "char: deck $deck: $name is $value, and it must be above zero"
        }
        dict set found $name $value
    }
    return $found
}

proc ::ectile::char::netlists {} {
    variable root
    set found {}
    foreach cell {ectile_cmlbuf_1 ectile_bias} {
        set path [file join $root build extracted $cell.spice]
        if {![file exists $path]} {
            error "char: $path is missing; run signoff extract signoff/ectile.toml $cell"
        }
        lappend found $path
    }
    return $found
}

proc ::ectile::char::load_farad {load_index} {
    return [expr {[lindex [grid load] $load_index] * 1e-15}]
}

proc ::ectile::char::run_job {corner job output} {
    variable root
    lassign [parse_job $job] arc slew_index load_index
    set folder [file join $root build run char_${corner}_$job]
    file delete -force $folder
    file mkdir $folder
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    # Copies, since the cells are rebuilt under a running characterisation.
    set local {}
    foreach path [netlists] {
        file copy -force $path $folder
        lappend local [file tail $path]
    }
    set deck [file join $folder deck.sp]
    set f [open $deck w]
    puts -nonewline $f [deck $corner $arc $slew_index $load_index [load_farad $load_index] $local]
    close $f
    set here [pwd]
    cd $folder
    set status [catch {exec env PDK=ihp-sg13g2 ngspice -b deck.sp 2>@1} text]
    cd $here
    set f [open [file join $folder ngspice.out] w]
    puts -nonewline $f $text
    close $f
    if {$status} {
        error "char: deck $deck: ngspice exited with an error: [lindex [split $text \n] end]"
    }
    set values [read_output $deck $text]
    set lines [list "# $corner $job, from $deck"]
    dict for {name value} $values {
        lappend lines "$name = $value"
    }
    file mkdir [file dirname $output]
    set f [open $output w]
    puts $f [join $lines \n]
    close $f
    return $values
}

# The figures a finished job left, read back with the same reader.
proc ::ectile::char::job_figures {corner job} {
    variable root
    set path [file join $root build char $corner $job.out]
    if {![file exists $path]} {
        error "char: $path is missing; run make lib"
    }
    set f [open $path]
    set text [read $f]
    close $f
    return [read_figures $path $text]
}
