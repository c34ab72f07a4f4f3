# CORNERS AND GRID
# The corners of doc/characterisation.md, the index grid of every timing
# and power table, and the limits the grid must keep.  The Liberty writer
# holds the load axis to one to eight X1 input loads, with the X1 pin
# capacitance measured at each corner.

source [file join [file dirname [file normalize [info script]]] .. sizing x1.tcl]

namespace eval ::ectile::char {
    variable corners [dict create \
        tt {mos mos_tt res res_typ vdd 1.2 temp 25 lib ectile_typ_1p20V_25C} \
        ss {mos mos_ss res res_wcs vdd 1.08 temp 125 lib ectile_slow_1p08V_125C}]

    # input transition, 20 to 80 % of the swing, in ps
    # The top is set by a chain at full load, each output edge the next
    # cell's input.  The output edge follows a slow input at about 0.8 of
    # its transition plus a part set by the load resistor and the load, so
    # the chain settles near 320 ps at tt and 370 ps at ss, and the table
    # of an axis ending at T stays inside it while that part is below about
    # 0.2 T.  An 800 ps top holds twice today's part at ss, room for the
    # resized X1's larger load resistor; check_transitions holds every
    # library to it.  An 800 ps edge ramps for 1.33 ns of the deck's 3 ns
    # hold (deck.tcl stops at half).  20 ps stays index 2, where the
    # Verilog delays and the pin capacitance are read.
    variable slews {5 10 20 40 80 160 360 800}
    # output load on each of Y and Y_N, in fF
    variable loads {2.5 5 10 20 40 60}

    # GRID LIMITS
    variable most_points 8
    variable least_points 3
    variable widest_step 2.5
    variable least_top_load 8
    variable most_bottom_load 1
}

proc ::ectile::char::corner {name key} {
    variable corners
    if {![dict exists $corners $name]} {
        error "char: no corner $name; the corners are [dict keys $corners]"
    }
    return [dict get $corners $name $key]
}

proc ::ectile::char::corner_names {} {
    variable corners
    return [dict keys $corners]
}

# One axis of a table: rising, positive, neither too short nor too long,
# and no step wider than widest_step times the one below it, so that
# linear interpolation between points holds within the arcs bound.
proc ::ectile::char::check_axis {name values} {
    variable most_points
    variable least_points
    variable widest_step
    set count [llength $values]
    if {$count < $least_points} {
        error "char: the $name axis has $count points; it needs at least $least_points"
    }
    if {$count > $most_points} {
        error "char: the $name axis has $count points; it may have at most $most_points"
    }
    set last {}
    foreach value $values {
        if {![string is double -strict $value] || $value <= 0} {
            error "char: the $name axis holds $value; every point must be a number above zero"
        }
        if {$last ne {}} {
            if {$value <= $last} {
                error "char: the $name axis does not rise at $value"
            }
            if {$value > $widest_step * $last} {
                error "char: the $name axis steps from $last to $value, more than $widest_step times"
            }
        }
        set last $value
    }
    return $values
}

# The load axis, in fF, covers one to eight X1 inputs of input_ff each.
proc ::ectile::char::check_loads {values input_ff} {
    variable least_top_load
    variable most_bottom_load
    check_axis load $values
    set bottom [expr {[lindex $values 0] / $input_ff}]
    set top [expr {[lindex $values end] / $input_ff}]
    if {$bottom > $most_bottom_load} {
        error "char: the load axis starts at [format %.3g $bottom] X1 inputs, above $most_bottom_load"
    }
    if {$top < $least_top_load} {
        error "char: the load axis ends at [format %.3g $top] X1 inputs, short of $least_top_load"
    }
    return $values
}

proc ::ectile::char::grid {axis} {
    variable slews
    variable loads
    switch -- $axis {
        slew {
            return [check_axis slew $slews]
        }
        load {
            return [check_axis load $loads]
        }
    }
    error "char: no axis $axis"
}
