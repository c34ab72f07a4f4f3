# ectile_cmlbuf_1: nMOS pair with folded rppd loads and a tail fed from VBN.
#
#   VDD rail
#   load Y_N (two segments)   pair gate bars, A and A_N pc   load Y (two segments)
#   VDD strap, joint at top   Y_N and Y bars over the pair   joint at top, VDD strap
#                             pair  S D(Y_N) S D(Y) S
#   tail node bar (Metal1), full width
#   tail  S D S D ... S, gates joined by a poly bar on the VBN track
#   VSS rail
#
# Each load's two ends lie at its bottom heads, level with the pair, so the
# output nets stay short; the segments join at their top heads and VDD comes
# down a strap along the side edge.

namespace eval ::ectile::cells {}

proc ::ectile::cells::ectile_cmlbuf_1 {magdir gdsdir} {
    set r ::ectile::rules::get
    set t ::ectile::template::get
    set s ::ectile::sizing::x1
    set d ::ectile::draw
    set pitch [$t pitch]
    set half_pitch [expr {$pitch / 2.0}]
    set a [$r Cnt.a]
    set end [$r M1.c1]
    if {[$s load_segments] != 2} {
        error "ectile_cmlbuf_1: the layout folds each load in two segments, not [$s load_segments]"
    }

    # COLUMN PITCHES
    # Contacted pitches at the rules; no contact here needs a Metal2 track.
    set tail_pitch [$d\::snap [expr {[$s tail_length] + 2 * [$r Cnt.f] + $a}]]
    set pair_pitch [$d\::snap [expr {[$s pair_length] + 2 * [$r Cnt.f] + $a}]]
    set tail_span [expr {[$s tail_fingers] * $tail_pitch}]
    set pair_span [expr {2 * [$s pair_fingers] * $pair_pitch}]
    set contact_edge [expr {$a / 2.0 + [$r Cnt.c]}]

    # WIDTH
    # From the side edge: VDD strap, outer and inner segment, the pSD gap to
    # the pair's diffusion, the pair, and the same on the other side.
    set strap [$r M1.a]
    set strap_x0 [$t m1_edge]
    set load_w [$s load_width]
    set head_inset [expr {[$r Cnd.d] - $end}]
    set outer_x0 [expr {max([$t rppd_edge], $strap_x0 + $strap + [$r M1.b] - $head_inset)}]
    set to_poly [$r {Sal.c + Sal.d} -kind spacing -layers {pres,xres *poly}]
    set to_diff [$r {Sal.c + Sal.d} -kind spacing -layers {pres,xres alldiff}]
    set segment_pitch [expr {$load_w + $to_poly}]
    set psd_gap [expr {max([$r pSD.j] + [$t psd_rppd_growth], $to_diff)}]
    set pair_diff0 [expr {$outer_x0 + $segment_pitch + $load_w + $psd_gap}]
    set need [expr {2 * $pair_diff0 + $pair_span + 2 * $contact_edge}]
    set need [expr {max($need, $tail_span + 2 * ($contact_edge + [$t diff_edge]))}]
    set width [::ectile::template::ceil_to $need $pitch]
    set centre [expr {$width / 2.0}]

    $d\::frame ectile_cmlbuf_1 $width
    set height [$t height]

    # TAIL
    # The gate bar and its pc sit on the VBN track, so the via stack is straight.
    set tail_x [$d\::snap [expr {$centre - $tail_span / 2.0}]]
    set tail [::ectile::nmos::mirror $tail_x $tail_pitch [$s tail_fingers] \
                  [$s tail_finger_width] [$s tail_length] 1]
    set tail_m1 [dict get $tail m1]
    set node0 [dict get $tail node0]
    set node1 [dict get $tail node1]

    # PAIR
    # Pair endcaps keep Gat.b from the tail endcaps below them.
    set pair_y0 [expr {max([dict get $tail poly_top] + [$r Gat.b] + [$r Gat.c], \
                           $node1 + [$r M1.b] + $end - [$r Cnt.c])}]
    set pair_x [$d\::snap [expr {$centre - $pair_span / 2.0}]]
    set pair [::ectile::nmos::draw $pair_x $pair_pitch [expr {2 * [$s pair_fingers]}] \
                  [$s pair_finger_width] [$s pair_length] $pair_y0]
    set contacts [dict get $pair contacts]
    set pair_m1 [dict get $pair m1]
    lassign [dict get $pair diff] diff_x0 diff_y0 diff_x1 diff_y1
    # The tail node bar spans both the pair and the tail drains.
    set node_x0 [expr {min([lindex [lindex $pair_m1 0] 0], [lindex [lindex $tail_m1 1] 0])}]
    set node_x1 [expr {max([lindex [lindex $pair_m1 end] 2], [lindex [lindex $tail_m1 end-1] 2])}]
    $d\::rect m1 $node_x0 $node0 $node_x1 $node1
    foreach k {0 2 4} {
        lassign [lindex $pair_m1 $k] x0 y0 x1 y1
        $d\::rect m1 $x0 $node0 $x1 $y1
    }

    # OUTPUT BARS
    # Each drain rises to a Metal1 bar that runs out over the outer source to
    # its load; the pin's via pad on the bar keeps M1.b from the sources.
    set via_half [expr {[$r {V1.a + 2 * M2.c}] / 2.0 + [$r {V1.c - M2.c}]}]
    set source_top [lindex [lindex $pair_m1 0] 3]
    set bar_y [expr {$source_top + [$r M1.b] + $via_half}]
    set bar0 [expr {$bar_y - [$r M1.a] / 2.0}]
    set bar1 [expr {$bar_y + [$r M1.a] / 2.0}]

    # GATE BARS AND INPUT CONTACTS
    # Input pc one track outside the pair, above the output pins' via pads.
    set landing [expr {$a / 2.0 + [$r Cnd.d]}]
    set pc_y [expr {max($bar_y + 2 * $via_half + [$r M1.b], \
                        $diff_y1 + [$r Cnt.e] + $a / 2.0, \
                        $diff_y1 + [$r Gat.d] + $landing)}]
    # The input pc keeps the resistor-to-poly spacing from the inner segment.
    set track0 [$t m2_offset]
    set inner_edge [expr {$outer_x0 + $segment_pitch + $load_w}]
    set a_x [expr {$track0 + ceil(($inner_edge + $to_poly + $landing - $track0) / $pitch - 1e-9) * $pitch}]
    set an_x [expr {2 * $centre - $a_x}]
    set gates [dict get $pair gates]
    set l2 [expr {[$s pair_length] / 2.0}]
    set n [$s pair_fingers]
    $d\::rect poly [expr {$a_x - $landing}] [expr {$pc_y - $landing}] \
        [expr {[lindex $gates [expr {$n - 1}]] + $l2}] [expr {$pc_y + $landing}]
    $d\::rect poly [expr {[lindex $gates $n] - $l2}] [expr {$pc_y - $landing}] \
        [expr {$an_x + $landing}] [expr {$pc_y + $landing}]
    foreach gx $gates {
        $d\::rect poly [expr {$gx - $l2}] [dict get $pair poly_top] [expr {$gx + $l2}] [expr {$pc_y + $landing}]
    }
    foreach x [list $a_x $an_x] {
        $d\::poly_contact $x $pc_y x 0
        $d\::via1 $x $pc_y x y
    }

    # LOADS
    # Segments from the top down: the top heads keep M1.b of their grown pads
    # from the VDD rail, and the pSD grown around them keeps half its spacing
    # from the top edge.
    set head [::ectile::res::head]
    set poly_len [expr {2 * $head + [$s load_length]}]
    set pad_half [expr {[$r M1.d] / ($load_w - 2 * $head_inset) / 2.0 + 0.0025}]
    set rail_bottom [expr {$height - [$t rail_half]}]
    # M1.e, the wide-line spacing, holds against the rail.
    set top_y [expr {$rail_bottom - [$r M1.e] - $pad_half}]
    set poly_top [expr {min($top_y + $a / 2.0 + [$r Cnd.d], \
                            $height - [$t psd_rppd_growth] - [$t psd_spacing] / 2.0)}]
    set load_y0 [$d\::snap [expr {$poly_top - $poly_len}]]
    if {$load_y0 - [$t psd_rppd_growth] - [$r pSD.j] < [lindex [dict get $tail diff] 3] - 1e-9} {
        error "ectile_cmlbuf_1: the loads' pSD reaches the tail; the row is too low"
    }
    set outer_n [expr {$outer_x0 + $load_w / 2.0}]
    set inner_n [expr {$outer_n + $segment_pitch}]
    set inner_p [expr {2 * $centre - $inner_n}]
    set outer_p [expr {2 * $centre - $outer_n}]
    if {$inner_n + $load_w / 2.0 + $psd_gap > $diff_x0 + 1e-9} {
        error "ectile_cmlbuf_1: the loads' pSD reaches the pair"
    }
    set stripe [expr {[$r M2.a] / 2.0}]
    foreach {outer inner drain side name} [list $outer_n $inner_n 1 -1 Y_N $outer_p $inner_p 3 1 Y] {
        set o [::ectile::res::draw $outer $load_w [$s load_length] $load_y0]
        set i [::ectile::res::draw $inner $load_w [$s load_length] $load_y0]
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
        # output bar from the drain over the outer source to the inner bottom head
        lassign [dict get $i bottom] hx0 hy0 hx1 hy1
        set drain_x [lindex $contacts $drain]
        lassign [lindex $pair_m1 $drain] dx0 dy0 dx1 dy1
        $d\::rect m1 $dx0 $dy0 $dx1 $bar1
        set hx [expr {($hx0 + $hx1) / 2.0}]
        set post0 [expr {$hx - [$r M1.a] / 2.0}]
        set post1 [expr {$hx + [$r M1.a] / 2.0}]
        $d\::rect m1 [expr {min($post0, $dx0)}] $bar0 [expr {max($post1, $dx1)}] $bar1
        $d\::rect m1 $post0 [expr {min($hy0, $bar0)}] $post1 [expr {max($hy1, $bar1)}]
        # pin stripe on the track two pitches outside the input's, over the
        # bar, so that the input and output stripes do not run side by side
        set bar_x0 [expr {min($post0, $dx0)}]
        set bar_x1 [expr {max($post1, $dx1)}]
        set pin_x ""
        foreach step {2 1} {
            set x [expr {$side < 0 ? $a_x - $step * $pitch : $an_x + $step * $pitch}]
            if {$x - [$r M2.a] / 2.0 >= $bar_x0 - 1e-9 && $x + [$r M2.a] / 2.0 <= $bar_x1 + 1e-9} {
                set pin_x $x
                break
            }
        }
        if {$pin_x eq ""} {
            error "ectile_cmlbuf_1: no $name pin track lies over its output bar"
        }
        dict set outputs $name $pin_x
    }

    # PINS
    # Short stripes, each crossing the two Metal3 tracks nearest its vias, so
    # the input and output nets carry little wire.
    foreach name {Y_N Y} {
        $d\::via1 [dict get $outputs $name] $bar_y x y
    }
    # A track counts when a via2 landing fits on the stripe around it.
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
    set index 1
    foreach {name x} [list A $a_x A_N $an_x Y [dict get $outputs Y] Y_N [dict get $outputs Y_N]] {
        $d\::rect m2 [expr {$x - $stripe}] $stripe0 [expr {$x + $stripe}] $stripe1
        $d\::pin $name m2 [expr {$x - $stripe}] $stripe0 [expr {$x + $stripe}] $stripe1 $index signal \
            [expr {[string match Y* $name] ? "output" : "input"}]
        incr index
    }
    $d\::frame_pins $width $index
    $d\::finish ectile_cmlbuf_1 $width $magdir $gdsdir
    return $width
}
