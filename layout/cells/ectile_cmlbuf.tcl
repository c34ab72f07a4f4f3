# ectile_cmlbuf_N: the buffer family, one generator for every drive.
# Drive n is an nMOS pair with folded rppd loads and a tail fed from VBN.
#
#   VDD rails, Metal1 to Metal3
#   VDD strap   joint plate   gate straps, A and A_N pins   joint plate   VDD strap
#   (Metal2)    load Y_N      pair  A fingers | A_N fingers  load Y        (Metal2)
#   VDD plate   output plate  Y_N bar (Metal2) | Y bar      output plate  VDD plate
#   tail node bar (Metal1), full width
#   tail  S D S D ... S, gates joined by a poly bar on the VBN track
#   VSS rails
#
# An input can stand still, and one side then carries the whole tail
# current (issue 18).  So the load current runs in Metal2, which carries
# twice Metal1's density: from the Metal2 rail down a strap along the side
# edge, across a plate over the outer load's bottom head, through the load
# and a plate joining the top heads, and from a plate over the inner bottom
# head along a bar over the pair's drains, with a via1 on every drain.
# Each load's two ends lie at its bottom heads, level with the pair, so the
# output nets stay short.  The pair's two sides share the middle source; a
# side with an odd finger count ends in a drain.  Every pair finger has its
# own pc, strapped in Metal1, as eq. 3 takes it.
#
# plan runs without Magic (tclsh with the rules and the row loaded), so the
# CDL generator takes the same finger choice as the layout.

namespace eval ::ectile::buffer {}
namespace eval ::ectile::cells {}

# METAL WIDTH FOR A CURRENT
# Width that carries current_ua at the kit's DC density of Metal1 or
# Metal2, at least the layer's least width, on the 10 nm grid.
proc ::ectile::buffer::m1_width {current_ua} {
    ::ectile::sizing::positive m1_width current $current_ua
    set density [::ectile::template::get m1_dc_ma_per_um]
    set w [expr {$current_ua / 1000.0 / $density}]
    return [expr {max([::ectile::rules::get M1.a], ceil($w * 100.0 - 1e-6) / 100.0)}]
}

proc ::ectile::buffer::m2_width {current_ua} {
    ::ectile::sizing::positive m2_width current $current_ua
    set density [::ectile::template::get m2_dc_ma_per_um]
    set w [expr {$current_ua / 1000.0 / $density}]
    return [expr {max([::ectile::rules::get M2.a], ceil($w * 100.0 - 1e-6) / 100.0)}]
}

# Via1 cuts that carry current_ua.
proc ::ectile::buffer::cuts {current_ua} {
    ::ectile::sizing::positive cuts current $current_ua
    set per_cut [::ectile::template::get via1_ma_per_cut]
    return [expr {int(ceil($current_ua / 1000.0 / $per_cut - 1e-9))}]
}

# VERTICAL STACK
# From the tail up, for a pair finger of finger_width: the node bar, the
# pair's diffusion, the Metal2 output bar over the drains' vias, the gate
# straps, and the pin stripes that cross two free Metal3 tracks.  Returns
# a dict of y values and fits, 1 when the stack stays clear of the VDD
# rail and its Metal2 band.
proc ::ectile::buffer::stack {n finger_width} {
    set r ::ectile::rules::get
    set t ::ectile::template::get
    set s ::ectile::sizing::x1
    set a [$r Cnt.a]
    set end [$r M1.c1]
    set it [::ectile::sizing::drive $n tail_current_ua]
    # tail rows, as nmos::mirror draws them
    set tail_y1 [expr {[::ectile::nmos::mirror_y0] + [$s tail_finger_width]}]
    set tail_poly_top [expr {$tail_y1 + [$r Gat.c]}]
    set node0 [expr {$tail_y1 - [$r Cnt.c] + $end + [$r M1.b]}]
    # With an input held, the half of the tail under the other side's
    # sources sends its current across the middle of the node bar.
    set node1 [expr {$node0 + [m1_width [expr {$it / 2.0}]]}]
    # pair; its endcaps keep Gat.b from the tail endcaps below them
    set pair_y0 [expr {max($tail_poly_top + [$r Gat.b] + [$r Gat.c], $node1 + [$r M1.b] + $end - [$r Cnt.c])}]
    set diff_y1 [expr {$pair_y0 + $finger_width}]
    set column_top [expr {$diff_y1 - [$r Cnt.c] + $end}]
    # drain vias at the top of the columns; the output bar grows down from
    # their tops, since Metal2 may enclose a via1 by nothing across
    set v [$r {V1.a + 2 * M2.c}]
    set via_half [expr {$v / 2.0 + [$r {V1.c - M2.c}]}]
    set via_end [expr {$v / 2.0 + [$r {V1.c1 - M2.c}]}]
    set m2_end [expr {$v / 2.0 + [$r {M2.c1 - M2.c}]}]
    set drain_via_y [expr {$column_top - $via_end}]
    set bar1 [expr {$drain_via_y + $v / 2.0}]
    set bar0 [expr {$bar1 - max([m2_width $it], $v)}]
    # gate straps above the columns, the drain vias' pads and the bars; a
    # strap along x holds its pc by M1.c1 at the ends only, so it is as
    # tall as the contact or the via pad
    set landing [expr {$a / 2.0 + [$r Cnd.d]}]
    set strap_half [expr {max($a / 2.0, $via_half)}]
    set pc_y [expr {max($column_top + [$r M1.b] + $strap_half, \
                        $drain_via_y + $via_end + [$r M1.b] + $strap_half, \
                        $diff_y1 + [$r Cnt.e] + $a / 2.0, \
                        $diff_y1 + [$r Gat.d] + $landing, \
                        $bar1 + [$r M2.b] + $m2_end)}]
    # input stripes from the strap's via; a track counts when a via2
    # landing fits around it
    set landing2 [expr {[$r {V2.a + 2 * V2.c}] / 2.0 + [$r {V2.c1 - V2.c}]}]
    set track [$t track]
    set low [expr {$pc_y - $m2_end}]
    set high [expr {$pc_y + $m2_end}]
    set first [expr {int(ceil(($low + $landing2) / $track - 1e-9))}]
    if {$first == [$t vbn_track]} {
        incr first
    }
    set last [expr {max($first + 1, int(floor(($high - $landing2) / $track + 1e-9)))}]
    set stripe0 [expr {min($low, $first * $track - $landing2)}]
    set stripe1 [expr {max($high, $last * $track + $landing2)}]
    set shortest [expr {[$r M2.d] / [$r M2.a]}]
    if {$stripe1 - $stripe0 < $shortest} {
        set stripe1 [expr {$stripe0 + $shortest}]
    }
    set height [$t height]
    set fits [expr {$stripe1 <= $height - [$t m2_rail_band] + 1e-9 &&
                    $pc_y + $strap_half <= $height - [$t rail_half] - [$r M1.e] + 1e-9}]
    return [dict create node0 $node0 node1 $node1 pair_y0 $pair_y0 diff_y1 $diff_y1 \
                column_top $column_top drain_via_y $drain_via_y bar0 $bar0 bar1 $bar1 pc_y $pc_y \
                stripe0 $stripe0 stripe1 $stripe1 via_half $via_half via_end $via_end m2_end $m2_end \
                strap_half $strap_half landing $landing fits $fits]
}

