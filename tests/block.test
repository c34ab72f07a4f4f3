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
} {44.160 43.200 14.400 28.800}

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

test block-2.1 {the bias and three X1 need taps at their ends only} {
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

test block-2.12 {X4 and X2 fill a span; one X1 more takes a tap, in both orders} {
    list [::ectile::block::tap_slots [list [reach_of ectile_cmlbuf_4] [reach_of ectile_cmlbuf_2]] $reach] \
        [::ectile::block::tap_slots [list [reach_of ectile_cmlbuf_4] [reach_of ectile_cmlbuf_2] $x1_width] $reach] \
        [::ectile::block::tap_slots [list $x1_width [reach_of ectile_cmlbuf_2] [reach_of ectile_cmlbuf_4]] $reach]
} {{0 2} {0 2 3} {0 2 3}}

test block-2.13 {the bias with an X4 takes a tap between them, in both orders} {
    list [::ectile::block::tap_slots [list [reach_of ectile_bias] [reach_of ectile_cmlbuf_4]] $reach] \
        [::ectile::block::tap_slots [list [reach_of ectile_cmlbuf_4] [reach_of ectile_bias]] $reach]
} {{0 1 2} {0 1 2}}

# STRAP PLAN
# Cells of our own: a master of width 10 um with its VDD feeds at the
# given x.  Tracks lie at 0.24 + k 0.48 um; straps of 0.80 um with a gap
# of 0.24 um keep three tracks (1.44 um) between centres.
proc entry_master {args} {
    return [dict create width 10 vdd $args]
}

proc plan {rows entries width} {
    global t
    ::ectile::block::strap_plan $rows $entries $width [$t strap_pitch] [$t pitch] [$t m2_offset] 0.80 0.24
}

test block-3.1 {an entry feed on a track takes a VDD strap on it, the VSS straps keep clear} {
    plan {{{a 0 R0}}} [dict create a [entry_master 2.16]] 24.0
} {VDD {2.160 18.000} VSS {4.560 19.440} entry 2.160 separation 1.440}

test block-3.2 {a feed between two tracks takes the nearer, on either side} {
    list [dict get [plan {{{a 0 R0}}} [dict create a [entry_master 2.37]] 24.0] entry] \
        [dict get [plan {{{a 0 R0}}} [dict create a [entry_master 2.43]] 24.0] entry]
} {2.160 2.640}

test block-3.3 {two feeds two tracks apart share one strap at their middle, in both row orders} {
    set entries [dict create a [entry_master 2.16] b [entry_master 3.12]]
    list [dict get [plan {{{a 0 R0}} {{b 0 MX}}} $entries 24.0] entry] \
        [dict get [plan {{{b 0 R0}} {{a 0 MX}}} $entries 24.0] entry]
} {2.640 2.640}

test block-3.4 {two feeds the separation apart keep a strap each} {
    dict get [plan {{{a 0 R0}} {{b 0 MX}}} [dict create a [entry_master 2.16] b [entry_master 3.60]] 24.0] entry
} {2.160 3.600}

test block-3.5 {a mirrored cell's feed is taken from its other edge} {
    dict get [plan {{{a 0 MY}}} [dict create a [entry_master 2.16]] 24.0] entry
} 7.920

test block-3.6 {a master with no entry takes no strap of its own} {
    dict get [plan {{{a 0 R0}}} [dict create b [entry_master 2.16]] 24.0] entry
} {}

# Cells sit on whole pitches, so entry straps lie 19.68 or 20.16 um apart,
# not 20: the first needs no VDD strap between them, the second does.
test block-3.7 {VDD straps 19.68 um apart pass; one track more takes a strap between} {
    list [dict get [plan {{{a 0 R0}} {{a 19.68 R0}}} [dict create a [entry_master 2.16]] 24.0] VDD] \
        [dict get [plan {{{a 0 R0}} {{a 20.16 R0}}} [dict create a [entry_master 2.16]] 24.0] VDD]
} {{2.160 21.840} {2.160 12.240 22.320}}

test block-3.8 {a row with no entry takes each net's straps at most 20 um apart} {
    set result [plan {{{a 0 R0}}} {} 48.0]
    list [::ectile::block::strap_check VDD [dict get $result VDD] 48.0 20] \
        [::ectile::block::strap_check VSS [dict get $result VSS] 48.0 20]
} {3 3}

test block-3.9 {a missing budget fails} -body {
    ::ectile::block::strap_plan {{{a 0 R0}}} {} 32.64 "" 0.48 0.24 0.80 0.24
} -returnCodes error -match glob -result {*strap budget*}

test block-3.10 {a garbled orientation fails} -body {
    plan {{{a 0 R90}}} [dict create a [entry_master 2.16]] 24.0
} -returnCodes error -match glob -result {*orientation "R90"*}

test block-3.11 {a garbled placement fails} -body {
    plan {{{a 0.0.0 R0}}} [dict create a [entry_master 2.16]] 24.0
} -returnCodes error -match glob -result {*placed at "0.0.0"*}

test block-3.12 {an entry master with no VDD feed fails} -body {
    plan {{{a 0 R0}}} [dict create a [entry_master]] 24.0
} -returnCodes error -match glob -result {*no VDD feed*}

test block-3.13 {a garbled feed fails} -body {
    plan {{{a 0 R0}}} [dict create a [entry_master 2.16x]] 24.0
} -returnCodes error -match glob -result {*VDD feed at "2.16x"*}

test block-3.14 {a feed past the row fails} -body {
    plan {{{a 20 R0}}} [dict create a [entry_master 5.0]] 24.0
} -returnCodes error -match glob -result {*past the row*}

test block-3.15 {a row too narrow for a strap fails} -body {
    plan {{{a 0 R0}}} {} 0.5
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

test block-6.1 {the block's rows take the netlist's taps, four a row} {
    row_plan $::ectile::block::rows $netlist
} {{r0_tap0 r0_bias r0_buf0 r0_buf1 r0_tap1 r0_buf2 r0_tap2 r0_buf3 r0_tap3} {r1_tap0 r1_buf7 r1_tap1 r1_buf6 r1_tap2 r1_bias r1_buf5 r1_buf4 r1_tap3}}

test block-6.2 {the block's rows are of equal length, as abutted rows with no fill must be} {
    lsort -unique [lmap sequence [row_plan $::ectile::block::rows $netlist] {row_length $sequence}]
} 122.880

test block-6.3 {the block uses every row cell} {
    lsort -unique [dict values $netlist]
} {ectile_bias ectile_cmlbuf_1 ectile_cmlbuf_2 ectile_cmlbuf_4 ectile_cmlbuf_8 ectile_tap}

test block-6.4 {a tap that the reach does not ask for fails} -body {
    row_plan $::ectile::block::rows [dict replace $netlist r0_tap4 ectile_tap]
} -returnCodes error -match glob -result {*r0_tap4 is in no row*}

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

# NETLIST CELLS
test block-7.1 {the netlist reader gives each instance its master} {
    list [dict size $netlist] [dict get $netlist r1_buf7] [dict get $netlist r0_tap3]
} {18 ectile_cmlbuf_8 ectile_tap}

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
# The block's rows as block/flow.tcl places them, each cell's feeds from
# its .mag and its current from sizing/cells.tcl; straps 0.80 um wide.
set cells [dict create]
foreach master [dict keys $widths] {
    dict set cells $master [::ectile::invariants::rail_cell $master [file join $root build mag $master.mag]]
}
set placed [::ectile::block::placed_rows [row_plan $::ectile::block::rows $netlist] $netlist $widths]
set entries [dict create]
foreach master $::ectile::block::entry_masters {
    dict set entries $master [dict get $cells $master]
}
set block_plan [::ectile::block::strap_plan $placed $entries 122.88 [$t strap_pitch] [$t pitch] \
    [$t m2_offset] 0.80 [::ectile::rules::get M4.e]]

proc rail_rows {placed} {
    global cells
    return [lmap row $placed {
        lmap cell $row {
            lassign $cell master x orient
            list [dict get $cells $master] $x $orient
        }
    }]
}

# The plan with one VDD strap moved, or removed where to is empty.
proc moved {from to} {
    global block_plan
    set straps [dict get $block_plan VDD]
    set index [lsearch -exact $straps $from]
    if {$index < 0} {
        error "no VDD strap at $from"
    }
    set straps [lreplace $straps $index $index {*}$to]
    return [dict replace $block_plan VDD $straps]
}

proc rail_problems {plan} {
    global placed
    ::ectile::invariants::rail_straps_check [rail_rows $placed] $plan 0.80
}

test block-9.1 {the block's straps: a VDD strap on each X2, X4 and X8 entry, two feeds sharing one} {
    list [dict get $block_plan entry] [llength [dict get $block_plan VDD]] [llength [dict get $block_plan VSS]]
} {{1.680 32.880 44.400 46.800 48.240 74.640 76.560 78.480 100.560 114.480 121.200} 14 8}

test block-9.2 {every entry feed of the block lies in part under its strap} {
    set missed {}
    foreach row $placed {
        foreach cell $row {
            lassign $cell master x orient
            if {$master ni $::ectile::block::entry_masters} continue
            foreach span [dict get $cells $master vdd_spans] {
                lassign $span a b
                set covered 0
                foreach strap [dict get $block_plan entry] {
                    if {$x + $a < $strap + 0.4 && $x + $b > $strap - 0.4} {
                        set covered 1
                    }
                }
                if {!$covered} {
                    lappend missed "$master at $x: $span"
                }
            }
        }
    }
    set missed
} {}

test block-9.3 {the block's two rows keep every rail within 0.8 mA at its own straps} {
    rail_problems $block_plan
} {}

test block-9.4 {the block's rail figures: current along each rail, up one strap, and rise} {
    lmap figures [::ectile::invariants::rail_straps_figures [rail_rows $placed] $block_plan 0.80] {
        dict with figures {list $net $current_ma $strap_ma $strap_at $rise_mv}
    }
} {{VSS 0.295 0.574 102.000 0.193} {VDD 0.330 0.900 121.200 0.068} {VSS 0.281 0.565 21.840 0.171}}

# A third row over the block, upright as row 0, shares row 1's VSS rail:
# the straps hold for a block stacked on itself.
test block-9.5 {the block's rows stacked with row 0 again keep the shared VSS rail} {
    ::ectile::invariants::rail_straps_check [rail_rows [list {*}$placed [lindex $placed 0]]] $block_plan 0.80
} {}

# r0_buf3's right VDD entry, 121.03 to 121.83 um, is centred midway
# between tracks: its strap at 121.20 um covers 0.57 um of it, and at
# 120.72 um 0.09 um.
test block-9.6 {the strap on an X8's VDD entry moved one track off it fails} {
    rail_problems [moved 121.200 120.720]
} {{rail 1 (VDD) carries 0.8100 mA into the strap at 120.720 um, over its 0.800 mA}}

test block-9.7 {the strap on an X8's VDD entry removed fails} {
    list [rail_problems [moved 1.680 {}]] [rail_problems [moved 44.400 {}]] [rail_problems [moved 121.200 {}]]
} {{{rail 1 (VDD) carries 0.9680 mA into the strap at 17.040 um, over its 0.800 mA}} {{rail 1 (VDD) carries 0.9201 mA into the strap at 46.800 um, over its 0.800 mA}} {{rail 1 (VDD) carries 0.9562 mA into the strap at 114.480 um, over its 0.800 mA}}}

# The fourth X8 entry, r0_buf3's left, lies 1.69 um from the strap on
# r0_buf2's right entry, which then takes its 0.8 mA.
test block-9.8 {without the strap on r0_buf3's left entry the X4's strap beside it takes it} {
    dict get [lindex [::ectile::invariants::rail_straps_figures [rail_rows $placed] [moved 78.480 {}] 0.80] 1] current_ma
} 0.770

test block-9.9 {without its entry straps the block breaks the VDD rail} {
    set plan [::ectile::block::strap_plan $placed {} 122.88 [$t strap_pitch] [$t pitch] \
        [$t m2_offset] 0.80 [::ectile::rules::get M4.e]]
    rail_problems $plan
} {{rail 1 (VDD) carries 1.5626 mA into the strap at 43.440 um, over its 0.800 mA}}

cleanupTests
