# ectile_cmlbuf_N: the buffer family, one generator for every drive.
# Drive n is an nMOS pair with folded rppd loads and a tail fed from VBN.
#
#   VDD rail
#   load Y_N (two segments)   gate straps, A and A_N pins   load Y (two segments)
#   VDD strap, joint at top   Y_N and Y bars over the pair   joint at top, VDD strap
#                             pair  A fingers | A_N fingers
#   tail node bar (Metal1), full width
#   tail  S D S D ... S, gates joined by a poly bar on the VBN track
#   VSS rail
#
# Each load's two ends lie at its bottom heads, level with the pair, so the
# output nets stay short; the segments join at their top heads and VDD comes
# down a strap along the side edge.  The pair's two sides share the middle
# source; a side with an odd finger count ends in a drain.  Every pair
# finger has its own pc, strapped in Metal1, as eq. 3 takes it.
#
# plan runs without Magic (tclsh with the rules and the row loaded), so the
# CDL generator takes the same finger choice as the layout.

namespace eval ::ectile::buffer {}
namespace eval ::ectile::cells {}

# METAL1 WIDTH FOR A CURRENT
# Width that carries current_ua at the kit's Metal1 DC density, at least M1.a,
# on the 10 nm grid.
proc ::ectile::buffer::m1_width {current_ua} {
    ::ectile::sizing::positive m1_width current $current_ua
    set density [::ectile::template::get m1_dc_ma_per_um]
    set w [expr {$current_ua / 1000.0 / $density}]
    return [expr {max([::ectile::rules::get M1.a], ceil($w * 100.0 - 1e-6) / 100.0)}]
}

