# Multi-finger sg13_lv_nmos drawn as ndiff, poly fingers and ndc contacts.
# Contacts sit at x_first, x_first + pitch, ...; gates lie between them.

namespace eval ::ectile::nmos {}

proc ::ectile::nmos::draw {x_first pitch fingers width length y0} {
    set r ::ectile::rules::get
    set d ::ectile::draw
    set a [$r Cnt.a]
    set enclosure [$r Cnt.c]
    set endcap [$r Gat.c]
    set to_gate [expr {($pitch - $length) / 2.0 - $a / 2.0}]
    if {$to_gate < [$r Cnt.f] - 1e-9} {
        error "nmos: contact to gate [format %.3f $to_gate] um is below Cnt.f"
    }
    if {$length < [$r Gat.a] - 1e-9} {
        error "nmos: length $length is below Gat.a"
    }
    if {$width < $a + 2 * $enclosure - 1e-9} {
        error "nmos: finger width $width leaves no room for a contact"
    }
    set x_last [expr {$x_first + $fingers * $pitch}]
    set x0 [expr {$x_first - $a / 2.0 - $enclosure}]
    set x1 [expr {$x_last + $a / 2.0 + $enclosure}]
    set y1 [expr {$y0 + $width}]

    # diffusion and gates
    $d\::rect ndiff $x0 $y0 $x1 $y1
    set gates {}
    for {set i 0} {$i < $fingers} {incr i} {
        set gx [expr {$x_first + ($i + 0.5) * $pitch}]
        lappend gates $gx
        $d\::rect poly [expr {$gx - $length / 2.0}] [expr {$y0 - $endcap}] \
            [expr {$gx + $length / 2.0}] [expr {$y1 + $endcap}]
    }

    # contacts and their Metal1
    set contacts {}
    set m1 {}
    set c0 [expr {$y0 + $enclosure}]
    set c1 [expr {$y1 - $enclosure}]
    set end [$r M1.c1]
    for {set i 0} {$i <= $fingers} {incr i} {
        set cx [expr {$x_first + $i * $pitch}]
        lappend contacts $cx
        $d\::rect ndc [expr {$cx - $a / 2.0}] $c0 [expr {$cx + $a / 2.0}] $c1
        lappend m1 [list [expr {$cx - $a / 2.0}] [expr {$c0 - $end}] [expr {$cx + $a / 2.0}] [expr {$c1 + $end}]]
        $d\::rect m1 {*}[lindex $m1 end]
    }
    return [dict create contacts $contacts gates $gates m1 $m1 \
                diff [list $x0 $y0 $x1 $y1] length $length \
                poly_bottom [expr {$y0 - $endcap}] poly_top [expr {$y1 + $endcap}]]
}