# The widest pair finger the row holds, on the finger step.
proc ::ectile::buffer::greatest_finger {n} {
    set step [::ectile::sizing::family finger_step_um]
    set least [least_finger]
    if {![dict get [stack $n $least] fits]} {
        error "ectile_cmlbuf_$n: not even a finger of $least um fits the row"
    }
    set w $least
    while {[dict get [stack $n [expr {$w + $step}]] fits]} {
        set w [expr {$w + $step}]
    }
    return [format %.2f $w]
}

# The narrowest finger the rules allow: one ndc with its enclosure.
proc ::ectile::buffer::least_finger {} {
    set r ::ectile::rules::get
    return [format %.2f [expr {max([$r Act.a], [$r Cnt.a] + 2 * [$r Cnt.c])}]]
}

# PLAN
# Every size of drive n that the layout and the CDL share.
proc ::ectile::buffer::plan {n} {
    set r ::ectile::rules::get
    set t ::ectile::template::get
    set s ::ectile::sizing::x1
    set pitch [$t pitch]
    set a [$r Cnt.a]
    set end [$r M1.c1]
    set it [::ectile::sizing::drive $n tail_current_ua]
    if {[$s load_segments] != 2} {
        error "ectile_cmlbuf_$n: the layout folds each load in two segments, not [$s load_segments]"
    }
    set plan [dict create drive $n name ectile_cmlbuf_$n tail_current_ua $it]

    # column pitches at the rules; no contact here needs a Metal2 track
    set tail_pitch [::ectile::draw::snap [expr {[$s tail_length] + 2 * [$r Cnt.f] + $a}]]
    set pair_pitch [::ectile::draw::snap [expr {[$s pair_length] + 2 * [$r Cnt.f] + $a}]]
    set contact_edge [expr {$a / 2.0 + [$r Cnt.c]}]
    set tail_fingers [::ectile::sizing::drive $n tail_fingers]
    set tail_span [expr {$tail_fingers * $tail_pitch}]

    # loads and the VDD strap; with an input held, one side carries the
    # whole tail current.  Where a head's own Metal1 pad carries it, the
    # strap and the joint of the top heads are Metal1, as they load the
    # outputs and the loads' middle nodes less; else the current runs in
    # Metal2, and the Metal2 strap may run over the outer load, whose top
    # head takes its vias beside it.
    set load_w [::ectile::sizing::drive $n load_width]
    set head_inset [expr {[$r Cnd.d] - $end}]
    set pad [expr {2 * max($a / 2.0, [$r M1.d] / ($load_w - 2 * $head_inset) / 2.0 + 0.0025)}]
    if {[m1_width $it] <= $pad + 1e-9} {
        dict set plan load_metal m1
        set strap [m1_width $it]
        set strap_x0 [$t m1_edge]
        set outer_x0 [expr {max([$t rppd_side_edge], $strap_x0 + $strap + [$r M1.b] - $head_inset)}]
    } else {
        dict set plan load_metal m2
        set strap [m2_width $it]
        set strap_x0 [$t m2_edge]
        set outer_x0 [$t rppd_side_edge]
    }
    dict set plan strap_via2 [expr {max([cuts $it], int(ceil([::ectile::sizing::family strap_via2_per_ma] * $it / 1000.0 - 1e-9)))}]
    set to_poly [$r {Sal.c + Sal.d} -kind spacing -layers {pres,xres *poly}]
    set to_diff [$r {Sal.c + Sal.d} -kind spacing -layers {pres,xres alldiff}]
    set segment_pitch [expr {$load_w + $to_poly}]
    set psd_gap [expr {max([$r pSD.j] + [$t psd_rppd_growth], $to_diff)}]
    set pair_diff0 [expr {$outer_x0 + $segment_pitch + $load_w + $psd_gap}]

    # EQ. 3 FINGER CHOICE
    # The loads and their gaps take their share of the width budget first.
    set budget [expr {[::ectile::sizing::drive $n width_budget_pitches] * $pitch}]
    set span_budget [expr {$budget - 2 * $pair_diff0 - 2 * $contact_edge}]
    set greatest [greatest_finger $n]
    set choice [::ectile::sizing::finger_choice [::ectile::sizing::drive $n pair_width] \
                    [$s pair_length] $pair_pitch [least_finger] $greatest $span_budget]
    set fingers [dict get $choice fingers]
    set finger_width [dict get $choice finger_width]
    set pair_span [expr {2 * $fingers * $pair_pitch}]

    # WIDTH
    # The tail sets it where its fingers span more than the pair and loads.
    set need_pair [expr {2 * $pair_diff0 + $pair_span + 2 * $contact_edge}]
    set need_tail [expr {$tail_span + 2 * ($contact_edge + [$t diff_edge])}]
    set width [::ectile::template::ceil_to [expr {max($need_pair, $need_tail)}] $pitch]
    dict set plan width [format %.2f $width]
    dict set plan set_by [expr {$need_tail > $need_pair ? "tail" : "pair and loads"}]
    # VSS TIES
    # With a tap on each side, the cell's middle lies at most half its width
    # and ptap_edge across and the row height up from a ptap.  Where that
    # passes LU.b, read as the rule's wording, the cell ties itself.
    set reach_from_taps [expr {hypot($width / 2.0 + [$t ptap_edge], [$t height])}]
    dict set plan own_ties [expr {$reach_from_taps > [$t lu_reach] + 1e-9}]
    dict set plan width_budget [format %.2f $budget]
    dict set plan pair_fingers $fingers
    dict set plan pair_finger_width $finger_width
    dict set plan pair_width [format %.2f [expr {$fingers * $finger_width}]]
    dict set plan finger_bound [dict get $choice bound]
    dict set plan least_fingers [dict get $choice least_fingers]
    dict set plan greatest_finger $greatest
    dict set plan r_g_ohm [format %.2f [dict get $choice r_g]]
    dict set plan span_budget [format %.3f $span_budget]
    foreach key {tail_pitch pair_pitch contact_edge tail_fingers tail_span strap strap_x0 load_w
                 head_inset outer_x0 to_poly segment_pitch psd_gap pair_diff0 pair_span} {
        dict set plan $key [set $key]
    }
    # NODE BAR BESIDE THE PAIR
    # Outside the pair's sources the bar carries only the tail current from
    # its end up to there, and the loads' bottom heads stand over it.
    set centre [expr {$width / 2.0}]
    set tail_x [::ectile::draw::snap [expr {$centre - $tail_span / 2.0}]]
    set pair_x [::ectile::draw::snap [expr {$centre - $pair_span / 2.0}]]
    set first_source [expr {$fingers % 2}]
    set share [expr {($pair_x + $first_source * $pair_pitch - $tail_x) / $tail_span}]
    dict set plan node_side [m1_width [expr {max($it * $share, 1e-3)}]]
    dict set plan tail_finger_width [$s tail_finger_width]
    dict set plan tail_length [$s tail_length]
    dict set plan pair_length [$s pair_length]
    dict set plan load_length [::ectile::sizing::drive $n load_length]
    dict set plan stack [stack $n $finger_width]
    return $plan
}