# VERTICAL STACK
# From the tail up, for a pair finger of finger_width: the pair's
# diffusion, the output bars and the gate straps, and the pin stripes
# that cross two free Metal3 tracks.  Returns a dict of y values and fits,
# 1 when the stack stays clear of the VDD rail and its Metal2 band.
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
    # The node bar carries a share of the tail current sideways; a quarter
    # bounds it, since the pair's sources lie over the middle of the tail.
    set node1 [expr {$node0 + [m1_width [expr {$it / 4.0}]]}]
    # pair; its endcaps keep Gat.b from the tail endcaps below them
    set pair_y0 [expr {max($tail_poly_top + [$r Gat.b] + [$r Gat.c], $node1 + [$r M1.b] + $end - [$r Cnt.c])}]
    set diff_y1 [expr {$pair_y0 + $finger_width}]
    set source_top [expr {$diff_y1 - [$r Cnt.c] + $end}]
    # output bars; the pin's via pad on a bar keeps M1.b from the sources
    set via_half [expr {[$r {V1.a + 2 * M2.c}] / 2.0 + [$r {V1.c - M2.c}]}]
    set bar_width [m1_width [expr {$it / 2.0}]]
    set bar0 [expr {$source_top + [$r M1.b]}]
    set bar1 [expr {$bar0 + max($bar_width, 2 * $via_half)}]
    set bar_y [expr {($bar0 + $bar1) / 2.0}]
    # gate straps above the bars; a strap along x holds its pc by M1.c1
    # at the ends only, so it is as tall as the contact or the via pad
    set landing [expr {$a / 2.0 + [$r Cnd.d]}]
    set strap_half [expr {max($a / 2.0, $via_half)}]
    # The strap keeps a Metal2 pitch from the bar, more than the rules ask,
    # since their coupling is gate to drain and the input sees it doubled
    # by the gain (x1_tran at ss: 0.892 at M1.b, 0.905 at a pitch).  A bar
    # past the deck's wide-line width needs M1.e in any case.
    set gap [expr {max([$r M1.b], [$t pitch])}]
    if {$bar_width > [::ectile::template::deck_rule M1.e_w] - 1e-9} {
        set gap [expr {max($gap, [$r M1.e])}]
    }
    set pc_y [expr {max($bar1 + $gap + $strap_half, \
                        $diff_y1 + [$r Cnt.e] + $a / 2.0, \
                        $diff_y1 + [$r Gat.d] + $landing)}]
    # pin stripes; a track counts when a via2 landing fits around it
    set landing2 [expr {[$r {V2.a + 2 * V2.c}] / 2.0 + [$r {V2.c1 - V2.c}]}]
    set track [$t track]
    set low [expr {min($bar_y, $pc_y) - $via_half}]
    set high [expr {max($bar_y, $pc_y) + $via_half}]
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
                bar0 $bar0 bar1 $bar1 bar_y $bar_y pc_y $pc_y stripe0 $stripe0 stripe1 $stripe1 \
                via_half $via_half strap_half $strap_half landing $landing fits $fits]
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

    # loads and straps; each side carries half the tail current on average
    set strap [m1_width [expr {$it / 2.0}]]
    set strap_x0 [$t m1_edge]
    set load_w [::ectile::sizing::drive $n load_width]
    set head_inset [expr {[$r Cnd.d] - $end}]
    set outer_x0 [expr {max([$t rppd_edge], $strap_x0 + $strap + [$r M1.b] - $head_inset)}]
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
proc ::ectile::buffer::draw {n magdir gdsdir} {
    set r ::ectile::rules::get
    set t ::ectile::template::get
    set d ::ectile::draw
    set p [plan $n]
    set name [dict get $p name]
    set st [dict get $p stack]
    set pitch [$t pitch]
    set a [$r Cnt.a]
    set end [$r M1.c1]
    set width [dict get $p width]
    set centre [expr {$width / 2.0}]
    set height [$t height]
    set via_half [dict get $st via_half]
    set landing [dict get $st landing]
    set fingers [dict get $p pair_fingers]
    puts [report $p]

    $d\::frame $name $width

    # TAIL
    # The gate bar and its pc sit on the VBN track, so the via stack is straight.
    set tail_span [dict get $p tail_span]
    set tail_x [$d\::snap [expr {$centre - $tail_span / 2.0}]]
    set node_width [expr {[dict get $st node1] - [dict get $st node0]}]
    set tail [::ectile::nmos::mirror $tail_x [dict get $p tail_pitch] [dict get $p tail_fingers] \
                  [dict get $p tail_finger_width] [dict get $p tail_length] 1 $node_width]
    set tail_m1 [dict get $tail m1]
    set node0 [dict get $tail node0]
    set node1 [dict get $tail node1]
    if {abs($node0 - [dict get $st node0]) > 1e-6 || abs($node1 - [dict get $st node1]) > 1e-6} {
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
    $d\::rect m1 [tcl::mathfunc::min {*}$xs] $node0 [tcl::mathfunc::max {*}$xs] $node1
    foreach k $sources {
        lassign [lindex $pair_m1 $k] x0 y0 x1 y1
        $d\::rect m1 $x0 $node0 $x1 $y1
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
    # pads from the VDD rail, and the pSD grown around them keeps half its
    # spacing from the top edge.
    set head [::ectile::res::head]
    set load_length [dict get $p load_length]
    set head_inset [dict get $p head_inset]
    set poly_len [expr {2 * $head + $load_length}]
    set pad_half [expr {[$r M1.d] / ($load_w - 2 * $head_inset) / 2.0 + 0.0025}]
    set rail_bottom [expr {$height - [$t rail_half]}]
    set top_y [expr {$rail_bottom - [$r M1.e] - max($pad_half, $a / 2.0)}]
    set poly_top [expr {min($top_y + $a / 2.0 + [$r Cnd.d], \
                            $height - [$t psd_rppd_growth] - [$t psd_spacing] / 2.0)}]
    set load_y0 [$d\::snap [expr {$poly_top - $poly_len}]]
    if {$load_y0 - [$t psd_rppd_growth] - [$r pSD.j] < [lindex [dict get $tail diff] 3] - 1e-9} {
        error "$name: the loads' pSD reaches the tail; the row is too low"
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
    set bar_y [dict get $st bar_y]
    foreach {outer inner side out} [list $outer_n $inner_n -1 Y_N $outer_p $inner_p 1 Y] {
        set o [::ectile::res::draw $outer $load_w $load_length $load_y0]
        set i [::ectile::res::draw $inner $load_w $load_length $load_y0]
        # joint of the top heads
        lassign [dict get $o top] ox0 oy0 ox1 oy1
        lassign [dict get $i top] ix0 iy0 ix1 iy1
        $d\::rect m1 [expr {min($ox0, $ix0)}] $oy0 [expr {max($ox1, $ix1)}] $oy1
        # VDD strap along the side edge to the outer bottom head
        lassign [dict get $o bottom] bx0 by0 bx1 by1
        if {$side < 0} {
            set sx0 $strap_x0
            set sx1 [expr {$strap_x0 + $strap}]
            $d\::rect m1 $sx0 $by0 $bx1 $by1
        } else {
            set sx1 [expr {$width - $strap_x0}]
            set sx0 [expr {$sx1 - $strap}]
            $d\::rect m1 $bx0 $by0 $sx1 $by1
        }
        $d\::rect m1 $sx0 $by0 $sx1 $height
        # output bar from the drains over the outer contact to the inner
        # bottom head
        lassign [dict get $i bottom] hx0 hy0 hx1 hy1
        set hx [expr {($hx0 + $hx1) / 2.0}]
        set post [m1_width [expr {[dict get $p tail_current_ua] / 2.0}]]
        set post0 [expr {$hx - $post / 2.0}]
        set post1 [expr {$hx + $post / 2.0}]
        set xs [list $post0 $post1]
        foreach k [dict get $drains $out] {
            lassign [lindex $pair_m1 $k] dx0 dy0 dx1 dy1
            $d\::rect m1 $dx0 $dy0 $dx1 $bar1
            lappend xs $dx0 $dx1
        }
        set bar_x0 [tcl::mathfunc::min {*}$xs]
        set bar_x1 [tcl::mathfunc::max {*}$xs]
        $d\::rect m1 $bar_x0 $bar0 $bar_x1 $bar1
        $d\::rect m1 $post0 [expr {min($hy0, $bar0)}] $post1 [expr {max($hy1, $bar1)}]
        # pin stripe on the track two pitches outside the input's, over the
        # bar, so that the input and output stripes do not run side by side
        set pin_x ""
        foreach step {2 1} {
            set x [expr {$side < 0 ? $a_x - $step * $pitch : $an_x + $step * $pitch}]
            if {$x - [$r M2.a] / 2.0 >= $bar_x0 - 1e-9 && $x + [$r M2.a] / 2.0 <= $bar_x1 + 1e-9} {
                set pin_x $x
                break
            }
        }
        if {$pin_x eq ""} {
            error "$name: no $out pin track lies over its output bar"
        }
        dict set outputs $out $pin_x
    }

    # PINS
    # Short stripes, each crossing the two Metal3 tracks nearest its vias, so
    # the input and output nets carry little wire.
    foreach out {Y_N Y} {
        $d\::via1 [dict get $outputs $out] $bar_y x y
    }
    set stripe [expr {[$r M2.a] / 2.0}]
    set stripe0 [dict get $st stripe0]
    set stripe1 [dict get $st stripe1]
    set index 1
    foreach {pin x} [list A $a_x A_N $an_x Y [dict get $outputs Y] Y_N [dict get $outputs Y_N]] {
        $d\::rect m2 [expr {$x - $stripe}] $stripe0 [expr {$x + $stripe}] $stripe1
        $d\::pin $pin m2 [expr {$x - $stripe}] $stripe0 [expr {$x + $stripe}] $stripe1 $index signal \
            [expr {[string match Y* $pin] ? "output" : "input"}]
        incr index
    }
    $d\::frame_pins $width $index
    $d\::finish $name $width $magdir $gdsdir
    return $width
}

# ONE PROC A DRIVE
foreach drive [::ectile::sizing::family drives] {
    proc ::ectile::cells::ectile_cmlbuf_$drive {magdir gdsdir} \
        "return \[::ectile::buffer::draw $drive \$magdir \$gdsdir\]"
}
