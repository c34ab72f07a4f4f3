# ectile_bias: the bias reference of a row.  IREF feeds the gate of an nMOS
# of the tail's length and unit finger, and through a series rppd its
# drains; a filter rppd takes the gate node to the VBN rail, so the tails'
# kick-back sees a resistor, not the diode.
#
#   VDD rail
#   gate node bar (Metal1) over both top heads, Metal2 down to the gate pc
#   series rppd down to the drains, filter rppd down to VBN (Metal2)
#   node bar: diode drains
#   diode S D S D S, gate bar on the VBN track, pc under the outer drains
#   VSS rail

namespace eval ::ectile::cells {}

proc ::ectile::cells::ectile_bias {magdir gdsdir} {
    set r ::ectile::rules::get
    set t ::ectile::template::get
    set s ::ectile::sizing::x1
    set d ::ectile::draw
    set pitch [$t pitch]
    set half_pitch [expr {$pitch / 2.0}]
    set a [$r Cnt.a]
    set fingers [$s bias_fingers]

    # COLUMNS
    # Contacts sit on the Metal2 tracks at a whole pitch, so the Metal2
    # stripes over the drains and the gates both lie on tracks.
    set diode_pitch [::ectile::template::ceil_to [expr {[$s tail_length] + 2 * [$r Cnt.f] + $a}] $pitch]
    set span [expr {$fingers * $diode_pitch}]
    set margin [expr {$a / 2.0 + [$r Cnt.c] + [$t diff_edge]}]
    set x_first [::ectile::template::ceil_to $margin $pitch]
    set x_first [expr {$x_first + [$t m2_offset]}]
    set width [::ectile::template::ceil_to [expr {$x_first + $span + $margin}] $pitch]
    $d\::frame ectile_bias $width
    set vbn [$t vbn_y]

    # DIODE
    set diode [::ectile::nmos::mirror $x_first $diode_pitch $fingers \
                   [$s tail_finger_width] [$s tail_length] 0]
    set m1 [dict get $diode m1]
    set node0 [dict get $diode node0]
    set node1 [dict get $diode node1]
    set taps [dict get $diode taps]
    set gates [dict get $diode gates]
    set bar_x0 [lindex [lindex $m1 1] 0]
    set bar_x1 [lindex [lindex $m1 [expr {$fingers % 2 ? $fingers : $fingers - 1}]] 2]
    $d\::rect m1 $bar_x0 $node0 $bar_x1 $node1

    # RESISTORS
    # The series resistor drops IREF R between the gate and the drains, so
    # the diode's drain sits near the tail's drain and the mirror holds its
    # ratio at ss.  The filter resistor takes the gate node to VBN.
    set growth [$t psd_rppd_growth]
    set length [$s bias_resistor_length]
    set series_x [lindex $gates 1]
    set filter_x [lindex $gates end-1]
    # The filter's bottom via keeps M1.b from the drains' node bar.
    set via_m1 [expr {[$r {V1.a + 2 * M2.c}] / 2.0 + [$r {V1.c - M2.c}]}]
    set res_y0 [expr {max([lindex [dict get $diode diff] 3] + [$r pSD.j] + $growth, \
                          $node1 + [$r M1.b] + [$r M1.c1], \
                          $node1 + [$r M1.b] + $via_m1 - [$r Cnd.d] - [$r Cnt.a] / 2.0)}]
    set series [::ectile::res::draw $series_x [$s load_width] $length $res_y0]
    set filter [::ectile::res::draw $filter_x [$s load_width] $length $res_y0]
    # series bottom head down to the drains
    lassign [dict get $series bottom] x0 y0 x1 y1
    $d\::rect m1 $x0 $node0 $x1 $y1
    # filter bottom head down to the VBN rail in Metal2
    set stripe [expr {[$r M2.a] / 2.0}]
    set bottom_y [dict get $filter bottom_y]
    $d\::via1 $filter_x $bottom_y x y
    $d\::rect m2 [expr {$filter_x - $stripe}] $vbn [expr {$filter_x + $stripe}] $bottom_y
    set pad [$d\::via2 $filter_x $vbn x]
    $d\::m2_pad {*}$pad up
    # gate node: both top heads, joined by a Metal1 bar, and the gate pc
    # brought up to it in Metal2
    set top_y [dict get $series top_y]
    set via_half [expr {[$r {V1.a + 2 * M2.c}] / 2.0}]
    set via_end [expr {$via_half + [$r {V1.c1 - M2.c}]}]
    lassign [dict get $series top] sx0 sy0 sx1 sy1
    lassign [dict get $filter top] fx0 fy0 fx1 fy1
    set top_x0 [expr {min($sx0, [lindex $taps 0] - $via_end)}]
    set top_x1 [expr {max($fx1, [lindex $taps end] + $via_end)}]
    $d\::rect m1 $top_x0 $sy0 $top_x1 $sy1
    foreach gx $taps {
        $d\::via1 $gx $top_y x y
        $d\::rect m2 [expr {$gx - $stripe}] $vbn [expr {$gx + $stripe}] $top_y
    }

    # PINS
    set gx [lindex $taps 0]
    set stripe1 [expr {$top_y + $via_half + [$r {M2.c1 - M2.c}]}]
    $d\::pin IREF m2 [expr {$gx - $stripe}] $vbn [expr {$gx + $stripe}] $stripe1 1 signal input
    $d\::frame_pins $width 2 output
    $d\::finish ectile_bias $width $magdir $gdsdir
    return $width
}
