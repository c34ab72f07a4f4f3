package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tech rails.tcl]

# LINES
# Metal1 0.80 um at 0.135 ohm/sq is 0.16875 ohm/um, 0.800 mA at 1 mA/um.
# Steps of 0.24 um; a strap 0.10 um wide on a node covers that node only.
proc metal {name width ohm density} {
    return [dict create name $name width_um $width ohm_sq $ohm ma_per_um $density]
}

set m1 [metal Metal1 0.8 0.135 1.0]
set r1 [expr {0.135 / 0.8}]

# A line given states keeps no feeds.
proc without_feeds {args line} {
    if {[dict exists $args states]} {
        return [dict remove $line feeds]
    }
    return $line
}

# One layer, straps at both ends, a stack of one cut of 1 micro-ohm.
proc one_layer {args} {
    global m1
    return [without_feeds $args [dict merge [dict create length_um 19.2 step_um 0.24 layers [list $m1] vias {} \
        via_ohm_cut {1e-6} via_ma_cut {0.4} straps {{0 0.1} {19.2 0.1}} strap_cuts {1} feeds {}] $args]]
}

# The three layers of the rails with the LEF's vias, 2 x 2 cuts a level.
proc stacked {args} {
    set layers [list [metal Metal1 0.8 0.135 1.0] [metal Metal2 0.8 0.103 2.0] [metal Metal3 0.8 0.103 2.0]]
    return [without_feeds $args [dict merge [dict create length_um 19.2 step_um 0.24 layers $layers vias {} \
        via_ohm_cut {20 20 20} via_ma_cut {0.4 0.4 0.4} straps {{0 0.8} {19.2 0.8}} strap_cuts {4 4 4} \
        strap_width_um 0.8 feeds {}] $args]]
}

proc figure {result args} {
    return [dict get $result {*}$args]
}

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

# HAND CALCULATIONS
# Straps P = 19.2 um apart, a point feed I = 0.5 mA at d = 4.8 um.  At a
# stack of 1 micro-ohm the straps take I (P - d) / P and I d / P and the
# feed rises I r d (P - d) / P; a node on the feed makes these exact.
test rails-1.1 {a point feed between two straps divides by distance} {
    set result [::ectile::rails::solve [one_layer feeds {{4.8 4.8 Metal1 0.5}}]]
    list [lmap strap [figure $result straps] {format %.6f [dict get $strap current_ma]}] \
        [format %.6f [figure $result rise_mv mv]] [format %.3f [figure $result rise_mv x_um]]
} [list {0.375000 0.125000} [format %.6f [expr {0.5 * $r1 * 4.8 * 14.4 / 19.2}]] 4.800]

# The same with 20 ohm stacks: each strap's path is Rs plus its line.
test rails-1.2 {a point feed between two straps, stack resistance included} {
    set result [::ectile::rails::solve [one_layer via_ohm_cut {20} feeds {{4.8 4.8 0 0.5}}]]
    set near_path [expr {20 + $r1 * 4.8}]
    set far_path [expr {20 + $r1 * 14.4}]
    set left [expr {0.5 * $far_path / ($near_path + $far_path)}]
    set rise [expr {0.5 * $near_path * $far_path / ($near_path + $far_path)}]
    list [near [dict get [lindex [figure $result straps] 0] current_ma] $left 1e-12] \
        [near [figure $result rise_mv mv] $rise 1e-9] \
        [near [figure $result segments Metal1 current_ma] $left 1e-12]
} {1 1 1}

# 1 mA over the nodes from 0.24 to 18.96 um: half reaches each strap.
test rails-1.3 {a uniform feed between two straps puts half in the end segments} {
    set result [::ectile::rails::solve [one_layer feeds {{0.24 18.96 Metal1 1.0}}]]
    list [format %.6f [figure $result segments Metal1 current_ma]] [figure $result segments Metal1 x_um]
} {0.500000 0.12}

