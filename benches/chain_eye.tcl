# EYE OF THE X1 CHAIN AT THE BEST PHASE (post step of bench x1_chain)
# The bench writes Y - Y_N of the 2nd, 4th and 8th X1 on a uniform time grid
# (chain_eye.txt, ngspice wrdata with one time column and vector names) and
# the pattern's timing (chain_pattern.txt, name = value).  For each cell and
# each phase of the bit on that grid, the eye is the least |Y - Y_N| at that
# phase over the bits of the second pattern; the figure is the greatest of
# these over the phases, divided by the cell's DC swing |Y - Y_N| at time 0.
# Run: tclsh benches/chain_eye.tcl FOLDER
# (signoff's post step passes none; it sets SIGNOFF_DIR)
source [file join [file dirname [file normalize [info script]]] figures.tcl]

namespace eval ::ectile::chain_eye {
    variable cells {2 4 8}
}

# Start of the second pattern and bit period in seconds, and its bit count.
proc ::ectile::chain_eye::pattern {text} {
    set pattern [dict create]
    foreach name {start period bits} {
        set value [::ectile::bench::figure $text $name]
        if {$value <= 0} {
            error "chain_eye: pattern $name is $value, not above zero"
        }
        dict set pattern $name $value
    }
    set bits [dict get $pattern bits]
    if {$bits != round($bits)} {
        error "chain_eye: pattern bits is $bits, not a whole number"
    }
    dict set pattern bits [expr {int(round($bits))}]
    return $pattern
}

# wrdata columns: the header line names them, then one row of numbers a point.
proc ::ectile::chain_eye::columns {text} {
    set lines [split [string trim $text] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        error "chain_eye: the first column is '[lindex $names 0]', not time"
    }
    set count [llength $names]
    set values [lrepeat $count {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            error "chain_eye: line $number has [llength $fields] fields, not $count"
        }
        set i 0
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field]
                    || [string match -nocase *inf* $field]} {
                error "chain_eye: line $number: '$field' is no number"
            }
            lset values $i end+1 $field
            incr i
        }
    }
    if {$number < 3} {
        error "chain_eye: fewer than two points"
    }
    set columns [dict create]
    foreach name $names column $values {
        if {[dict exists $columns $name]} {
            error "chain_eye: column $name appears twice"
        }
        dict set columns $name $column
    }
    return $columns
}

# Step of a grid that starts at zero; a point off the grid is an error.
proc ::ectile::chain_eye::step {times} {
    set step [expr {[lindex $times 1] - [lindex $times 0]}]
    if {[lindex $times 0] != 0 || $step <= 0} {
        error "chain_eye: the time grid does not start at zero with a positive step"
    }
    set i 0
    foreach t $times {
        if {abs($t - $i * $step) > 0.01 * $step} {
            error "chain_eye: point $i at $t is off the grid of $step"
        }
        incr i
    }
    return $step
}

# Count of grid steps in a time, which must lie on the grid.
proc ::ectile::chain_eye::steps {time step what} {
    set n [expr {round($time / $step)}]
    if {abs($time - $n * $step) > 0.01 * $step} {
        error "chain_eye: $what $time is not a whole number of grid steps of $step"
    }
    return [expr {int($n)}]
}

# Eye of one cell: {ratio phase_s dc_swing}.  Ties keep the earlier phase.
proc ::ectile::chain_eye::eye {times values pattern} {
    set step [step $times]
    set per_bit [steps [dict get $pattern period] $step "the bit period"]
    set first [steps [dict get $pattern start] $step "the pattern start"]
    set bits [dict get $pattern bits]
    set last [expr {$first + $bits * $per_bit - 1}]
    if {$last >= [llength $values]} {
        error "chain_eye: the data end at point [expr {[llength $values] - 1}], before the last sample at $last"
    }
    set dc [expr {abs([lindex $values 0])}]
    if {$dc == 0} {
        error "chain_eye: the DC swing at time zero is zero"
    }
    set best {}
    set best_phase {}
    for {set phase 0} {$phase < $per_bit} {incr phase} {
        set least {}
        for {set k 0} {$k < $bits} {incr k} {
            set here [expr {abs([lindex $values [expr {$first + $k * $per_bit + $phase}]])}]
            if {$least eq {} || $here < $least} {
                set least $here
            }
        }
        if {$best eq {} || $least > $best} {
            set best $least
            set best_phase $phase
        }
    }
    return [list [expr {$best / $dc}] [expr {$best_phase * $step}] $dc]
}

# Figure lines for every cell of the chain, from the bench's two files.
proc ::ectile::chain_eye::report {folder} {
    variable cells
    set pattern [pattern [::ectile::bench::slurp chain_eye [file join $folder chain_pattern.txt]]]
    set columns [columns [::ectile::bench::slurp chain_eye [file join $folder chain_eye.txt]]]
    set lines {}
    foreach cell $cells {
        if {![dict exists $columns eye$cell]} {
            error "chain_eye: chain_eye.txt has no column eye$cell"
        }
        lassign [eye [dict get $columns time] [dict get $columns eye$cell] $pattern] ratio phase dc
        lappend lines "eye_ratio_$cell = [format %.6g $ratio]"
        lappend lines "eye_phase_${cell}_ps = [format %.6g [expr {$phase * 1e12}]]"
        lappend lines "dc_swing_${cell}_v = [format %.6g $dc]"
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 1} {
        set folder [lindex $argv 0]
    } elseif {[llength $argv] == 0 && [info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        puts stderr "usage: tclsh benches/chain_eye.tcl FOLDER"
        exit 2
    }
    if {[catch {::ectile::chain_eye::report $folder} lines]} {
        puts stderr $lines
        exit 1
    }
    puts $lines
}
