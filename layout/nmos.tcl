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

# MIRROR ROW
# The bottom of a mirror device's diffusion: above the gate bar on the VBN
# track and clear of its pc and via1 pads.
proc ::ectile::nmos::mirror_y0 {} {
    set r ::ectile::rules::get
    set vbn [::ectile::template::get vbn_y]
    set a [$r Cnt.a]
    set landing [expr {$a / 2.0 + [$r Cnd.d]}]
    # Metal1 of the pc and via1 pads reaches this far above the track.
    set pad [expr {max($a / 2.0, [$r {V1.a + 2 * M2.c}] / 2.0 + [$r {V1.c - M2.c}])}]
    return [expr {max($vbn + $landing + [$r Gat.d], $vbn + $a / 2.0 + [$r Cnt.e], \
                      $vbn + $pad + [$r M1.b] + [$r M1.c1] - [$r Cnt.c])}]
}

# MIRROR DEVICE
# The tail of a buffer and the diode of ectile_bias: fingers on the VBN
# track's gate bar, sources down to VSS, drains up to a Metal1 node bar.
# The gate bar takes its pc under the first and last drains, whose Metal1
# stops above the bar, so the fingers may sit at the least contacted pitch.
# With stack 1 those pc take a via stack to the VBN rail.
# Returns the device dict with node0 node1 (the bar's Metal1 band, M1.a
# wide unless node_width is given) and taps (the x of the two pc).
proc ::ectile::nmos::mirror {x_first pitch fingers width length stack {node_width ""}} {
    set r ::ectile::rules::get
    set d ::ectile::draw
    set vbn [::ectile::template::get vbn_y]
    set a [$r Cnt.a]
    set landing [expr {$a / 2.0 + [$r Cnd.d]}]
    set bar0 [expr {$vbn - $landing}]
    set bar1 [expr {$vbn + $landing}]
    set device [draw $x_first $pitch $fingers $width $length [mirror_y0]]
    set gates [dict get $device gates]
    set contacts [dict get $device contacts]
    set l2 [expr {$length / 2.0}]
    set last [expr {$fingers % 2 ? $fingers : $fingers - 1}]
    set taps [list [lindex $contacts 1] [lindex $contacts $last]]
    # With an odd count the last drain is the end contact, past the last
    # gate, so the bar reaches out under its pc.
    set bar_x0 [expr {min([lindex $gates 0] - $l2, [lindex $taps 0] - $landing)}]
    set bar_x1 [expr {max([lindex $gates end] + $l2, [lindex $taps end] + $landing)}]
    $d\::rect poly $bar_x0 $bar0 $bar_x1 $bar1
    foreach x $taps {
        $d\::poly_contact $x $vbn x 0
        $d\::via1 $x $vbn x y
        # The Metal2 pad grows up, away from the VSS rail's via stacks.
        if {$stack} {
            set m2 [$d\::via2 $x $vbn x]
            $d\::m2_pad {*}$m2 up
        }
    }
    # sources down to VSS, drains up to the node bar
    set m1 [dict get $device m1]
    set top [lindex [lindex $m1 0] 3]
    set node0 [expr {$top + [$r M1.b]}]
    if {$node_width eq ""} {
        set node_width [$r M1.a]
    }
    set node1 [expr {$node0 + $node_width}]
    set i 0
    foreach box $m1 {
        lassign $box x0 y0 x1 y1
        if {$i % 2 == 0} {
            $d\::rect m1 $x0 0 $x1 $y1
        } else {
            $d\::rect m1 $x0 $y0 $x1 $node1
        }
        incr i
    }
    dict set device node0 $node0
    dict set device node1 $node1
    dict set device taps $taps
    return $device
}
