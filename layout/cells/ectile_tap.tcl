# ectile_tap: ptap1 under VSS; rails and VBN pass through.  Also the row end.

namespace eval ::ectile::cells {}

proc ::ectile::cells::ectile_tap {magdir gdsdir} {
    set r ::ectile::rules::get
    set t ::ectile::template::get
    set d ::ectile::draw
    set pitch [$t pitch]
    set a [$r Cnt.a]
    set enclosure [$r Cnt.c]

    # ptap centred on the VSS edge, so flipped rows share it.  Its pSD
    # must reach the deck's pSD.k area, which Magic's drc does not hold.
    set grown [expr {sqrt([$t psd_area]) - 2 * [$t psd_ptap_growth]}]
    set side [expr {max($a + 2 * $enclosure, sqrt([$r Act.d]), $grown)}]
    set side [::ectile::template::ceil_to $side [expr {2 * [$t grid]}]]
    set width [::ectile::template::ceil_to [expr {$side + 2 * [$t ptap_edge]}] $pitch]
    $d\::frame ectile_tap $width
    # The ptap runs from edge to edge less ptap_edge, and its one contact
    # sits in the middle: two taps in flipped rows one site apart then merge
    # their ptaps, and their contacts keep Cnt.b.
    set x0 [$t ptap_edge]
    set x1 [expr {$width - [$t ptap_edge]}]
    set h [expr {$side / 2.0}]
    $d\::rect ptap $x0 [expr {-$h}] $x1 $h
    set cx [expr {$width / 2.0}]
    if {$pitch - $a < [$r Cnt.b] - 1e-9} {
        error "ectile_tap: contacts one site apart break Cnt.b"
    }
    $d\::rect ptapc [expr {$cx - $a / 2.0}] [expr {-$a / 2.0}] [expr {$cx + $a / 2.0}] [expr {$a / 2.0}]
    $d\::frame_pins $width 1 inout
    $d\::finish ectile_tap $width $magdir $gdsdir
    return $width
}
