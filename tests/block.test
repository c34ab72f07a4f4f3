package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tech rules.tcl]
source [file join $root tech template.tcl]
source [file join $root tech invariants.tcl]
source [file join $root sizing cells.tcl]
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
} 36.0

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

test block-1.5 {the bias cell's X1 count is the template's count less the array's span} {
    set f [open [file join $root layout array.py]]
    set text [read $f]
    close $f
    if {![regexp {\nSPAN = (\d+)\n} $text -> count]} {
        error "layout/array.py: no SPAN line"
    }
    expr {[$t max_cells_between_taps] - $count}
} [dict get $::ectile::block::reach_x1s ectile_bias]

test block-1.6 {a garbled cell width fails} -body {
    ::ectile::block::reach_width ectile_bias "7.2 ;" $x1_width
} -returnCodes error -match glob -result {*cell width*}

# The drawn widths of the row cells, from the SIZE line of their LEF.
# Read here rather than by ::ectile::invariants::read_lef, whose pin
# pattern takes seconds on the X4 and X8 views.
proc lef_width {master} {
    global root
    set f [open [file join $root lef $master.lef]]
    set text [read $f]
    close $f
    if {![regexp {\n\s*SIZE\s+(\S+)\s+BY\s+\S+\s*;} $text -> width]} {
        error "lef/$master.lef: no SIZE"
    }
    return $width
}
set widths [dict create]
foreach master {ectile_tap ectile_bias ectile_cmlbuf_1 ectile_cmlbuf_2 ectile_cmlbuf_4 ectile_cmlbuf_8} {
    dict set widths $master [lef_width $master]
}
proc drawn {master} {
    global widths
    return [dict get $widths $master]
}
proc reach_of {master} {
    global x1_width
    return [::ectile::block::reach_width $master [drawn $master] $x1_width]
}

test block-1.7 {the X8, wider than the reach, uses all of it; the X2 and X4 their own widths} {
    list [drawn ectile_cmlbuf_8] [format %.3f [reach_of ectile_cmlbuf_8]] \
        [format %.3f [reach_of ectile_cmlbuf_2]] [format %.3f [reach_of ectile_cmlbuf_4]]
} {44.160 36.000 14.400 28.320}

test block-1.8 {the X8's X1 count is the template's whole count} {
    dict get $::ectile::block::reach_x1s ectile_cmlbuf_8
} [$t max_cells_between_taps]

test block-1.9 {a missing X1 width fails for the X8} -body {
    ::ectile::block::reach_width ectile_cmlbuf_8 [drawn ectile_cmlbuf_8] ""
} -returnCodes error -match glob -result {*X1 width*}

# TAP SLOTS
proc block_row {count} {
    global bias_width x1_width
    return [list [::ectile::block::reach_width ectile_bias $bias_width $x1_width] {*}[x1s $count]]
}

test block-2.1 {the bias and two X1 need taps at their ends only} {
    ::ectile::block::tap_slots [block_row 2] $reach
} {0 3}

test block-2.2 {five X1 at the reach need no inner tap} {
    ::ectile::block::tap_slots [x1s 5] $reach
} {0 5}

test block-2.3 {six X1, one past the reach, take a tap before the sixth} {
    ::ectile::block::tap_slots [x1s 6] $reach
} {0 5 6}

test block-2.4 {the bias and three X1, one past the reach, take a tap before the third X1} {
    ::ectile::block::tap_slots [block_row 3] $reach
} {0 3 4}

test block-2.5 {the bias at its drawn width would take an inner tap} {
    ::ectile::block::tap_slots [list $bias_width {*}[x1s 2]] $reach
} {0 2 3}

test block-2.6 {a row with no cells fails} -body {
    ::ectile::block::tap_slots {} $reach
} -returnCodes error -match glob -result {*no cells*}

test block-2.7 {a garbled width fails} -body {
    ::ectile::block::tap_slots {7.20 x} $reach
} -returnCodes error -match glob -result {*cell width*}

