# Vertical rppd: poly heads with pc contacts at both ends of a pres body.

namespace eval ::ectile::res {}

# Head length: pc enclosure, pc, and the pres to pc spacing.
proc ::ectile::res::head {} {
    set r ::ectile::rules::get
    return [expr {[$r Cnd.d] + [$r Cnt.a] + [$r Rppd.c]}]
}

proc ::ectile::res::draw {x width length y0} {
    set r ::ectile::rules::get
    set d ::ectile::draw
    if {$width < [$r Rppd.a] - 1e-9} {
        error "rppd: width $width is below Rppd.a"
    }
    if {$length < [$r Rppd.e] - 1e-9} {
        error "rppd: length $length is below Rppd.e"
    }
    set a [$r Cnt.a]
    set enclosure [$r Cnd.d]
    set head [head]
    set x0 [expr {$x - $width / 2.0}]
    set x1 [expr {$x + $width / 2.0}]
    set body0 [expr {$y0 + $head}]
    set body1 [expr {$body0 + $length}]
    set y1 [expr {$body1 + $head}]

    $d\::rect poly $x0 $y0 $x1 $body0
    $d\::rect poly $x0 $body1 $x1 $y1
    $d\::rect pres $x0 $body0 $x1 $body1

    # head contacts across the width
    set pc_x0 [expr {$x0 + $enclosure}]
    set pc_x1 [expr {$x1 - $enclosure}]
    set end [$r M1.c1]
    set bottom_y [expr {$y0 + $enclosure + $a / 2.0}]
    set top_y [expr {$y1 - $enclosure - $a / 2.0}]
    set pads {}
    foreach cy [list $bottom_y $top_y] {
        $d\::rect pc $pc_x0 [expr {$cy - $a / 2.0}] $pc_x1 [expr {$cy + $a / 2.0}]
        lappend pads [$d\::m1_pad [expr {$pc_x0 - $end}] [expr {$cy - $a / 2.0}] \
                          [expr {$pc_x1 + $end}] [expr {$cy + $a / 2.0}] y]
    }
    return [dict create bottom [lindex $pads 0] top [lindex $pads 1] \
                bottom_y $bottom_y top_y $top_y poly [list $x0 $y0 $x1 $y1] \
                body [list $x0 $body0 $x1 $body1]]
}