# Two equal layers, one cut at every node, a strap at 0 and 1 mA into
# Metal1 at 96 um.  Midway each layer carries half: the currents even
# out within a few um of either end.
test rails-1.4 {two equal layers joined at every node carry half each, far from the ends} {
    global m1
    set vias [lmap i [lsearch -all [lrepeat 401 x] x] {list [expr {$i * 0.24}] 0 1}]
    set line [dict create length_um 96 step_um 0.24 layers [list $m1 [dict replace $m1 name Metal2]] \
        vias $vias via_ohm_cut {20 20} via_ma_cut {0.4 0.4} straps {{0 0.1}} strap_cuts {4 4} \
        feeds {{96 96 Metal1 1.0}}]
    set profile [::ectile::rails::profile $line]
    set middle [lsearch -exact [dict get $profile x_um] 48.12]
    list [format %.5f [lindex [dict get $profile segments Metal1] $middle]] \
        [format %.5f [lindex [dict get $profile segments Metal2] $middle]]
} {-0.50000 -0.50000}

test rails-1.5 {the straps take every feed of a stacked line} {
    set feeds {{1.2 3.6 Metal1 0.3} {9.6 9.6 Metal2 0.2} {15.0 18.0 Metal3 0.1} {19.2 19.2 Metal1 0.05}}
    set result [::ectile::rails::solve [stacked feeds $feeds]]
    set total 0.0
    foreach strap [figure $result straps] {
        set total [expr {$total + [dict get $strap current_ma]}]
    }
    format %.9f $total
} 0.650000000

# FEEDS NEAR A STRAP
# Metal2 meets Metal1 only in the stack of one strap on one node, so
# Metal1 is a dead end and carries nothing.
test rails-2.1 {a feed into Metal2 beside a strap leaves Metal1 without current} {
    set result [::ectile::rails::solve [stacked straps {{9.6 0.1}} feeds {{10.08 10.08 Metal2 0.5}}]]
    list [expr {[figure $result segments Metal1 current_ma] < 1e-12}] \
        [format %.6f [figure $result segments Metal2 current_ma]] \
        [expr {[figure $result vias 0 strap current_ma] < 1e-12}]
} {1 0.500000 1}

# Under a 0.80 um strap of three nodes Metal1 takes only the little that
# the stack's share at each node passes around the strap.
test rails-2.2 {a feed into Metal2 beside a wide strap sends nearly all up Metal2} {
    set result [::ectile::rails::solve [stacked straps {{9.6 0.8}} feeds {{10.08 10.08 Metal2 0.5}}]]
    list [expr {[figure $result segments Metal1 current_ma] < 0.005}] \
        [format %.6f [figure $result segments Metal2 current_ma]]
} {1 0.500000}

# LIMITS
# Metal1 into one strap at 0: the line carries the whole feed.
test rails-3.1 {Metal1 just inside its 0.800 mA passes} {
    ::ectile::rails::problems [::ectile::rails::solve [one_layer strap_cuts {4} straps {{0 0.1}} \
        feeds {{4.8 4.8 Metal1 0.7999}}]]
} {}

test rails-3.2 {Metal1 just past its 0.800 mA fails} {
    ::ectile::rails::problems [::ectile::rails::solve [one_layer strap_cuts {4} straps {{0 0.1}} \
        feeds {{4.8 4.8 Metal1 0.8001}}]]
} {{Metal1 carries 0.8001 mA at 0.120 um, over its 0.800 mA}}

# Two layers 2 um wide at 1 ohm/sq (0.5 ohm/um, 4 mA), 48 um long, a
# strap at 0 with 4 cuts a level, a feed I into Metal1 at 48 um with one
# cell cut there.  The feed splits between Metal1 and its stack level
# (24 + 5 ohm) and the cell cut and Metal2 (20 + 24 ohm), so the cut
# carries I x 29 / 73.
proc via_line {current} {
    set layer [metal Metal1 2.0 1.0 2.0]
    return [dict create length_um 48 step_um 0.24 layers [list $layer [dict replace $layer name Metal2]] \
        vias {{48 0 1}} via_ohm_cut {20 20} via_ma_cut {0.4 0.4} straps {{0 0.1}} strap_cuts {4 4} \
        feeds [list [list 48 48 Metal1 $current]]]
}