# REPORT
# One line a drive for the build log: the finger choice and its bound.
proc ::ectile::buffer::report {plan} {
    return [format "ectile: %s finger choice %d x %.2f um a side, R_G %.2f ohm, bound %s (least %d by height, widest %.2f um); %.2f um wide (budget %.2f), set by %s" \
                [dict get $plan name] [dict get $plan pair_fingers] [dict get $plan pair_finger_width] \
                [dict get $plan r_g_ohm] [dict get $plan finger_bound] [dict get $plan least_fingers] \
                [dict get $plan greatest_finger] [dict get $plan width] [dict get $plan width_budget] \
                [dict get $plan set_by]]
}

# DRAW
# Via1 cuts along a head's pad from x0 to x1 at the cut pitch, centred,
# each with its Metal1 and Metal2 pads along x.  Returns their x.
proc ::ectile::buffer::head_vias {x0 x1 y need what} {
    set r ::ectile::rules::get
    set v [$r {V1.a + 2 * M2.c}]
    set step [expr {$v + [$r {V1.b - 2 * M2.c}]}]
    set end [expr {$v / 2.0 + max([$r {V1.c1 - M2.c}], [$r {M2.c1 - M2.c}])}]
    set room [expr {$x1 - $x0 - 2 * $end}]
    if {$room < -1e-9} {
        set count 0
    } else {
        set count [expr {int(floor($room / $step + 1e-9)) + 1}]
    }
    if {$count < $need} {
        error "$what: room for $count via1 cuts, and its current needs $need"
    }
    # the first cut on the grid, so that every spacing is the step
    set first [::ectile::draw::snap [expr {($x0 + $x1) / 2.0 - ($count - 1) * $step / 2.0}]]
    set xs {}
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$first + $k * $step}]
        ::ectile::draw::via1 $x $y x x 0
        lappend xs $x
    }
    # one Metal1 bar over the row's pads, which leave notches between them
    set m1_end [expr {$v / 2.0 + [$r {V1.c1 - M2.c}]}]
    set m1_side [expr {$v / 2.0 + [$r {V1.c - M2.c}]}]
    ::ectile::draw::rect m1 [expr {$first - $m1_end}] [expr {$y - $m1_side}] \
        [expr {[lindex $xs end] + $m1_end}] [expr {$y + $m1_side}]
    return $xs
}

