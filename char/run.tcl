# RUNS
# Each job, one buffer at one corner, runs in its own folder under
# build/run/, one ngspice thread, and leaves the figures of every grid
# point and arc as name = value lines under "point sI_lJ" and "arc ARC".
# A failed measure, a missing or garbled figure, a missing point or an
# ngspice error stops the job with a message that names the deck and the
# point; nothing is read as zero.

source [file join [file dirname [file normalize [info script]]] deck.tcl]
source [file join [file dirname [file normalize [info script]]] .. benches figures.tcl]

namespace eval ::ectile::char {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # The figures that must be above zero.  A delay may be negative: with a
    # slow input edge the output can cross its middle first.
    variable positive {transition_rise transition_fall swing_rise swing_fall standing_current
        standing_current_high input_charge_rise input_charge_fall}
    # the most an output may lie from its settled level at the end of its
    # run, as a share of the swing
    variable most_residual 0.05
    # figures read back, by corner and cell
    variable read_back [dict create]
}

proc ::ectile::char::write_file {path text} {
    file mkdir [file dirname $path]
    set f [open $path.part w]
    puts -nonewline $f $text
    close $f
    file rename -force $path.part $path
}

# The figures of one arc at one point, as a dict.  Any fault names the place.
proc ::ectile::char::read_figures {place text} {
    variable positive
    variable most_residual
    set found [dict create]
    foreach name [figure_names] {
        if {[catch {::ectile::bench::figure $text $name} value]} {
            error "char: $place: $value"
        }
        if {$name in $positive && $value <= 0} {
            error "char: $place: $name is $value, and it must be above zero"
        }
        if {[string match residual_* $name] && ($value < 0 || $value > $most_residual)} {
            error "char: $place: $name is $value of the swing, outside 0 to $most_residual; the output had not settled"
        }
        dict set found $name $value
    }
    return $found
}

# The figures of every point and arc of one job's text, keyed by point
# name ARC_sI_lJ.  Lines are sorted by the "point" and "arc" lines above
# them; an error line names the point it falls in, and a text that does
# not end in "points done" was cut off.
proc ::ectile::char::read_output {deck text} {
    set point {}
    set arc {}
    set texts [dict create]
    set seen {}
    set done 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\M|failed} $line]} {
            set where [expr {$point eq {} ? "" : " point $point"}]
            error "char: deck $deck$where: bench output holds an error: [string trim $line]"
        }
        if {[regexp {^points done\s*$} $line]} {
            set done 1
            set arc {}
            continue
        }
        if {[regexp {^point (s\d+_l\d+)\s*$} $line -> point]} {
            if {$point in $seen} {
                error "char: deck $deck: point $point is printed twice"
            }
            lappend seen $point
            set arc {}
            continue
        }
        if {[regexp {^arc (\w+)\s*$} $line -> arc]} {
            if {$point eq {}} {
                error "char: deck $deck: arc $arc stands before any point"
            }
            arc_pins $arc
            set key ${arc}_$point
            if {[dict exists $texts $key]} {
                error "char: deck $deck: arc $arc of point $point is printed twice"
            }
            dict set texts $key {}
            continue
        }
        if {$arc ne {}} {
            dict append texts ${arc}_$point $line\n
        }
    }
    if {!$done} {
        error "char: deck $deck: the output is cut off before the run ended"
    }
    set found [dict create]
    foreach key [points] {
        lassign [parse_point $key] arc i j
        if {![dict exists $texts $key]} {
            error "char: deck $deck: no figures of arc $arc at point s${i}_l$j"
        }
        dict set found $key [read_figures "deck $deck point s${i}_l$j arc $arc" [dict get $texts $key]]
    }
    foreach key [dict keys $texts] {
        if {![dict exists $found $key]} {
            error "char: deck $deck: $key is no point of the grid"
        }
    }
    return $found
}

proc ::ectile::char::netlists {folder cell} {
    set found {}
    foreach name [list $cell ectile_bias] {
        set path [file join $folder $name.spice]
        if {![file exists $path]} {
            error "char: $path is missing; run signoff extract signoff/ectile.toml $name"
        }
        lappend found $path
    }
    return $found
}

proc ::ectile::char::load_farad {cell load_index} {
    return [expr {[lindex [grid load [drive_of $cell]] $load_index] * 1e-15}]
}

# One job: the deck of one buffer at one corner, run in its own folder on
# copies of the netlists in `extracted`, its figures written to output.
proc ::ectile::char::run_job {corner cell output extracted} {
    variable root
    drive_of $cell
    corner $corner vdd
    set folder [file join $root build run char_${corner}_$cell]
    file delete -force $folder
    file mkdir $folder
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    # Copies, since the cells are rebuilt under a running characterisation.
    set local {}
    foreach path [netlists $extracted $cell] {
        file copy -force $path $folder
        lappend local [file tail $path]
    }
    set deck [file join $folder deck.sp]
    write_file $deck [deck $corner $cell $local]
    set here [pwd]
    cd $folder
    set status [catch {exec env PDK=ihp-sg13g2 ngspice -b deck.sp 2>@1} text]
    cd $here
    write_file [file join $folder ngspice.out] $text
    if {$status} {
        error "char: deck $deck: ngspice exited with an error: [lindex [split $text \n] end]"
    }
    set values [read_output $deck $text]
    write_file $output [figures_text "$corner $cell, from $deck" $values]
    return $values
}

# The text a job leaves: the same point and arc lines as the deck prints.
proc ::ectile::char::figures_text {title values} {
    set lines [list "# $title"]
    set point {}
    foreach key [points] {
        lassign [parse_point $key] arc i j
        if {"s${i}_l$j" ne $point} {
            set point s${i}_l$j
            lappend lines "point $point"
        }
        lappend lines "arc $arc"
        dict for {name value} [dict get $values $key] {
            lappend lines "$name = $value"
        }
    }
    lappend lines "points done"
    return [join $lines \n]\n
}

# The figures a finished job left, read back with the same reader.
proc ::ectile::char::job_figures {corner cell} {
    variable root
    variable read_back
    if {![dict exists $read_back $corner $cell]} {
        set path [file join $root build char $corner $cell.out]
        if {![file exists $path]} {
            error "char: $path is missing; run make char"
        }
        set f [open $path]
        set text [read $f]
        close $f
        dict set read_back $corner $cell [read_output $path $text]
    }
    return [dict get $read_back $corner $cell]
}

# The figures of one arc at one grid point of a finished job.
proc ::ectile::char::point_figures {corner cell arc slew_index load_index} {
    return [dict get [job_figures $corner $cell] [point_name $arc $slew_index $load_index]]
}