test rails-3.3 {the cell cut divides the feed as the hand calculation} {
    near [figure [::ectile::rails::solve [via_line 1.0]] vias 0 cell current_ma] [expr {29.0 / 73.0}] 1e-12
} 1

test rails-3.4 {a cell via level just inside 0.4 mA a cut passes} {
    ::ectile::rails::problems [::ectile::rails::solve [via_line [expr {0.3999 * 73 / 29.0}]]]
} {}

test rails-3.5 {a cell via level just past 0.4 mA a cut fails} {
    ::ectile::rails::problems [::ectile::rails::solve [via_line [expr {0.4001 * 73 / 29.0}]]]
} {{level 0 cell vias carry 0.4001 mA a cut at 48.000 um, over 0.400 mA}}

# One layer 2 um wide (2 mA), a strap at 0 of 2 cuts: I / 2 a cut.
proc stack_line {current} {
    return [one_layer layers [list [metal Metal1 2.0 0.135 1.0]] straps {{0 0.1}} strap_cuts {2} \
        via_ohm_cut {20} feeds [list [list 4.8 4.8 Metal1 $current]]]
}

test rails-3.6 {a strap stack level just inside 0.4 mA a cut passes} {
    ::ectile::rails::problems [::ectile::rails::solve [stack_line 0.7998]]
} {}

test rails-3.7 {a strap stack level just past 0.4 mA a cut fails} {
    ::ectile::rails::problems [::ectile::rails::solve [stack_line 0.8002]]
} {{level 0 strap stacks carry 0.4001 mA a cut at 0.000 um, over 0.400 mA}}

test rails-3.8 {the worst figure names the stack level past its limit} {
    set worst [figure [::ectile::rails::solve [stack_line 0.8002]] worst]
    list [format %.5f [dict get $worst ratio]] [dict get $worst what] [dict get $worst x_um]
} {1.00025 {level 0 strap stacks} 0.0}

# A Metal2 segment of the stacked rails carries 1.6 mA; under its limit
# while Metal1's density is the one past, and the worst names Metal1.
test rails-3.9 {the worst of a stacked line is the layer with the greatest ratio} {
    set result [::ectile::rails::solve [stacked feeds {{9.6 9.6 Metal1 2.0}}]]
    set worst [figure $result worst]
    list [dict get $worst what] [expr {[dict get $worst ratio] == [figure $result segments Metal1 ratio]}]
} {Metal1 1}

# UNEQUAL FEEDS, BOTH ORDERS
# 0.6 mA at 2.4 um and 0.2 mA at 16.8 um: the strap at the big feed's end
# takes 0.6 x 16.8 / 19.2 + 0.2 x 2.4 / 19.2 = 0.550 mA.
test rails-4.1 {the greater segment current follows the greater feed} {
    set a [::ectile::rails::solve [one_layer feeds {{2.4 2.4 Metal1 0.6} {16.8 16.8 Metal1 0.2}}]]
    set b [::ectile::rails::solve [one_layer feeds {{2.4 2.4 Metal1 0.2} {16.8 16.8 Metal1 0.6}}]]
    list [format %.5f [figure $a segments Metal1 current_ma]] [figure $a segments Metal1 x_um] \
        [format %.5f [figure $b segments Metal1 current_ma]] [format %.2f [figure $b segments Metal1 x_um]]
} {0.55000 0.12 0.55000 16.92}

# A strap at the middle and one cell cut under each feed into Metal2: the
# line is its own mirror, so the cut of the greater feed carries more.
test rails-4.2 {the greater cell via current follows the greater feed} {
    set vias {{2.4 0 1} {16.8 0 1}}
    set a [::ectile::rails::solve [stacked straps {{9.6 0.8}} vias $vias \
        feeds {{2.4 2.4 Metal2 0.3} {16.8 16.8 Metal2 0.1}}]]
    set b [::ectile::rails::solve [stacked straps {{9.6 0.8}} vias $vias \
        feeds {{2.4 2.4 Metal2 0.1} {16.8 16.8 Metal2 0.3}}]]
    list [figure $a vias 0 cell x_um] [figure $b vias 0 cell x_um] \
        [near [figure $a vias 0 cell current_ma] [figure $b vias 0 cell current_ma] 1e-12]
} {2.4 16.8 1}