test block-2.8 {a cell wider than the reach fails} -body {
    ::ectile::block::tap_slots {36.01} $reach
} -returnCodes error -match glob -result {*wider than the tap reach*}

test block-2.9 {the X8 alone fills a span} {
    ::ectile::block::tap_slots [list [reach_of ectile_cmlbuf_8]] $reach
} {0 1}

test block-2.10 {an X1 beside the X8 takes a tap between them, in both orders} {
    list [::ectile::block::tap_slots [list [reach_of ectile_cmlbuf_1] [reach_of ectile_cmlbuf_8]] $reach] \
        [::ectile::block::tap_slots [list [reach_of ectile_cmlbuf_8] [reach_of ectile_cmlbuf_1]] $reach]
} {{0 1 2} {0 1 2}}

test block-2.11 {the X8 at its drawn width fails as wider than the reach} -body {
    ::ectile::block::tap_slots [list [drawn ectile_cmlbuf_8]] $reach
} -returnCodes error -match glob -result {*wider than the tap reach*}

test block-2.12 {X4 and X2 pass the reach and take a tap between them; an X1 joins the X2, in both orders} {
    list [::ectile::block::tap_slots [list [reach_of ectile_cmlbuf_4] [reach_of ectile_cmlbuf_2]] $reach] \
        [::ectile::block::tap_slots [list [reach_of ectile_cmlbuf_4] [reach_of ectile_cmlbuf_2] $x1_width] $reach] \
        [::ectile::block::tap_slots [list $x1_width [reach_of ectile_cmlbuf_2] [reach_of ectile_cmlbuf_4]] $reach]
} {{0 1 2} {0 1 3} {0 2 3}}

test block-2.13 {the bias with an X4 takes a tap between them, in both orders} {
    list [::ectile::block::tap_slots [list [reach_of ectile_bias] [reach_of ectile_cmlbuf_4]] $reach] \
        [::ectile::block::tap_slots [list [reach_of ectile_cmlbuf_4] [reach_of ectile_bias]] $reach]
} {{0 1 2} {0 1 2}}

test block-2.14 {X1 before the bias take a tap between them, as the bias starts a span} {
    list [::ectile::block::tap_slots [list $x1_width [reach_of ectile_bias] $x1_width] $reach {1}] \
        [::ectile::block::tap_slots [list $x1_width $x1_width [reach_of ectile_bias]] $reach {2}]
} {{0 1 3} {0 2 3}}

test block-2.15 {the bias first in a row takes no second tap} {
    ::ectile::block::tap_slots [block_row 2] $reach {0}
} {0 3}

# STRAP PLAN
# Tracks lie at 0.24 + k 0.48 um; straps of 0.80 um with a gap of 0.24 um
# keep three tracks (1.44 um) between centres.  No cell takes a strap of
# its own: the rails carry every cell's current (tests/template.test 7.*).
proc plan {width} {
    global t
    ::ectile::block::strap_plan $width [$t strap_pitch] [$t pitch] [$t m2_offset] 0.80 0.24
}

test block-3.1 {a row of 24 um takes two straps of each net, the nets apart} {
    plan 24.0
} {VDD {4.560 19.440} VSS {6.000 20.880} separation 1.440}

test block-3.2 {a row of 48 um takes each net's straps at most 20 um apart} {
    set result [plan 48.0]
    list [::ectile::block::strap_check VDD [dict get $result VDD] 48.0 20] \
        [::ectile::block::strap_check VSS [dict get $result VSS] 48.0 20]
} {3 3}

test block-3.3 {a missing budget fails} -body {
    ::ectile::block::strap_plan 32.64 "" 0.48 0.24 0.80 0.24
} -returnCodes error -match glob -result {*strap budget*}

test block-3.4 {a garbled track offset fails} -body {
    ::ectile::block::strap_plan 32.64 20 0.48 0.5x 0.80 0.24
} -returnCodes error -match glob -result {*track offset*}

