# Drawing primitives in um on the 5 nm grid.  Coordinates are snapped and
# written with a "um" suffix, so Magic's internal scale never matters here.

namespace eval ::ectile::draw {
    variable shapes {}
    variable pins {}
}

proc ::ectile::draw::snap {um} {
    return [format %.3f [expr {round($um / 0.005) * 0.005}]]
}

proc ::ectile::draw::box_um {x0 y0 x1 y1} {
    foreach v {x0 y0 x1 y1} {
        set $v [snap [set $v]]
    }
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "empty box $x0 $y0 $x1 $y1"
    }
    box ${x0}um ${y0}um ${x1}um ${y1}um
}

# PAINT
proc ::ectile::draw::rect {layer x0 y0 x1 y1} {
    variable shapes
    box_um $x0 $y0 $x1 $y1
    paint $layer
    lappend shapes [list $layer [snap $x0] [snap $y0] [snap $x1] [snap $y1]]
}

# PORT LABEL
proc ::ectile::draw::pin {name layer x0 y0 x1 y1 index use direction} {
    variable shapes
    variable pins
    box_um $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
    port use $use
    port class $direction
    lappend shapes [list pin:$name $layer [snap $x0] [snap $y0] [snap $x1] [snap $y1]]
    if {[lsearch -index 0 $pins $name] < 0} {
        lappend pins [list $name $direction $use]
    }
}

# Metal1 rectangle grown to the minimum area along its long side.
proc ::ectile::draw::m1_pad {x0 y0 x1 y1 {grow_along y}} {
    set area [::ectile::rules::get M1.d]
    set w [expr {$x1 - $x0}]
    set h [expr {$y1 - $y0}]
    if {$w * $h < $area} {
        if {$grow_along eq "y"} {
            set extra [expr {($area / $w - $h) / 2.0 + 0.0025}]
            set y0 [expr {$y0 - $extra}]
            set y1 [expr {$y1 + $extra}]
        } else {
            set extra [expr {($area / $h - $w) / 2.0 + 0.0025}]
            set x0 [expr {$x0 - $extra}]
            set x1 [expr {$x1 + $extra}]
        }
    }
    rect m1 $x0 $y0 $x1 $y1
    return [list [snap $x0] [snap $y0] [snap $x1] [snap $y1]]
}