# Two straps on one stack level: the greater of two stacks is read.
test rails-4.3 {the greater strap stack follows the greater feed} {
    set a [::ectile::rails::solve [stacked feeds {{1.2 1.2 Metal1 0.3} {18.0 18.0 Metal1 0.1}}]]
    set b [::ectile::rails::solve [stacked feeds {{1.2 1.2 Metal1 0.1} {18.0 18.0 Metal1 0.3}}]]
    list [figure $a vias 2 strap x_um] [figure $b vias 2 strap x_um] \
        [near [figure $a vias 2 strap current_ma] [figure $b vias 2 strap current_ma] 1e-12]
} {0.0 19.2 1}

proc held {states} {
    return [::ectile::rails::any_position [stacked length_um 38.4 states $states] 19.2 0.96]
}

test rails-4.4 {the worst state is read in both orders} {
    set big {{4.8 4.8 Metal1 0.4}}
    set small {{4.8 4.8 Metal1 0.1}}
    set a [held [list $big $small]]
    set b [held [list $small $big]]
    list [figure $a segments Metal1 state] [figure $b segments Metal1 state] \
        [figure $a rise_mv state] [figure $b rise_mv state] \
        [near [figure $a segments Metal1 current_ma] [figure $b segments Metal1 current_ma] 1e-12]
} {0 1 0 1 1}

# Straps on a 0.24 um grid 19.2 um apart; the worst offset sets a strap
# one node from the greater feed.
proc offsets_line {feeds} {
    return [one_layer length_um 57.6 strap_width_um 0.24 feeds $feeds]
}

test rails-4.5 {the worst offset follows the greater feed} {
    set a [::ectile::rails::any_position [offsets_line {{24.0 24.0 0 0.5} {33.6 33.6 0 0.1}}] 19.2 0.24 9.6]
    set b [::ectile::rails::any_position [offsets_line {{24.0 24.0 0 0.1} {33.6 33.6 0 0.5}}] 19.2 0.24 9.6]
    list [expr {abs([figure $a segments Metal1 x_um] - 24.0) < 0.5}] \
        [expr {abs([figure $b segments Metal1 x_um] - 33.6) < 0.5}]
} {1 1}

# ANY POSITION
# One point feed of 0.5 mA at 28.8 um: the worst is a strap one node
# away, which takes I (P - 0.24) / P.
test rails-5.1 {the worst current into a strap is the point feed's, a node away} {
    set result [::ectile::rails::any_position [offsets_line {{28.8 28.8 Metal1 0.5}}] 19.2 0.24 9.6]
    list [format %.5f [figure $result segments Metal1 current_ma]] \
        [format %.5f [expr {0.5 * 18.96 / 19.2}]] \
        [lsearch -exact {9.36 9.84} [format %.2f [figure $result segments Metal1 offset_um]]]
} {0.49375 0.49375 0}

test rails-5.2 {a line end past the reach of every strap gets one at the reach} {
    list [::ectile::rails::positions 38.4 19.2 12.0 9.6] [::ectile::rails::positions 38.4 19.2 0.0 9.6] \
        [::ectile::rails::positions 38.4 19.2 4.8 9.6]
} {{9.6 12.0 31.2} {0.0 19.2 38.4} {4.8 24.0 28.8}}

test rails-5.3 {a line shorter than the reach takes its strap at the far end} {
    ::ectile::rails::positions 5.04 19.2 9.6 9.6
} 5.04