# LOAD ROWS
# Segments from the top down: the top heads keep M1.e of their grown pads
# from the VDD rail, their vias' Metal2 keeps the rail's Metal2 band, and
# the pSD grown around them keeps half its spacing from the top edge.
# Returns {load_y0 top_y pad_half}: the bottom of the loads' poly, the
# top heads' contact row and the half height of a head's pad.
proc ::ectile::buffer::load_rows {n} {
    set r ::ectile::rules::get
    set t ::ectile::template::get
    set a [$r Cnt.a]
    set v [$r {V1.a + 2 * M2.c}]
    set load_w [::ectile::sizing::drive $n load_width]
    set head_inset [expr {[$r Cnd.d] - [$r M1.c1]}]
    set poly_len [expr {2 * [::ectile::res::head] + [::ectile::sizing::drive $n load_length]}]
    set pad_half [expr {max([$r M1.d] / ($load_w - 2 * $head_inset) / 2.0 + 0.0025, $v / 2.0 + [$r {V1.c - M2.c}])}]
    set height [$t height]
    set rail_bottom [expr {$height - [$t rail_half]}]
    # The joint plates run along the Metal2 rail for more than a micron.
    set top_y [expr {min($rail_bottom - [$r M1.e] - max($pad_half, $a / 2.0), \
                         $rail_bottom - max([$r M2.b], [$r M2.e]) - $v / 2.0)}]
    set poly_top [expr {min($top_y + $a / 2.0 + [$r Cnd.d], \
                            $height - [$t psd_rppd_growth] - [$t psd_spacing] / 2.0)}]
    return [list [::ectile::draw::snap [expr {$poly_top - $poly_len}]] $top_y $pad_half]
}

# VIA2 FIELD
# Via2 cuts at the least pitch, centred in x0 y0 x1 y1 with their Metal
# ends inside, at most most_across by most_along.  Returns the count.  The
# kit's KLayout deck asks a wider spacing (Vn.b1) of an array of more than
# Vn.b1_nr cuts both ways, which a caller keeps by its limits.
proc ::ectile::buffer::field_count {x0 y0 x1 y1 most_across most_along} {
    return [via2_field $x0 $y0 $x1 $y1 $most_across $most_along 0]
}

proc ::ectile::buffer::via2_field {x0 y0 x1 y1 most_across most_along {draw 1}} {
    set r ::ectile::rules::get
    set v [$r {V2.a + 2 * V2.c}]
    set step [expr {$v + [$r {V2.b - 2 * V2.c}]}]
    # Metal2 and Metal3 hold a cut by their ends along the longer side of
    # the field, and by nothing across it.
    set end [expr {$v / 2.0 + [$r {V2.c1 - V2.c}]}]
    set side [expr {$v / 2.0}]
    if {$x1 - $x0 >= $y1 - $y0} {
        lassign [list $end $side] margin_x margin_y
    } else {
        lassign [list $side $end] margin_x margin_y
    }
    if {$x1 - $x0 < 2 * $margin_x - 1e-9 || $y1 - $y0 < 2 * $margin_y - 1e-9} {
        return 0
    }
    set across [expr {min($most_across, int(floor(($x1 - $x0 - 2 * $margin_x) / $step + 1e-9)) + 1)}]
    set along [expr {min($most_along, int(floor(($y1 - $y0 - 2 * $margin_y) / $step + 1e-9)) + 1)}]
    if {!$draw} {
        return [expr {$across * $along}]
    }
    set first_x [::ectile::draw::snap [expr {($x0 + $x1) / 2.0 - ($across - 1) * $step / 2.0}]]
    set first_y [::ectile::draw::snap [expr {($y0 + $y1) / 2.0 - ($along - 1) * $step / 2.0}]]
    for {set i 0} {$i < $across} {incr i} {
        for {set k 0} {$k < $along} {incr k} {
            set x [expr {$first_x + $i * $step}]
            set y [expr {$first_y + $k * $step}]
            ::ectile::draw::rect v2 [expr {$x - $v / 2.0}] [expr {$y - $v / 2.0}] [expr {$x + $v / 2.0}] [expr {$y + $v / 2.0}]
        }
    }
    return [expr {$across * $along}]
}

# PROBES OF THE HELD CURRENT
# Where draw puts each piece that carries load or tail current, as the
# held-input check reads the .mag back (::ectile::invariants::held_check):
# {metal name layers x y along a b}, a cross-section of layers through
# x y across a current that runs along x or y, and {cuts name layer x0 y0
# x1 y1 a b}, the cuts in a box.  a and b are the shares of the cell's
# current with Y_N's load on and with Y's.
namespace eval ::ectile::buffer {
    variable probes {}
}

proc ::ectile::buffer::probe {args} {
    variable probes
    lappend probes $args
}

# The x nearest to x, stepping one way, that no column {x0 x1} comes
# within a grid step of.
proc ::ectile::buffer::clear_of {columns x way} {
    set margin 0.005
    for {set k 0} {$k < 400} {incr k} {
        set at [expr {$x + $way * $k * 0.005}]
        set clear 1
        foreach {left right} $columns {
            if {$at > $left - $margin && $at < $right + $margin} {
                set clear 0
                break
            }
        }
        if {$clear} {
            return $at
        }
    }
    error "no place clear of the columns near $x"
}

proc ::ectile::buffer::write_probes {path} {
    variable probes
    set f [open $path w]
    puts $f "# Generated by layout/cells/ectile_cmlbuf.tcl beside the .mag it draws."
    foreach probe $probes {
        puts $f [list {*}$probe]
    }
    close $f
}