# Square contact of a Magic contact type centred at x y, with Metal1
# extended in one direction (along) by the M1 end rule.  With grow 0 the
# Metal1 keeps its size, for a contact whose Metal1 merges into a via pad.
proc ::ectile::draw::contact {type x y {along y} {grow 1}} {
    set a [::ectile::rules::get Cnt.a]
    set end [::ectile::rules::get M1.c1]
    set h [expr {$a / 2.0}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    if {$along eq "y"} {
        set box [list [expr {$x - $h}] [expr {$y - $h - $end}] [expr {$x + $h}] [expr {$y + $h + $end}]]
    } else {
        set box [list [expr {$x - $h - $end}] [expr {$y - $h}] [expr {$x + $h + $end}] [expr {$y + $h}]]
    }
    if {$grow} {
        return [m1_pad {*}$box $along]
    }
    rect m1 {*}$box
    return $box
}

# Poly contact with its poly landing, centred at x y.
proc ::ectile::draw::poly_contact {x y {along x} {grow 1}} {
    set a [::ectile::rules::get Cnt.a]
    set enclosure [::ectile::rules::get Cnd.d]
    set h [expr {$a / 2.0 + $enclosure}]
    rect poly [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    return [contact pc $x $y $along $grow]
}

# Via1 centred at x y; Metal1 and Metal2 ends along the given axes.  With
# grow 0 the Metal1 pad keeps its size, for a via on a longer wire.
proc ::ectile::draw::via1 {x y {m1_along x} {m2_along y} {grow 1}} {
    set a [::ectile::rules::get {V1.a + 2 * M2.c}]
    set m1_side [::ectile::rules::get {V1.c - M2.c}]
    set m1_end [::ectile::rules::get {V1.c1 - M2.c}]
    set m2_end [::ectile::rules::get {M2.c1 - M2.c}]
    set h [expr {$a / 2.0}]
    rect v1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    if {$m1_along eq "x"} {
        set box [list [expr {$x - $h - $m1_end}] [expr {$y - $h - $m1_side}] [expr {$x + $h + $m1_end}] [expr {$y + $h + $m1_side}]]
    } else {
        set box [list [expr {$x - $h - $m1_side}] [expr {$y - $h - $m1_end}] [expr {$x + $h + $m1_side}] [expr {$y + $h + $m1_end}]]
    }
    if {$grow} {
        m1_pad {*}$box $m1_along
    } else {
        rect m1 {*}$box
    }
    if {$m2_along eq "y"} {
        rect m2 [expr {$x - $h}] [expr {$y - $h - $m2_end}] [expr {$x + $h}] [expr {$y + $h + $m2_end}]
    } elseif {$m2_along eq "x"} {
        rect m2 [expr {$x - $h - $m2_end}] [expr {$y - $h}] [expr {$x + $h + $m2_end}] [expr {$y + $h}]
    }
}

# Via2 centred at x y with a Metal2 landing of minimum area.
proc ::ectile::draw::via2 {x y {m3_along x}} {
    set a [::ectile::rules::get {V2.a + 2 * V2.c}]
    set m2_end [::ectile::rules::get {V2.c1 - V2.c}]
    set m3_end [::ectile::rules::get {M3.c1 - V2.c}]
    set h [expr {$a / 2.0}]
    rect v2 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    if {$m3_along eq "x"} {
        rect m3 [expr {$x - $h - $m3_end}] [expr {$y - $h}] [expr {$x + $h + $m3_end}] [expr {$y + $h}]
    } else {
        rect m3 [expr {$x - $h}] [expr {$y - $h - $m3_end}] [expr {$x + $h}] [expr {$y + $h + $m3_end}]
    }
    return [list [expr {$x - $h}] [expr {$y - $h - $m2_end}] [expr {$x + $h}] [expr {$y + $h + $m2_end}]]
}

# Metal2 rectangle grown to the minimum area along y, both ways or only up.
proc ::ectile::draw::m2_pad {x0 y0 x1 y1 {toward both}} {
    set area [::ectile::rules::get M2.d]
    set w [expr {$x1 - $x0}]
    set h [expr {$y1 - $y0}]
    if {$w * $h < $area} {
        set extra [expr {($area / $w - $h) / 2.0 + 0.0025}]
        if {$toward eq "up"} {
            set y1 [expr {$y1 + 2 * $extra}]
        } else {
            set y0 [expr {$y0 - $extra}]
            set y1 [expr {$y1 + $extra}]
        }
    }
    rect m2 $x0 $y0 $x1 $y1
    return [list [snap $x0] [snap $y0] [snap $x1] [snap $y1]]
}

# CELL FRAME
# Start a cell: rails, the VBN rail and the abutment box.
proc ::ectile::draw::frame {name width} {
    variable shapes
    variable pins
    set shapes {}
    set pins {}
    set t ::ectile::template::get
    load $name
    cellname rename $name $name
    set half [$t rail_half]
    set height [$t height]
    foreach layer [$t rail_layers] vdd [dict get [$t rail_widths] vdd] vss [dict get [$t rail_widths] vss] {
        rect $layer 0 [expr {-$vss / 2.0}] $width [expr {$vss / 2.0}]
        rect $layer 0 [expr {$height - $vdd / 2.0}] $width [expr {$height + $vdd / 2.0}]
    }
    rail_vias $width
    set vbn [$t vbn_y]
    set w [expr {[$t vbn_width] / 2.0}]
    rect m3 0 [expr {$vbn - $w}] $width [expr {$vbn + $w}]
}

# RAIL VIAS
# One via1 and one via2 a pitch along each rail, inside the cell's edge,
# none on the side edges, so abutted cells keep the cut spacing.
proc ::ectile::draw::rail_vias {width} {
    set t ::ectile::template::get
    set a [::ectile::rules::get {V1.a + 2 * M2.c}]
    set h [expr {$a / 2.0}]
    set pitch [$t rail_via_pitch]
    set inset [$t rail_via_inset]
    set count [expr {int(round($width / $pitch))}]
    for {set k 1} {$k < $count} {incr k} {
        set x [expr {$k * $pitch}]
        foreach y [list $inset [expr {[$t height] - $inset}]] {
            foreach layer {v1 v2} {
                rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
            }
        }
    }
}

# VSS TIES
# A ptap under the VSS rail from edge to edge less ptap_edge, for a cell
# that is wider than a tap on each side can reach.  Centred on the VSS edge
# like ectile_tap's, so a flipped row's ties or tap merge with it.  The
# contacts sit on whole pitches, where ectile_tap's contact falls too, so
# that a tap in the flipped row keeps Cnt.b from them.
proc ::ectile::draw::vss_ties {width} {
    set r ::ectile::rules::get
    set t ::ectile::template::get
    set a [$r Cnt.a]
    set enclosure [$r Cnt.c]
    set side [::ectile::template::ceil_to [expr {max($a + 2 * $enclosure, [$r Act.a])}] [expr {2 * [$t grid]}]]
    set h [expr {$side / 2.0}]
    set x0 [$t ptap_edge]
    set x1 [expr {$width - [$t ptap_edge]}]
    rect ptap $x0 [expr {-$h}] $x1 $h
    set pitch [$t pitch]
    set count 0
    for {set x $pitch} {$x < $width} {set x [expr {$x + $pitch}]} {
        if {$x - $a / 2.0 - $enclosure < $x0 - 1e-9 || $x + $a / 2.0 + $enclosure > $x1 + 1e-9} continue
        rect ptapc [expr {$x - $a / 2.0}] [expr {-$a / 2.0}] [expr {$x + $a / 2.0}] [expr {$a / 2.0}]
        incr count
    }
    if {$count == 0} {
        error "vss_ties: no contact fits a cell of $width um"
    }
    return $count
}

# Label the rails and VBN as ports; call after the cell is drawn.
proc ::ectile::draw::frame_pins {width first_index {vbn_direction input}} {
    set t ::ectile::template::get
    set half [$t rail_half]
    set height [$t height]
    set vbn [$t vbn_y]
    set w [expr {[$t vbn_width] / 2.0}]
    pin VBN m3 0 [expr {$vbn - $w}] $width [expr {$vbn + $w}] $first_index signal $vbn_direction
    foreach layer [$t rail_layers] vdd [dict get [$t rail_widths] vdd] vss [dict get [$t rail_widths] vss] {
        pin VDD $layer 0 [expr {$height - $vdd / 2.0}] $width [expr {$height + $vdd / 2.0}] [expr {$first_index + 1}] power inout
        pin VSS $layer 0 [expr {-$vss / 2.0}] $width [expr {$vss / 2.0}] [expr {$first_index + 2}] ground inout
    }
}

# Set the abutment box (prBoundary) and write the views.
proc ::ectile::draw::finish {name width magdir gdsdir} {
    variable pins
    set height [::ectile::template::get height]
    box_um 0 0 $width $height
    property FIXED_BBOX [box values]
    file mkdir $magdir $gdsdir
    # Save from inside the folder; a path given to save renames the cell.
    set here [pwd]
    cd $magdir
    save $name
    cd $here
    gds write [file join [file normalize $gdsdir] $name.gds]
    set lefdir [file join [file dirname [file normalize $gdsdir]] lef]
    file mkdir $lefdir
    ::ectile::lef::cell $name $width $pins [file join $lefdir $name.lef]
}