# 1 mA at the line's end: no strap lies more than 9.6 um in, so the end
# rises at most I r 9.6 mV; at 19.2 um it would rise twice that.
test rails-5.4 {the end-reach strap holds a feed at the line's end} {
    set result [::ectile::rails::any_position [one_layer length_um 38.4 strap_width_um 0.24 \
        feeds {{0 0 Metal1 1.0}}] 19.2 0.24]
    list [format %.5f [figure $result rise_mv mv]] [format %.5f [expr {$r1 * 9.6}]]
} {1.62000 1.62000}

# Rows of about 130 um at 0.24 um, offsets every 0.48 um over 20 um and
# two states: 42 offsets of 1623 unknowns, 84 solves.
test rails-5.5 {84 solves of a 129.6 um stacked row take under 10 s} {
    set vias {}
    for {set i 0} {$i <= 540} {incr i 2} {
        lappend vias [list [expr {$i * 0.24}] 0 2] [list [expr {$i * 0.24}] 1 2]
    }
    set one {}
    set other {}
    for {set x 1.2} {$x < 129} {set x [expr {$x + 7.2}]} {
        lappend one [list $x [expr {$x + 0.48}] Metal1 0.2]
        lappend other [list [expr {$x + 3.0}] [expr {$x + 3.0}] Metal1 0.2]
    }
    set start [clock milliseconds]
    ::ectile::rails::any_position [stacked length_um 129.6 vias $vias states [list $one $other]] 20 0.48
    expr {[clock milliseconds] - $start < 10000}
} 1

# MISSING OR GARBLED INPUT
test rails-6.1 {a line with no strap fails} -body {
    ::ectile::rails::solve [one_layer straps {} feeds {{4.8 4.8 Metal1 0.5}}]
} -returnCodes error -result {rails: no strap reaches the line}

test rails-6.2 {a feed outside the line fails} -body {
    ::ectile::rails::solve [one_layer feeds {{19.2 19.44 Metal1 0.5}}]
} -returnCodes error -result {rails: feed "19.2 19.44 Metal1 0.5" lies outside the line of 19.2 um}

test rails-6.3 {a garbled width fails} -body {
    ::ectile::rails::solve [one_layer layers [list [dict replace $m1 width_um 0.8x]] feeds {{4.8 4.8 Metal1 0.5}}]
} -returnCodes error -result {rails: layer Metal1 width_um "0.8x" is not a number}

test rails-6.4 {a length that is no whole number of steps fails} -body {
    ::ectile::rails::solve [one_layer length_um 19.3 feeds {{4.8 4.8 Metal1 0.5}}]
} -returnCodes error -result {rails: length_um 19.3 is not a whole number of 0.24 um steps}

test rails-6.5 {a strap stack of 0 cuts fails} -body {
    ::ectile::rails::solve [one_layer strap_cuts {0} feeds {{4.8 4.8 Metal1 0.5}}]
} -returnCodes error -result {rails: strap_cuts level 0 "0" is not a positive whole number of cuts}

test rails-6.6 {a cell via of 0 cuts fails} -body {
    ::ectile::rails::solve [stacked vias {{4.8 0 0}} feeds {{4.8 4.8 Metal1 0.5}}]
} -returnCodes error -result {rails: via at 4.8 um cuts "0" is not a positive whole number of cuts}

test rails-6.7 {a cell via of the strap's level fails} -body {
    ::ectile::rails::solve [stacked vias {{4.8 2 1}} feeds {{4.8 4.8 Metal1 0.5}}]
} -returnCodes error -result {rails: via "4.8 2 1" has unknown level "2"; cell vias join layers 0 to 2}

test rails-6.8 {a line with no feeds key fails} -body {
    ::ectile::rails::solve [dict remove [one_layer] feeds]
} -returnCodes error -result {rails: line has no feeds}

test rails-6.9 {a layer with no ohm_sq fails} -body {
    ::ectile::rails::solve [one_layer layers [list [dict remove $m1 ohm_sq]] feeds {{4.8 4.8 Metal1 0.5}}]
} -returnCodes error -result {rails: layer Metal1 has no ohm_sq}

test rails-6.10 {a feed into an unknown layer fails} -body {
    ::ectile::rails::solve [stacked feeds {{4.8 4.8 Metal4 0.5}}]
} -returnCodes error -result {rails: unknown layer "Metal4"}