test block-3.5 {a row too narrow for a strap fails} -body {
    plan 0.5
} -returnCodes error -match glob -result {*holds no strap*}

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
# 2 mA/um; the template's strap of 1.76 um holds four cut columns.
test block-5.1 {two rows at the budget take the template's strap} {
    ::ectile::block::strap_width 2 [$t row_budget_ma_per_um] [$t strap_pitch] 2 [$t strap_width]
} 1.76

test block-5.2 {a budget just past the least width widens the strap} {
    list [::ectile::block::strap_width 2 [$t row_budget_ma_per_um] [$t strap_pitch] 2 0.80] \
        [::ectile::block::strap_width 2 0.0401 [$t strap_pitch] 2 0.80]
} {0.80 0.81}

test block-5.3 {a garbled current density fails} -body {
    ::ectile::block::strap_width 2 [$t row_budget_ma_per_um] [$t strap_pitch] "1 ;" [$t strap_width]
} -returnCodes error -match glob -result {*current density*}

# ROW PLAN
set netlist [::ectile::block::netlist_cells [file join $root block ectile_block.v]]

proc row_plan {rows masters} {
    global widths reach x1_width
    ::ectile::block::row_plan $rows $masters $widths ectile_tap $reach $x1_width
}

proc row_length {sequence} {
    global netlist
    set length 0.0
    foreach name $sequence {
        set length [expr {$length + [drawn [dict get $netlist $name]]}]
    }
    return [format %.3f $length]
}

test block-6.1 {the block's rows take the netlist's taps, five a row} {
    row_plan $::ectile::block::rows $netlist
} {{r0_tap0 r0_bias r0_buf0 r0_tap1 r0_buf1 r0_tap2 r0_buf2 r0_tap3 r0_buf3 r0_tap4} {r1_tap0 r1_buf7 r1_tap1 r1_buf6 r1_tap2 r1_bias r1_buf5 r1_tap3 r1_buf4 r1_tap4}}

test block-6.2 {the block's rows are of equal length, as abutted rows with no fill must be} {
    lsort -unique [lmap sequence [row_plan $::ectile::block::rows $netlist] {row_length $sequence}]
} 123.360

test block-6.3 {the block uses every row cell} {
    lsort -unique [dict values $netlist]
} {ectile_bias ectile_cmlbuf_1 ectile_cmlbuf_2 ectile_cmlbuf_4 ectile_cmlbuf_8 ectile_tap}

test block-6.4 {a tap that the reach does not ask for fails} -body {
    row_plan $::ectile::block::rows [dict replace $netlist r0_tap5 ectile_tap]
} -returnCodes error -match glob -result {*r0_tap5 is in no row*}

test block-6.5 {a tap missing from the netlist fails} -body {
    row_plan $::ectile::block::rows [dict remove $netlist r1_tap2]
} -returnCodes error -match glob -result {*no instance r1_tap2*}

test block-6.6 {a row cell in a tap slot's name fails} -body {
    row_plan $::ectile::block::rows [dict replace $netlist r0_tap1 ectile_cmlbuf_1]
} -returnCodes error -match glob -result {*r0_tap1 is no ectile_tap*}

test block-6.7 {a row member missing from the netlist fails} -body {
    row_plan {{r0_bias r0_buf0 r0_buf9}} $netlist
} -returnCodes error -match glob -result {*no instance r0_buf9*}

test block-6.8 {a master with no width fails} -body {
    ::ectile::block::row_plan {{r0_bias}} {r0_tap0 ectile_tap r0_tap1 ectile_tap r0_bias ectile_bias} \
        {ectile_tap 0.96} ectile_tap $reach $x1_width
} -returnCodes error -match glob -result {*no width for ectile_bias*}

test block-6.9 {an instance named in two rows fails} -body {
    row_plan {{r0_buf0} {r0_buf0}} {r0_tap0 ectile_tap r0_tap1 ectile_tap r1_tap0 ectile_tap r1_tap1 ectile_tap r0_buf0 ectile_cmlbuf_1}
} -returnCodes error -match glob -result {*two places*}

