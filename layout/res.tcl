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

# RPPD ACROSS
# One rppd lying along x, heads at its ends, drawn as draw above draws an
# upright one turned a quarter: x0 y0 is the lower left of its
# poly.  Returns a dict: left and right (the head pads), left_x and right_x
# (their contact columns), x1 (the right end of the poly).
proc ::ectile::res::across {x0 y0 width length} {
    set r ::ectile::rules::get
    set d ::ectile::draw
    if {$width < [$r Rppd.a] - 1e-9} {
        error "rppd: width $width is below Rppd.a"
    }
    set a [$r Cnt.a]
    set enclosure [$r Cnd.d]
    set head [::ectile::res::head]
    set y1 [expr {$y0 + $width}]
    set body0 [expr {$x0 + $head}]
    set body1 [expr {$body0 + $length}]
    set x1 [expr {$body1 + $head}]
    $d\::rect poly $x0 $y0 $body0 $y1
    $d\::rect poly $body1 $y0 $x1 $y1
    $d\::rect pres $body0 $y0 $body1 $y1
    # head contacts across the width
    set pc_y0 [expr {$y0 + $enclosure}]
    set pc_y1 [expr {$y1 - $enclosure}]
    set end [$r M1.c1]
    set result [dict create x1 $x1]
    foreach side {left right} cx [list [expr {$x0 + $enclosure + $a / 2.0}] [expr {$x1 - $enclosure - $a / 2.0}]] {
        $d\::rect pc [expr {$cx - $a / 2.0}] $pc_y0 [expr {$cx + $a / 2.0}] $pc_y1
        dict set result $side [$d\::m1_pad [expr {$cx - $a / 2.0}] [expr {$pc_y0 - $end}] \
                                   [expr {$cx + $a / 2.0}] [expr {$pc_y1 + $end}] x]
        dict set result ${side}_x $cx
    }
    return $result
}