test rails-6.11 {a feed index past the layers fails} -body {
    ::ectile::rails::solve [stacked feeds {{4.8 4.8 3 0.5}}]
} -returnCodes error -result {rails: unknown layer "3"}

test rails-6.12 {a negative current fails} -body {
    ::ectile::rails::solve [one_layer feeds {{4.8 4.8 Metal1 -0.5}}]
} -returnCodes error -result {rails: feed "4.8 4.8 Metal1 -0.5" has a negative current}

test rails-6.13 {a feed that runs backwards fails} -body {
    ::ectile::rails::solve [one_layer feeds {{4.8 2.4 Metal1 0.5}}]
} -returnCodes error -result {rails: feed "4.8 2.4 Metal1 0.5" starts past its end}

test rails-6.14 {a NaN sheet resistance fails} -body {
    ::ectile::rails::solve [one_layer layers [list [dict replace $m1 ohm_sq NaN]] feeds {{4.8 4.8 Metal1 0.5}}]
} -returnCodes error -result {rails: layer Metal1 ohm_sq "NaN" is not a number}

test rails-6.15 {a zero step fails} -body {
    ::ectile::rails::solve [one_layer step_um 0 feeds {{4.8 4.8 Metal1 0.5}}]
} -returnCodes error -result {rails: step_um "0" is not above zero}

test rails-6.16 {a strap that covers no node fails} -body {
    ::ectile::rails::solve [one_layer straps {{0.12 0.1}} feeds {{4.8 4.8 Metal1 0.5}}]
} -returnCodes error -result {rails: strap "0.12 0.1" covers no node of the line}

test rails-6.17 {a cell via off the node grid fails} -body {
    ::ectile::rails::solve [stacked vias {{4.9 0 1}} feeds {{4.8 4.8 Metal1 0.5}}]
} -returnCodes error -result {rails: via "4.9 0 1" lies off the 0.24 um node grid}

test rails-6.18 {a via ohm list short of a level fails} -body {
    ::ectile::rails::solve [stacked via_ohm_cut {20 20} feeds {{4.8 4.8 Metal1 0.5}}]
} -returnCodes error -result {rails: via_ohm_cut "20 20" has 2 values for 3 via levels}

test rails-6.19 {an empty feed list fails} -body {
    ::ectile::rails::solve [one_layer]
} -returnCodes error -result {rails: a line with no feeds}

test rails-6.20 {a zero pitch fails} -body {
    ::ectile::rails::any_position [stacked feeds {{4.8 4.8 Metal1 0.5}}] 0 0.48
} -returnCodes error -result {rails: pitch_um "0" is not above zero}

test rails-6.21 {a garbled state fails} -body {
    ::ectile::rails::any_position [stacked states {{{4.8 4.8 Metal1 0.5}} {{4.8 4.8 Metal1 0.5m}}}] 19.2 0.48
} -returnCodes error -result {rails: feed current_ma "0.5m" is not a number}

test rails-6.22 {a line with both feeds and states fails} -body {
    set line [stacked states {{{4.8 4.8 Metal1 0.5}}}]
    dict set line feeds {{4.8 4.8 Metal1 0.5}}
    ::ectile::rails::any_position $line 19.2 0.48
} -returnCodes error -result {rails: a line with both feeds and states}

test rails-6.23 {any_position with no strap width fails} -body {
    ::ectile::rails::any_position [dict remove [stacked feeds {{4.8 4.8 Metal1 0.5}}] strap_width_um] 19.2 0.48
} -returnCodes error -result {rails: line has no strap_width_um}

test rails-6.24 {figures with no segments fail the check} -body {
    ::ectile::rails::problems {vias {} worst {}}
} -returnCodes error -result {rails: figures have no segments}

test rails-6.25 {a hexadecimal length fails} -body {
    ::ectile::rails::solve [one_layer length_um 0x13 feeds {{4.8 4.8 Metal1 0.5}}]
} -returnCodes error -result {rails: length_um "0x13" is not a number}

cleanupTests