test block-6.10 {a tap listed as a row member fails} -body {
    row_plan {{r0_tap0 r0_bias}} $netlist
} -returnCodes error -match glob -result {*r0_tap0 is a ectile_tap in row 0*}

test block-6.11 {no rows fail} -body {
    row_plan {} $netlist
} -returnCodes error -match glob -result {*no rows*}

test block-6.12 {a row plan puts a tap before the bias after an X1} {
    row_plan {{r0_buf0 r0_bias}} {r0_tap0 ectile_tap r0_tap1 ectile_tap r0_tap2 ectile_tap r0_buf0 ectile_cmlbuf_1 r0_bias ectile_bias}
} {{r0_tap0 r0_buf0 r0_tap1 r0_bias r0_tap2}}

# NETLIST CELLS
test block-7.1 {the netlist reader gives each instance its master} {
    list [dict size $netlist] [dict get $netlist r1_buf7] [dict get $netlist r0_tap3]
} {20 ectile_cmlbuf_8 ectile_tap}

test block-7.2 {a missing netlist fails} -body {
    ::ectile::block::netlist_cells [file join $root tests cases block nofile.v]
} -returnCodes error -match glob -result {*cannot read*}

test block-7.3 {a garbled instance line fails} -body {
    ::ectile::block::netlist_cells [file join $root tests cases block garbled.v]
} -returnCodes error -match glob -result {*unread line*}

test block-7.4 {an instance named twice fails} -body {
    ::ectile::block::netlist_cells [file join $root tests cases block twice.v]
} -returnCodes error -match glob -result {*r0_tap0 twice*}

test block-7.5 {a netlist with no instance fails} -body {
    ::ectile::block::netlist_cells [file join $root tests cases block empty.v]
} -returnCodes error -match glob -result {*no module with instances*}

# VIA STACKS
# Four cuts a level at 0.4 mA a cut carry 1.6 mA.
set per_cut {Via1 0.4 Via2 0.4 Via3 0.4}
set four {Via1 4 Via2 4 Via3 4}

test block-8.1 {a stack at its cuts' current passes} {
    ::ectile::block::via_check {{1 2.160 1.6}} [dict create "1 2.160" $four] $per_cut
} {}

test block-8.2 {a stack just past its cuts' current fails} {
    ::ectile::block::via_check {{1 2.160 1.601}} [dict create "1 2.160" $four] $per_cut
} {{the via stack at 2.160 um on rail 1 carries 1.601 mA on 4 cuts a level, over their 1.600 mA}}

test block-8.3 {the stack's weakest level counts, whichever level it is} {
    lmap cuts {{Via1 3 Via2 4 Via3 4} {Via1 4 Via2 4 Via3 3}} {
        lassign [lindex [::ectile::block::via_stacks {{1 2.160 1.0}} [dict create "1 2.160" $cuts] $per_cut] 0] \
            rail x current count capacity
        list $count [format %.3f $capacity]
    }
} {{3 1.200} {3 1.200}}

test block-8.4 {a crossing with no via fails, even with no current} {
    ::ectile::block::via_check {{2 6.000 0.0}} [dict create "1 2.160" $four] $per_cut
} {{the strap at 6.000 um has no via stack on rail 2}}

test block-8.5 {a garbled current fails} -body {
    ::ectile::block::via_check {{1 2.160 0.9x}} [dict create "1 2.160" $four] $per_cut
} -returnCodes error -match glob -result {*current "0.9x"*}

test block-8.6 {a missing cut current fails} -body {
    ::ectile::block::via_check {{1 2.160 0.9}} [dict create "1 2.160" $four] {Via1 0.4 Via2 ""}
} -returnCodes error -match glob -result {*a cut of Via2*}

