# ectile_cmlbuf_1: nMOS pair with rppd loads and a tail mirrored from VBN.
#
#   VDD rail
#   rppd loads over Y_N and Y
#   pair gate bars: A (left pc), A_N (right pc)
#   pair  S D(Y_N) S D(Y) S
#   tail node bar (Metal1)
#   tail  S D S D ... S, gates joined by a poly bar below, pc under the outer drains
#   VSS rail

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

    # COLUMN PITCHES
    set tail_pitch [::ectile::template::ceil_to [expr {[$s tail_length] + 2 * [$r Cnt.f] + $a}] $half_pitch]
    set pair_pitch [::ectile::template::ceil_to [expr {[$s pair_length] + 2 * [$r Cnt.f] + $a}] $half_pitch]
    set tail_span [expr {[$s tail_fingers] * $tail_pitch}]
    set pair_span [expr {2 * [$s pair_fingers] * $pair_pitch}]
    set margin [expr {$a / 2.0 + [$r Cnt.c] + [$t diff_edge]}]
    set width [::ectile::template::ceil_to [expr {max($tail_span, $pair_span) + 2 * $margin}] $pitch]

    $d\::frame ectile_cmlbuf_1 $width
    set height [$t height]

    # TAIL
    # The gate bar and its pc sit on the VBN track, so the via stack is straight.
    set landing [expr {$a / 2.0 + [$r Cnd.d]}]
    set tail_x [expr {($width - $tail_span) / 2.0}]
    set tail [::ectile::nmos::mirror $tail_x $tail_pitch [$s tail_fingers] \
                  [$s tail_finger_width] [$s tail_length] 1]
    set tail_m1 [dict get $tail m1]
    set node0 [dict get $tail node0]
    set node1 [dict get $tail node1]

    # PAIR
    # Pair endcaps keep Gat.b from the tail endcaps below them.
    set pair_y0 [expr {max([dict get $tail poly_top] + [$r Gat.b] + [$r Gat.c], \
                           $node1 + [$r M1.b] + $end - [$r Cnt.c])}]
    # The pair starts on a whole pitch, so its output contacts and the input
    # bars half a pitch outside it lie on the Metal2 tracks.
    set pair_x [expr {floor(($width - $pair_span) / 2.0 / $pitch + 1e-9) * $pitch}]
    set pair [::ectile::nmos::draw $pair_x $pair_pitch [expr {2 * [$s pair_fingers]}] \
                  [$s pair_finger_width] [$s pair_length] $pair_y0]
    set contacts [dict get $pair contacts]
    set pair_m1 [dict get $pair m1]
    # The tail node bar spans both the pair and the tail drains.
    set node_x0 [expr {min([lindex [lindex $pair_m1 0] 0], [lindex [lindex $tail_m1 1] 0])}]
    set node_x1 [expr {max([lindex [lindex $pair_m1 end] 2], [lindex [lindex $tail_m1 end-1] 2])}]
    $d\::rect m1 $node_x0 $node0 $node_x1 $node1
    foreach k {0 2 4} {
        lassign [lindex $pair_m1 $k] x0 y0 x1 y1
        $d\::rect m1 $x0 $node0 $x1 $y1
    }

    # gate bars and input contacts one track outside the pair
    set pair_top [lindex [lindex $pair_m1 0] 3]
    set via_half [expr {[$r {V1.a + 2 * M2.c}] / 2.0 + [$r {V1.c - M2.c}]}]
    set pc_y [expr {max($pair_top + [$r M1.b] + $via_half, \
                        [lindex [dict get $pair diff] 3] + [$r Cnt.e] + $a / 2.0, \
                        [lindex [dict get $pair diff] 3] + [$r Gat.d] + $landing)}]
    set a_x [expr {[lindex $contacts 0] - $half_pitch}]
    set an_x [expr {[lindex $contacts end] + $half_pitch}]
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
    set y_n_x [lindex $contacts 1]
    set y_x [lindex $contacts 3]
    set growth [$t psd_rppd_growth]
    set load_y0 [expr {max($pc_y + $landing + [$r Gat.b], \
                           [lindex [dict get $pair diff] 3] + [$r pSD.j] + $growth)}]
    set loads {}
    foreach x [list $y_n_x $y_x] {
        lappend loads [::ectile::res::draw $x [$s load_width] [$s load_length] $load_y0]
    }
    set load_top [lindex [dict get [lindex $loads 0] poly] 3]
    if {$load_top + $growth + [$t psd_spacing] / 2.0 > $height + 1e-9} {
        error "ectile_cmlbuf_1: loads end at $load_top um, too tall for the row"
    }
    foreach load $loads k {1 3} {
        # drain strap up to the bottom head, top head up to VDD
        lassign [lindex $pair_m1 $k] x0 y0 x1 y1
        $d\::rect m1 $x0 $y0 $x1 [lindex [dict get $load bottom] 3]
        lassign [dict get $load top] x0 y0 x1 y1
        $d\::rect m1 $x0 $y0 $x1 $height
    }

    # PINS
    set stripe [expr {[$r M2.a] / 2.0}]
    set pin_y [expr {([lindex [dict get $pair diff] 1] + [lindex [dict get $pair diff] 3]) / 2.0}]
    set stripe0 [lindex [dict get $pair diff] 1]
    set stripe1 [expr {$pc_y + $via_half + [$r {M2.c1 - M2.c}]}]
    foreach x [list $y_n_x $y_x] {
        $d\::via1 $x $pin_y y y
    }
    set index 1
    foreach {name x} [list A $a_x A_N $an_x Y $y_x Y_N $y_n_x] {
        $d\::rect m2 [expr {$x - $stripe}] $stripe0 [expr {$x + $stripe}] $stripe1
        $d\::pin $name m2 [expr {$x - $stripe}] $stripe0 [expr {$x + $stripe}] $stripe1 $index signal \
            [expr {[string match Y* $name] ? "output" : "input"}]
        incr index
    }
    $d\::frame_pins $width $index
    $d\::finish ectile_cmlbuf_1 $width $magdir $gdsdir
    return $width
}
