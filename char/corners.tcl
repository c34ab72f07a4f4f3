# CORNERS AND GRID
# The corners of doc/characterisation.md, the buffers of the family, the
# index grid of every timing and power table, and the limits the grid must
# keep.  The Liberty writer holds the load axis of drive n to n to 8 n X1
# input loads, with the X1 pin capacitance measured at each corner.

source [file join [file dirname [file normalize [info script]]] .. sizing drives.tcl]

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
    # output load of the X1 on each of Y and Y_N, in fF; drive n takes n
    # times each, so every drive sees the same R C at the same index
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

# The load axis of drive n, in fF, covers n to 8 n X1 inputs of input_ff
# each.
proc ::ectile::char::check_loads {values input_ff {drive 1}} {
    variable least_top_load
    variable most_bottom_load
    check_axis load $values
    set bottom [expr {double([lindex $values 0]) / $input_ff}]
    set top [expr {double([lindex $values end]) / $input_ff}]
    set most [expr {$drive * $most_bottom_load}]
    set least [expr {$drive * $least_top_load}]
    if {$bottom > $most} {
        error "char: the load axis of drive $drive starts at [format %.3g $bottom] X1 inputs, above $most"
    }
    if {$top < $least} {
        error "char: the load axis of drive $drive ends at [format %.3g $top] X1 inputs, short of $least"
    }
    return $values
}

# The slew axis, or the load axis of one drive.
proc ::ectile::char::grid {axis {drive 1}} {
    variable slews
    variable loads
    switch -- $axis {
        slew {
            return [check_axis slew $slews]
        }
        load {
            return [check_axis load [lmap value $loads {format %.6g [expr {$drive * $value}]}]]
        }
    }
    error "char: no axis $axis"
}

# BUFFERS
# The buffers of the family, largest first, so that make starts the
# longest runs first.
proc ::ectile::char::buffers {} {
    return [lmap drive [lsort -integer -decreasing [::ectile::sizing::family drives]] {format ectile_cmlbuf_%d $drive}]
}

proc ::ectile::char::drive_of {cell} {
    if {![regexp {^ectile_cmlbuf_(\d+)$} $cell -> drive] || $drive ni [::ectile::sizing::family drives]} {
        error "char: $cell is no buffer of the family ([join [buffers] {, }])"
    }
    return $drive
}