# THE BLOCK'S RAILS AT ITS STRAPS
# The block's rows as block/flow.tcl places them, each cell's feeds and
# vias from its .mag and its current from sizing/cells.tcl; straps of the
# template's width at the block's plan, which answers to no cell.
set cells [dict create]
foreach master [dict keys $widths] {
    dict set cells $master [::ectile::invariants::rail_cell $master [file join $root build mag $master.mag]]
}
set placed [::ectile::block::placed_rows [row_plan $::ectile::block::rows $netlist] $netlist $widths]
set strap [$t strap_width]
set row_width [lindex [lmap sequence [row_plan $::ectile::block::rows $netlist] {row_length $sequence}] 0]
set block_plan [::ectile::block::strap_plan $row_width [$t strap_pitch] [$t pitch] \
    [$t m2_offset] $strap [::ectile::rules::get M4.e]]

proc rail_rows {placed} {
    global cells
    return [lmap row $placed {
        lmap cell $row {
            lassign $cell master x orient
            list [dict get $cells $master] $x $orient
        }
    }]
}

# The plan with one strap of a net removed.
proc removed {net at} {
    global block_plan
    set straps [dict get $block_plan $net]
    set index [lsearch -exact $straps $at]
    if {$index < 0} {
        error "no $net strap at $at"
    }
    return [dict replace $block_plan $net [lreplace $straps $index $index]]
}

proc rail_problems {plan} {
    global placed strap
    ::ectile::invariants::rail_straps_check [rail_rows $placed] $plan $strap
}

test block-9.1 {the block's straps, each net's at most 20 um apart and none on a cell's entry} {
    list [dict get $block_plan VDD] [dict get $block_plan VSS]
} {{7.920 25.680 43.440 61.200 79.440 97.200 115.440} {5.520 21.360 37.200 53.040 68.880 85.200 101.040 117.840}}

test block-9.2 {the block's two rows keep every rail within its limits at its own straps, inputs held} {
    rail_problems $block_plan
} {}

test block-9.3 {the block's rail figures: the most in each layer and a strap's via cut, and rise} {
    lmap figures [::ectile::invariants::rail_straps_figures [rail_rows $placed] $block_plan $strap] {
        set summary [dict get $figures summary]
        list [dict get $figures net] {*}[lmap key {Metal1 Metal2 Metal3 via3_strap spread_mv} {dict get $summary $key}]
    }
} {{VSS 0.150 0.098 0.199 0.062 0.890} {VDD 0.389 0.956 1.148 0.156 2.244} {VSS 0.152 0.096 0.194 0.060 0.680}}

# A third row over the block, upright as row 0, shares row 1's VSS rail:
# the straps hold for a block stacked on itself.
test block-9.4 {the block's rows stacked with row 0 again keep the shared VSS rail} {
    ::ectile::invariants::rail_straps_check [rail_rows [list {*}$placed [lindex $placed 0]]] $block_plan $strap
} {}

# Without the VDD strap at 115.44 um the VDD rail's end lies 26.16 um
# from its last strap, past the plan's budget, yet within its limits.
test block-9.5 {a VDD strap removed leaves the rails within their limits, with more in Metal3} {
    set summary [dict get [lindex [::ectile::invariants::rail_straps_figures [rail_rows $placed] \
        [removed VDD 115.440] $strap] 1] summary]
    list [rail_problems [removed VDD 115.440]] [expr {[dict get $summary Metal3] > 1.148}]
} {{} 1}

test block-9.6 {a net with no strap fails} -body {
    rail_problems [dict replace $block_plan VDD {}]
} -returnCodes error -result {rail: VDD has no strap}

test block-9.7 {overlapping straps fail} -body {
    rail_problems [dict replace $block_plan VSS {5.520 6.000}]
} -returnCodes error -result {rail: VSS straps at 5.520 and 6.000 um overlap}

# LU.B AS WORDED ON THE ROUTED BLOCK (tech/tie_reach.py)
source [file join $root tests tie_reach.tcl]

test block-10.1 {every N+ of the routed block lies within LU.b of a ptap} {
    lrange [tie_reach [file join $root build block ectile_block.gds] ectile_block] 0 1
} {0 0}

cleanupTests
