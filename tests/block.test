package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tech rules.tcl]
source [file join $root tech template.tcl]
source [file join $root tech invariants.tcl]
source [file join $root block plan.tcl]
::ectile::rules::load
::ectile::template::build

set t ::ectile::template::get
set x1_width [lindex [dict get [::ectile::invariants::read_lef [file join $root lef ectile_cmlbuf_1.lef]] size] 0]
set reach [::ectile::block::tap_reach [$t max_cells_between_taps] $x1_width]

proc x1s {count} {
    global x1_width
    return [lrepeat $count $x1_width]
}

# TAP REACH
test block-1.1 {reach is the template's X1 count times the X1 width} {
    set reach
} 43.2

test block-1.2 {a missing X1 width fails} -body {
    ::ectile::block::tap_reach [$t max_cells_between_taps] ""
} -returnCodes error -match glob -result {*X1 width*}

test block-1.3 {a count of no X1 fails} -body {
    ::ectile::block::tap_reach 0 $x1_width
} -returnCodes error -match glob -result {*whole number above 0*}

# REACH WIDTH
set bias_width [lindex [dict get [::ectile::invariants::read_lef [file join $root lef ectile_bias.lef]] size] 0]

test block-1.4 {the bias cell uses three X1 widths of the reach, an X1 its own width} {
    list [format %.3f [::ectile::block::reach_width ectile_bias $bias_width $x1_width]] \
        [format %.3f [::ectile::block::reach_width ectile_cmlbuf_1 $x1_width $x1_width]]
} {21.600 7.200}

test block-1.5 {the bias cell's X1 count is the template's count less the array's} {
    set f [open [file join $root layout array.py]]
    set text [read $f]
    close $f
    if {![regexp {\nARRAYS = \{"ectile_array_(\d+)": (\d+)\}} $text -> named count] || $named != $count} {
        error "layout/array.py: no ARRAYS line of one array named after its X1 count"
    }
    expr {[$t max_cells_between_taps] - $count}
} [dict get $::ectile::block::reach_x1s ectile_bias]

test block-1.6 {a garbled cell width fails} -body {
    ::ectile::block::reach_width ectile_bias "7.2 ;" $x1_width
} -returnCodes error -match glob -result {*cell width*}

# TAP SLOTS
proc block_row {count} {
    global bias_width x1_width
    return [list [::ectile::block::reach_width ectile_bias $bias_width $x1_width] {*}[x1s $count]]
}

test block-2.1 {the block's row, bias and three X1, needs taps at its ends only} {
    ::ectile::block::tap_slots [block_row 3] $reach
} {0 4}

test block-2.2 {six X1 at the reach need no inner tap} {
    ::ectile::block::tap_slots [x1s 6] $reach
} {0 6}

test block-2.3 {seven X1, one past the reach, take a tap before the seventh} {
    ::ectile::block::tap_slots [x1s 7] $reach
} {0 6 7}

test block-2.4 {the bias and four X1, one past the reach, take a tap before the fourth X1} {
    ::ectile::block::tap_slots [block_row 4] $reach
} {0 4 5}

test block-2.5 {the bias at its drawn width would take an inner tap} {
    ::ectile::block::tap_slots [list $bias_width {*}[x1s 3]] $reach
} {0 3 4}

test block-2.6 {a row with no cells fails} -body {
    ::ectile::block::tap_slots {} $reach
} -returnCodes error -match glob -result {*no cells*}

test block-2.7 {a garbled width fails} -body {
    ::ectile::block::tap_slots {7.20 x} $reach
} -returnCodes error -match glob -result {*cell width*}

test block-2.8 {a cell wider than the reach fails} -body {
    ::ectile::block::tap_slots {43.21} $reach
} -returnCodes error -match glob -result {*wider than the tap reach*}

# STRAP PLAN
# The last test width that one pair can serve is 18.40 um: the first strap
# at 8.40 um and the second at 9.84 um, both within 10 um of their ends.
proc plan {width} {
    global t
    ::ectile::block::strap_plan $width [$t strap_pitch] [$t pitch] [$t m2_offset] 0.80 0.24
}

test block-3.1 {the block's row takes three pairs 15.84 um apart, on Metal4 tracks} {
    plan 48.00
} {3 15.840 7.440 8.880}

test block-3.2 {one pair serves a row of 18.40 um} {
    lindex [plan 18.40] 0
} 1

test block-3.3 {a row of 18.41 um takes a second pair} {
    lindex [plan 18.41] 0
} 2

test block-3.4 {a missing budget fails} -body {
    ::ectile::block::strap_plan 32.64 "" 0.48 0.24 0.80 0.24
} -returnCodes error -match glob -result {*strap budget*}

# STRAP CHECK
test block-4.1 {straps 20 um apart pass, in either order} {
    list [::ectile::block::strap_check VDD {4.0 24.0} 28.0 20] \
        [::ectile::block::strap_check VDD {24.0 4.0} 28.0 20]
} {2 2}

test block-4.2 {straps 20.01 um apart fail} -body {
    ::ectile::block::strap_check VDD {4.0 24.01} 28.0 20
} -returnCodes error -match glob -result {*more than 20 um apart*}

test block-4.3 {a rail end 10.01 um from its strap fails, at either end} {
    list [catch {::ectile::block::strap_check VSS {10.01 20.0} 28.0 20}] \
        [catch {::ectile::block::strap_check VSS {4.0 17.99} 28.0 20}]
} {1 1}

test block-4.4 {a net with no strap fails} -body {
    ::ectile::block::strap_check VSS {} 28.0 20
} -returnCodes error -match glob -result {*no strap*}

# STRAP WIDTH
# Two rows at the budget over 20 um carry 1.6 mA, 0.8 um of Metal4 at
# 2 mA/um, which is the rail width.
test block-5.1 {two rows at the budget take the rail width} {
    ::ectile::block::strap_width 2 [$t row_budget_ma_per_um] [$t strap_pitch] 2 [$t rail_width]
} 0.80

test block-5.2 {a row budget just past it widens the strap} {
    ::ectile::block::strap_width 2 0.0401 [$t strap_pitch] 2 [$t rail_width]
} 0.81

test block-5.3 {a garbled current density fails} -body {
    ::ectile::block::strap_width 2 [$t row_budget_ma_per_um] [$t strap_pitch] "1 ;" [$t rail_width]
} -returnCodes error -match glob -result {*current density*}

cleanupTests