proc ::ectile::buffer::draw {n magdir gdsdir} {
    variable probes
    set probes {}
    set r ::ectile::rules::get
    set t ::ectile::template::get
    set d ::ectile::draw
    set p [plan $n]
    set name [dict get $p name]
    set st [dict get $p stack]
    set it [dict get $p tail_current_ua]
    set pitch [$t pitch]
    set a [$r Cnt.a]
    set end [$r M1.c1]
    set width [dict get $p width]
    set centre [expr {$width / 2.0}]
    set height [$t height]
    set via_half [dict get $st via_half]
    set m2_end [dict get $st m2_end]
    set landing [dict get $st landing]
    set fingers [dict get $p pair_fingers]
    set v [$r {V1.a + 2 * M2.c}]
    set m2_space [$r M2.b]
    set need [cuts $it]
    set full [m2_width $it]
    puts [report $p]

    $d\::frame $name $width
    if {[dict get $p own_ties]} {
        $d\::vss_ties $width
    }

    # TAIL
    # The gate bar and its pc sit on the VBN track, so the via stack is straight.
    set tail_span [dict get $p tail_span]
    set tail_x [$d\::snap [expr {$centre - $tail_span / 2.0}]]
    set tail [::ectile::nmos::mirror $tail_x [dict get $p tail_pitch] [dict get $p tail_fingers] \
                  [dict get $p tail_finger_width] [dict get $p tail_length] 1 [dict get $p node_side]]
    set tail_m1 [dict get $tail m1]
    set node0 [dict get $tail node0]
    set node_side [dict get $tail node1]
    set node1 [dict get $st node1]
    if {abs($node0 - [dict get $st node0]) > 1e-6 || $node_side > $node1 + 1e-6} {
        error "$name: the tail's node bar is not where the plan put it"
    }

    # PAIR
    # Contacts 0 to 2N; the middle one is a shared source, and the roles
    # alternate out from it.
    set pair_span [dict get $p pair_span]
    set pair_x [$d\::snap [expr {$centre - $pair_span / 2.0}]]
    set pair [::ectile::nmos::draw $pair_x [dict get $p pair_pitch] [expr {2 * $fingers}] \
                  [dict get $p pair_finger_width] [dict get $p pair_length] [dict get $st pair_y0]]
    set contacts [dict get $pair contacts]
    set pair_m1 [dict get $pair m1]
    lassign [dict get $pair diff] diff_x0 diff_y0 diff_x1 diff_y1
    set sources {}
    set drains [dict create Y_N {} Y {}]
    for {set k 0} {$k <= 2 * $fingers} {incr k} {
        if {abs($k - $fingers) % 2 == 0} {
            lappend sources $k
        } elseif {$k < $fingers} {
            dict lappend drains Y_N $k
        } else {
            dict lappend drains Y $k
        }
    }
    # node bar over the pair's sources and the tail's drains
    set xs {}
    foreach k $sources {
        lassign [lindex $pair_m1 $k] x0 y0 x1 y1
        lappend xs $x0 $x1
    }
    for {set k 1} {$k < [llength $tail_m1]} {incr k 2} {
        lassign [lindex $tail_m1 $k] x0 y0 x1 y1
        lappend xs $x0 $x1
    }
    $d\::rect m1 [tcl::mathfunc::min {*}$xs] $node0 [tcl::mathfunc::max {*}$xs] $node_side
    set xs {}
    foreach k $sources {
        lassign [lindex $pair_m1 $k] x0 y0 x1 y1
        lappend xs $x0 $x1
    }
    set tall_x0 [tcl::mathfunc::min {*}$xs]
    $d\::rect m1 $tall_x0 $node0 [tcl::mathfunc::max {*}$xs] $node1
    foreach k $sources {
        lassign [lindex $pair_m1 $k] x0 y0 x1 y1
        $d\::rect m1 $x0 $node0 $x1 $y1
    }
    # The tail's half beyond the middle crosses it with an input held; the
    # side of the bar carries the tail's current from its end to the pair.
    # Each probe stands between the columns that meet the bar.
    set columns {}
    foreach box [concat $pair_m1 $tail_m1] {
        lappend columns [lrange $box 0 0] [lrange $box 2 2]
    }
    set node_y [expr {($node0 + $node_side) / 2.0}]
    probe metal "node bar at the middle" {metal1} [clear_of $columns $centre 1] $node_y x 0.5 0.5
    set share [expr {($tall_x0 - $tail_x) / double($tail_span)}]
    if {$share > 0} {
        probe metal "node bar beside the pair" {metal1} [clear_of $columns [expr {$tall_x0 - 0.05}] -1] \
            $node_y x $share $share
    }
    set count [llength $sources]
    lassign [lindex $pair_m1 [lindex $sources 0]] x0 y0 x1 y1
    probe metal "pair source column" {metal1} [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}] y \
        [expr {1.0 / $count}] [expr {1.0 / $count}]
    set tail_sources [expr {([llength $tail_m1] + 1) / 2}]
    lassign [lindex $tail_m1 0] x0 y0 x1 y1
    probe metal "tail source column" {metal1} [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}] y \
        [expr {1.0 / $tail_sources}] [expr {1.0 / $tail_sources}]
    # a via1 on every drain, under the output bar
    set drain_via_y [dict get $st drain_via_y]
    foreach out {Y_N Y} shares {{1 0} {0 1}} {
        foreach k [dict get $drains $out] {
            $d\::via1 [lindex $contacts $k] $drain_via_y y x 0
        }
        set k [lindex [dict get $drains $out] 0]
        set x [lindex $contacts $k]
        set count [llength [dict get $drains $out]]
        probe cuts "$out drain via" via1 [expr {$x - $v / 2.0}] [expr {$drain_via_y - $v / 2.0}] \
            [expr {$x + $v / 2.0}] [expr {$drain_via_y + $v / 2.0}] \
            [expr {[lindex $shares 0] / double($count)}] [expr {[lindex $shares 1] / double($count)}]
    }

    # GATE STRAPS AND INPUT VIAS
    # A pc on every finger, strapped in Metal1 out to the input via one
    # track outside the pair.
    set pc_y [dict get $st pc_y]
    set track0 [$t m2_offset]
    set outer_x0 [dict get $p outer_x0]
    set load_w [dict get $p load_w]
    set segment_pitch [dict get $p segment_pitch]
    set to_poly [dict get $p to_poly]
    set inner_edge [expr {$outer_x0 + $segment_pitch + $load_w}]
    set a_x [expr {$track0 + ceil(($inner_edge + $to_poly + $landing - $track0) / $pitch - 1e-9) * $pitch}]
    set an_x [expr {2 * $centre - $a_x}]
    set gates [dict get $pair gates]
    set l2 [expr {[dict get $p pair_length] / 2.0}]
    foreach gx $gates {
        $d\::rect poly [expr {$gx - $l2}] [dict get $pair poly_top] [expr {$gx + $l2}] $pc_y
        $d\::poly_contact $gx $pc_y x 0
    }
    set strap_half [dict get $st strap_half]
    $d\::rect m1 [expr {$a_x - $via_half}] [expr {$pc_y - $strap_half}] \
        [expr {[lindex $gates [expr {$fingers - 1}]] + $a / 2.0 + $end}] [expr {$pc_y + $strap_half}]
    $d\::rect m1 [expr {[lindex $gates $fingers] - $a / 2.0 - $end}] [expr {$pc_y - $strap_half}] \
        [expr {$an_x + $via_half}] [expr {$pc_y + $strap_half}]
    foreach x [list $a_x $an_x] {
        $d\::via1 $x $pc_y x y
    }

    # LOADS
    # Segments from the top down: the top heads keep M1.e of their grown
    # pads from the VDD rail, their vias' Metal2 keeps the rail's Metal2
    # band, and the pSD grown around them keeps half its spacing from the
    # top edge.
    set load_length [dict get $p load_length]
    lassign [load_rows $n] load_y0 top_y pad_half
    if {$load_y0 - [$t psd_rppd_growth] - [$r pSD.j] < [lindex [dict get $tail diff] 3] - 1e-9} {
        error "$name: the loads' pSD reaches the tail; the row is too low"
    }
    set head_bottom [expr {$load_y0 + [$r Cnd.d] + $a / 2.0 - max($pad_half, $via_half)}]
    if {$head_bottom < $node_side + [$r M1.b] - 1e-9} {
        error "$name: the loads' bottom heads meet the node bar; the row is too low"
    }
    set outer_n [expr {$outer_x0 + $load_w / 2.0}]
    set inner_n [expr {$outer_n + $segment_pitch}]
    set inner_p [expr {2 * $centre - $inner_n}]
    set outer_p [expr {2 * $centre - $outer_n}]
    if {$inner_n + $load_w / 2.0 + [dict get $p psd_gap] > $diff_x0 + 1e-9} {
        error "$name: the loads' pSD reaches the pair"
    }
    set strap [dict get $p strap]
    set strap_x0 [dict get $p strap_x0]
    set bar0 [dict get $st bar0]
    set bar1 [dict get $st bar1]
    set joints {}
    foreach {outer inner side out} [list $outer_n $inner_n -1 Y_N $outer_p $inner_p 1 Y] {
        set o [::ectile::res::draw $outer $load_w $load_length $load_y0]
        set i [::ectile::res::draw $inner $load_w $load_length $load_y0]
        # The VDD strap runs along the side edge; mirrored on the right.
        if {$side < 0} {
            set sx0 $strap_x0
            set sx1 [expr {$strap_x0 + $strap}]
        } else {
            set sx1 [expr {$width - $strap_x0}]
            set sx0 [expr {$sx1 - $strap}]
        }
        # JOINT OF THE TOP HEADS
        # Vias on both top heads under one Metal2 plate, clear of the strap,
        # or the heads' pads joined in Metal1.
        lassign [dict get $o top] ox0 oy0 ox1 oy1
        lassign [dict get $i top] ix0 iy0 ix1 iy1
        set ty [dict get $o top_y]
        if {[dict get $p load_metal] eq "m1"} {
            $d\::rect m1 [expr {min($ox0, $ix0)}] $oy0 [expr {max($ox1, $ix1)}] $oy1
            # VDD strap along the side edge to the outer bottom head
            lassign [dict get $o bottom] bx0 by0 bx1 by1
            if {$side < 0} {
                $d\::rect m1 $sx0 $by0 $bx1 $by1
            } else {
                $d\::rect m1 $bx0 $by0 $sx1 $by1
            }
            $d\::rect m1 $sx0 $by0 $sx1 $height
            lassign [expr {$side < 0 ? {1 0} : {0 1}}] on_a on_b
            set gap_x [expr {$side < 0 ? ($ox1 + $ix0) / 2.0 : ($ix1 + $ox0) / 2.0}]
            probe metal "$out joint of the top heads" {metal1} $gap_x [expr {($oy0 + $oy1) / 2.0}] x $on_a $on_b
            probe metal "$out VDD strap" {metal1} [expr {($sx0 + $sx1) / 2.0}] [expr {($by1 + $height) / 2.0 - 0.2}] y $on_a $on_b
            set into [expr {$side < 0 ? $sx1 + 0.05 : $sx0 - 0.05}]
            probe metal "$out VDD into the outer head" {metal1} $into [expr {($by0 + $by1) / 2.0}] x $on_a $on_b
            # no Metal2 here: the joint plate and the VDD plate are the strap's
            set jx0 $ox0
            set jx1 $ox0
            set jy0 $height
            set px0 $sx0
            set px1 $sx1
            set hy [dict get $o bottom_y]
        } else {
            if {$side < 0} {
                set free0 [expr {max($ox0, $sx1 + $m2_space)}]
                set free1 $ox1
            } else {
                set free0 $ox0
                set free1 [expr {min($ox1, $sx0 - $m2_space)}]
            }
            set o_vias [head_vias $free0 $free1 $ty $need "$name: the outer top head of $out"]
            set i_vias [head_vias $ix0 $ix1 $ty $need "$name: the inner top head of $out"]
            set xs [concat $o_vias $i_vias]
            set jx0 [expr {[tcl::mathfunc::min {*}$xs] - $m2_end}]
            set jx1 [expr {[tcl::mathfunc::max {*}$xs] + $m2_end}]
            set jy1 [expr {$ty + $v / 2.0}]
            set jy0 [expr {$jy1 - max($full, $v)}]
            $d\::rect m2 $jx0 $jy0 $jx1 $jy1
            lappend joints [list $jx0 $jy0 $jx1 $jy1]
            lassign [expr {$side < 0 ? {1 0} : {0 1}}] on_a on_b
            set gap_x [expr {$side < 0 ? ($ox1 + $ix0) / 2.0 : ($ix1 + $ox0) / 2.0}]
            probe metal "$out joint plate" {metal2} $gap_x [expr {($jy0 + $jy1) / 2.0}] x $on_a $on_b
            foreach vias [list $o_vias $i_vias] head {outer inner} {
                probe cuts "$out $head top head vias" via1 [expr {[lindex $vias 0] - $v / 2.0}] [expr {$ty - $v / 2.0}] \
                    [expr {[lindex $vias end] + $v / 2.0}] [expr {$ty + $v / 2.0}] $on_a $on_b
            }
            # VDD PLATE AND STRAP
            # Vias on the outer bottom head; the plate carries the current from
            # the strap along the head.
            lassign [dict get $o bottom] bx0 by0 bx1 by1
            set hy [dict get $o bottom_y]
            set b_vias [head_vias $bx0 $bx1 $hy $need "$name: the outer bottom head of $out"]
            set py0 [expr {$hy - $v / 2.0}]
            set py1 [expr {$py0 + max($full, $v)}]
            set px0 [expr {min($sx0, [lindex $b_vias 0] - $m2_end)}]
            set px1 [expr {max($sx1, [lindex $b_vias end] + $m2_end)}]
            # The strap is Metal3 too, joined by a field of via2 along it, so
            # that the current enters the Metal2 and the Metal3 rails side by
            # side: a held X8 and its flipped twin put 3.2 mA into the rails
            # here, more than the Metal2 rail alone carries (doc/template.md).
            # Two fields, each no more than Vn.b1_nr across one way and a
            # Vn.b1 apart: along the strap above the plate, and along the plate
            # beside the strap.  The plate rises over the outer load, toward
            # the joint plate, only as far as the fields need, since it loads
            # the load's middle node.
            set most [::ectile::template::deck_rule Vn.b1_nr]
            set apart [expr {[::ectile::template::deck_rule Vn.b1] - [::ectile::template::deck_rule Vn.b] + [$r {V2.b - 2 * V2.c}]}]
            set rail3 [expr {$height - [lindex [dict get [$t rail_widths] vdd] 2] / 2.0 - [$r M3.b]}]
            set highest [expr {$jy0 - max($m2_space, [$r M2.e])}]
            if {$highest < $py1 - 1e-9} {
                error "$name: the VDD plate of $out meets its joint plate"
            }
            set step [expr {$v + [$r {V2.b - 2 * V2.c}]}]
            while {1} {
                set count [field_count $sx0 [expr {$py1 + $apart}] $sx1 $rail3 $most 1000]
                if {$side < 0} {
                    incr count [field_count [expr {$sx1 + $apart}] $py0 $px1 $py1 1000 $most]
                } else {
                    incr count [field_count $px0 $py0 [expr {$sx0 - $apart}] $py1 1000 $most]
                }
                if {$count >= [dict get $p strap_via2] || $py1 + $step > $highest + 1e-9} break
                set py1 [expr {$py1 + $step}]
            }
            if {$count < [dict get $p strap_via2]} {
                error "$name: the VDD strap of $out holds $count via2, and it needs [dict get $p strap_via2]"
            }
            foreach layer {m2 m3} {
                $d\::rect $layer $px0 $py0 $px1 $py1
                $d\::rect $layer $sx0 $py0 $sx1 $height
            }
            via2_field $sx0 [expr {$py1 + $apart}] $sx1 $rail3 $most 1000
            if {$side < 0} {
                via2_field [expr {$sx1 + $apart}] $py0 $px1 $py1 1000 $most
            } else {
                via2_field $px0 $py0 [expr {$sx0 - $apart}] $py1 1000 $most
            }
            # The strap and plate are Metal2 and Metal3 side by side, which
            # share the current as their widths do.
            probe metal "$out VDD strap" {metal2 metal3} [expr {($sx0 + $sx1) / 2.0}] [expr {($py1 + $rail3) / 2.0}] y $on_a $on_b
            set into [expr {$side < 0 ? $sx1 + 0.05 : $sx0 - 0.05}]
            probe metal "$out VDD plate" {metal2 metal3} $into [expr {($py0 + $py1) / 2.0}] x $on_a $on_b
            probe cuts "$out outer bottom head vias" via1 [expr {[lindex $b_vias 0] - $v / 2.0}] [expr {$hy - $v / 2.0}] \
                [expr {[lindex $b_vias end] + $v / 2.0}] [expr {$hy + $v / 2.0}] $on_a $on_b
        }
        # OUTPUT PLATE AND BAR
        # Vias on the inner bottom head; the plate runs to the bar over the
        # drains, both as wide as the whole tail current needs.  The plate
        # reaches down to the bar too, as in a taller row the heads sit
        # above it.
        lassign [dict get $i bottom] hx0 hy0 hx1 hy1
        set h_vias [head_vias $hx0 $hx1 $hy $need "$name: the inner bottom head of $out"]
        set qx0 [expr {[lindex $h_vias 0] - $m2_end}]
        set qx1 [expr {[lindex $h_vias end] + $m2_end}]
        set qy0 [expr {min($hy - $v / 2.0, $bar0)}]
        set qy1 [expr {max($hy - $v / 2.0 + max($full, $v), $bar1)}]
        if {$side < 0 && $px1 + $m2_space > $qx0 + 1e-9 || $side > 0 && $qx1 + $m2_space > $px0 + 1e-9} {
            error "$name: the VDD and output plates of $out meet"
        }
        if {$qy1 + $m2_space > $jy0 + 1e-9} {
            error "$name: the output plate of $out meets its joint plate"
        }
        set ks [dict get $drains $out]
        set xs [list $qx0 $qx1]
        foreach k $ks {
            lappend xs [expr {[lindex $contacts $k] - $m2_end}] [expr {[lindex $contacts $k] + $m2_end}]
        }
        set bar_x0 [tcl::mathfunc::min {*}$xs]
        set bar_x1 [tcl::mathfunc::max {*}$xs]
        $d\::rect m2 $qx0 $qy0 $qx1 $qy1
        $d\::rect m2 $bar_x0 $bar0 $bar_x1 $bar1
        lassign [expr {$side < 0 ? {1 0} : {0 1}}] on_a on_b
        probe cuts "$out inner bottom head vias" via1 [expr {[lindex $h_vias 0] - $v / 2.0}] [expr {$hy - $v / 2.0}] \
            [expr {[lindex $h_vias end] + $v / 2.0}] [expr {$hy + $v / 2.0}] $on_a $on_b
        probe metal "$out output plate" {metal2} [expr {($qx0 + $qx1) / 2.0}] [expr {$hy + $v / 2.0 + 0.05}] y $on_a $on_b
        # the bar carries it all from the plate to the first drain
        set first [expr {$side < 0 ? [lindex $contacts [lindex $ks 0]] - $m2_end : [lindex $contacts [lindex $ks end]] + $m2_end}]
        set bar_x [expr {$side < 0 ? ($qx1 + $first) / 2.0 : ($qx0 + $first) / 2.0}]
        probe metal "$out output bar" {metal2} $bar_x [expr {($bar0 + $bar1) / 2.0}] x $on_a $on_b
        # PIN STRIPE
        # On a track over the bar, away from the input's stripe and clear of
        # the joint plate; two pitches outside the input's first.
        set pin_x ""
        foreach step {2 3 -2 -3 1 -1} {
            set x [expr {$side < 0 ? $a_x - $step * $pitch : $an_x + $step * $pitch}]
            set x0 [expr {$x - [$r M2.a] / 2.0}]
            set x1 [expr {$x + [$r M2.a] / 2.0}]
            if {$x0 < $bar_x0 - 1e-9 || $x1 > $bar_x1 + 1e-9} continue
            if {[dict get $st stripe1] + $m2_space > $jy0 + 1e-9
                && $x1 + $m2_space > $jx0 + 1e-9 && $x0 - $m2_space < $jx1 - 1e-9} continue
            set pin_x $x
            break
        }
        if {$pin_x eq ""} {
            error "$name: no $out pin track lies over its output bar"
        }
        dict set outputs $out $pin_x
    }

    # PINS
    # Short stripes, each crossing the two Metal3 tracks nearest its vias, so
    # the input and output nets carry little wire; the output stripes rise
    # from their bars.
    set stripe [expr {[$r M2.a] / 2.0}]
    set stripe0 [dict get $st stripe0]
    set stripe1 [dict get $st stripe1]
    set index 1
    foreach {pin x} [list A $a_x A_N $an_x Y [dict get $outputs Y] Y_N [dict get $outputs Y_N]] {
        set y0 [expr {[string match Y* $pin] ? $bar0 : $stripe0}]
        $d\::rect m2 [expr {$x - $stripe}] $y0 [expr {$x + $stripe}] $stripe1
        $d\::pin $pin m2 [expr {$x - $stripe}] $y0 [expr {$x + $stripe}] $stripe1 $index signal \
            [expr {[string match Y* $pin] ? "output" : "input"}]
        incr index
    }
    $d\::frame_pins $width $index
    $d\::finish $name $width $magdir $gdsdir
    write_probes [file join $magdir $name.probes]
    return $width
}

# ONE PROC A DRIVE
foreach drive [::ectile::sizing::family drives] {
    proc ::ectile::cells::ectile_cmlbuf_$drive {magdir gdsdir} \
        "return \[::ectile::buffer::draw $drive \$magdir \$gdsdir\]"
}
