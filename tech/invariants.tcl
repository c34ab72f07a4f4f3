# Template invariants of a drawn row cell, read from its .mag and LEF views.
# Each check returns a list of problems; an empty list is a clean cell.  A
# view that can't be read is an error, never a clean cell.

namespace eval ::ectile::invariants {}
source [file join [file dirname [file normalize [info script]]] rails.tcl]

# MAG READER
# Returns a dict: unit (um per internal unit), bbox, rects {layer {x0 y0 x1 y1} ...},
# labels {name {layer x0 y0 x1 y1} ...}.
proc ::ectile::invariants::read_mag {path} {
    if {![file readable $path]} {
        error "mag view $path is missing"
    }
    set f [open $path]
    set lines [split [read $f] \n]
    close $f
    if {[lindex $lines 0] ne "magic"} {
        error "$path: not a Magic file"
    }
    set scale_a 1
    set scale_b 1
    set layer ""
    set rects {}
    set labels {}
    set bbox ""
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        switch -- [lindex $words 0] {
            magic - tech - timestamp - port - use - transform - box - string {
                if {[lindex $words 0] eq "string" && [lindex $words 1] eq "FIXED_BBOX"} {
                    set bbox [lrange $words 2 5]
                }
            }
            magscale {
                lassign [lrange $words 1 2] scale_a scale_b
            }
            << {
                set layer [lindex $words 1]
            }
            rect {
                set box [lrange $words 1 4]
                if {[llength $box] != 4} {
                    error "$path:$number: unreadable rect"
                }
                foreach v $box {
                    if {![string is integer -strict $v]} {
                        error "$path:$number: unreadable rect"
                    }
                }
                lappend rects $layer $box
            }
            rlabel {
                if {[llength $words] < 8} {
                    error "$path:$number: unreadable label"
                }
                lappend labels [lindex $words end] [lrange $words 1 5]
            }
            default {
                if {$layer ni {properties end}} {
                    error "$path:$number: unreadable line: $line"
                }
            }
        }
    }
    if {$bbox eq ""} {
        error "$path: no FIXED_BBOX (abutment box)"
    }
    # Magic's lambda in this kit is 10 nm; magscale divides it.
    set unit [expr {0.01 * $scale_a / double($scale_b)}]
    return [dict create unit $unit bbox $bbox rects $rects labels $labels]
}

# LEF READER
# Returns a dict: size {w h}, site, pins {name {{layer x0 y0 x1 y1} ...}}.
proc ::ectile::invariants::read_lef {path} {
    if {![file readable $path]} {
        error "LEF view $path is missing"
    }
    set f [open $path]
    set text [read $f]
    close $f
    if {![regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text -> w h]} {
        error "$path: no SIZE"
    }
    set site ""
    regexp {SITE\s+(\S+)\s*;} $text -> site
    # Read line by line: a regular expression with a back reference to the
    # pin's name takes seconds on a wide cell's LEF.
    set pins [dict create]
    set name ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {$name eq ""} {
            if {[llength $words] == 2 && [lindex $words 0] eq "PIN"} {
                set name [lindex $words 1]
                set layer ""
                set boxes {}
            }
            continue
        }
        if {$words eq [list END $name]} {
            dict set pins $name $boxes
            set name ""
            continue
        }
        if {[regexp {LAYER\s+(\S+)\s*;} $line -> layer]} continue
        if {[regexp {RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;} $line -> x0 y0 x1 y1]} {
            lappend boxes [list $layer $x0 $y0 $x1 $y1]
        }
    }
    if {$name ne ""} {
        error "$path: PIN $name has no END"
    }
    if {[dict size $pins] == 0} {
        error "$path: no PIN"
    }
    return [dict create size [list $w $h] site $site pins $pins]
}

# Whether spans {a b} of x cover x0 to x1.
proc ::ectile::invariants::covered {spans x0 x1} {
    set reach $x0
    foreach span [lsort -real -index 0 $spans] {
        lassign $span a b
        if {$a > $reach + 1e-6} {
            return 0
        }
        set reach [expr {max($reach, $b)}]
    }
    return [expr {$reach >= $x1 - 1e-6}]
}

# Spans of x where the layers cover every y from y0 to y1: each x where
# the tiles that reach it stack without a gap.  Magic cuts a layer into
# horizontal strips, so a rail with via holes comes as several tiles.
proc ::ectile::invariants::strip_cover {mag layers y0 y1} {
    set tiles {}
    set cuts {}
    foreach {l box} [dict get $mag rects] {
        lassign $box bx0 by0 bx1 by1
        if {$l in $layers && $by1 > $y0 && $by0 < $y1} {
            lappend tiles $box
            lappend cuts $bx0 $bx1
        }
    }
    set cuts [lsort -integer -unique $cuts]
    set spans {}
    foreach a [lrange $cuts 0 end-1] b [lrange $cuts 1 end] {
        set x [expr {($a + $b) / 2.0}]
        set ys {}
        foreach box $tiles {
            lassign $box bx0 by0 bx1 by1
            if {$bx0 <= $x && $bx1 >= $x} {
                lappend ys [list $by0 $by1]
            }
        }
        if {[covered $ys $y0 $y1]} {
            lappend spans [list $a $b]
        }
    }
    return $spans
}

proc ::ectile::invariants::whole {value step} {
    set n [expr {$value / $step}]
    return [expr {abs($n - round($n)) < 1e-6}]
}

# CHECKS
proc ::ectile::invariants::check {magpath lefpath} {
    set t ::ectile::template::get
    set mag [read_mag $magpath]
    set lef [read_lef $lefpath]
    set unit [dict get $mag unit]
    set problems {}

    # size in pitches and tracks
    lassign [dict get $mag bbox] x0 y0 x1 y1
    set half_units [expr {round([$t rail_half] / $unit)}]
    set width [expr {($x1 - $x0) * $unit}]
    set height [expr {($y1 - $y0) * $unit}]
    if {$x0 != 0 || $y0 != 0} {
        lappend problems "abutment box does not start at the origin"
    }
    if {![whole $width [$t pitch]]} {
        lappend problems "width [format %.3f $width] um is not whole pitches of [$t pitch] um"
    }
    if {![whole $height [$t track]]} {
        lappend problems "height [format %.3f $height] um is not whole tracks of [$t track] um"
    } elseif {abs($height - [$t height]) > 1e-6} {
        lappend problems "height [format %.3f $height] um is not the row height [$t height] um"
    }
    lassign [dict get $lef size] lef_w lef_h
    if {abs($lef_w - $width) > 1e-6 || abs($lef_h - $height) > 1e-6} {
        lappend problems "LEF size $lef_w by $lef_h differs from the layout"
    }
    if {[dict get $lef site] ne "ectile_cml_site"} {
        lappend problems "LEF site is not ectile_cml_site"
    }

    # VBN on its track, full width, in both views
    set vbn_y [$t vbn_y]
    set half [expr {[$t vbn_width] / 2.0}]
    set found 0
    foreach {name label} [dict get $mag labels] {
        if {$name ne "VBN"} continue
        lassign $label layer lx0 ly0 lx1 ly1
        set found 1
        if {$layer ni {metal3 m3}} {
            lappend problems "VBN label is on $layer, not metal3"
        }
        if {abs(($ly0 + $ly1) / 2.0 * $unit - $vbn_y) > 1e-6
            || abs(($ly1 - $ly0) * $unit - 2 * $half) > 1e-6
            || $lx0 != $x0 || $lx1 != $x1} {
            lappend problems "VBN in the layout is off its track"
        }
    }
    if {!$found} {
        lappend problems "layout has no VBN port"
    }
    if {![dict exists $lef pins VBN]} {
        lappend problems "LEF has no VBN pin"
    } else {
        foreach box [dict get $lef pins VBN] {
            lassign $box layer bx0 by0 bx1 by1
            if {$layer ne "Metal3" || abs(($by0 + $by1) / 2.0 - $vbn_y) > 1e-6
                || abs($by1 - $by0 - 2 * $half) > 1e-6
                || abs($bx0) > 1e-6 || abs($bx1 - $width) > 1e-6} {
                lappend problems "VBN in the LEF is off its track"
            }
        }
    }

    # signal pins on the Metal2 grid
    foreach name [dict keys [dict get $lef pins]] {
        if {$name in {VBN VDD VSS}} continue
        foreach box [dict get $lef pins $name] {
            lassign $box layer bx0 by0 bx1 by1
            set centre [expr {($bx0 + $bx1) / 2.0 - [$t m2_offset]}]
            if {$layer ne "Metal2" || ![whole $centre [$t pitch]]} {
                lappend problems "pin $name is off the Metal2 grid"
            }
        }
    }

    # router access: each signal pin crosses two free Metal3 tracks
    foreach name [dict keys [dict get $lef pins]] {
        if {$name in {VBN VDD VSS}} continue
        set free 0
        foreach box [dict get $lef pins $name] {
            lassign $box layer bx0 by0 bx1 by1
            # a track on the stripe's end is not crossed
            set first [expr {int(floor($by0 / [$t track] + 1e-9)) + 1}]
            for {set k $first} {$k * [$t track] < $by1 - 1e-9} {incr k} {
                # a wire on a track beside a Metal3 rail keeps M3.b from it
                set y [expr {$k * [$t track]}]
                set half_m3 [::ectile::rules::get M3.a]
                set clear_vss [expr {[lindex [dict get [$t rail_widths] vss] 2] / 2.0 + [::ectile::rules::get M3.b] + $half_m3 / 2.0}]
                set clear_vdd [expr {[lindex [dict get [$t rail_widths] vdd] 2] / 2.0 + [::ectile::rules::get M3.b] + $half_m3 / 2.0}]
                if {$k != [$t vbn_track] && $y >= $clear_vss - 1e-9 && [$t height] - $y >= $clear_vdd - 1e-9} {
                    incr free
                }
            }
        }
        if {$free < 2} {
            lappend problems "pin $name crosses $free free Metal3 tracks"
        }
    }

    # rails on every layer of the stack, edge to edge (issue 18); a via
    # stands for the metal on both of its sides
    set implied {metal1 {metal1 via1 ndiffc pdiffc polycont ptapdiffcont ntapdiffcont}
                 metal2 {metal2 via1 via2} metal3 {metal3 via2 via3}}
    foreach layer [lmap name [$t rail_layers] {string map {m metal} $name}] \
            vdd [dict get [$t rail_widths] vdd] vss [dict get [$t rail_widths] vss] {
        set vdd_half [expr {round($vdd / 2.0 / $unit)}]
        set vss_half [expr {round($vss / 2.0 / $unit)}]
        foreach {rail ry0 ry1} [list VSS [expr {$y0 - $vss_half}] [expr {$y0 + $vss_half}] \
                                    VDD [expr {$y1 - $vdd_half}] [expr {$y1 + $vdd_half}]] {
            set spans {}
            foreach {l box} [dict get $mag rects] {
                lassign $box bx0 by0 bx1 by1
                if {$l in [dict get $implied $layer] && $by0 <= $ry0 + 1e-6 && $by1 >= $ry1 - 1e-6} {
                    lappend spans [list $bx0 $bx1]
                }
            }
            # the rail's full height is cut into strips by the vias, so
            # read its cover at the rail's inner and outer edges too
            if {![covered $spans $x0 $x1] && ![covered [strip_cover $mag [dict get $implied $layer] $ry0 $ry1] $x0 $x1]} {
                lappend problems "the $rail rail has no [string totitle $layer] from edge to edge"
            }
        }
    }

    # Metal2 and Metal3 clear of the rail bands (review 3, S3), but for the
    # rails' own Metal2 and Metal3 and their vias, and metal that meets a
    # rail from inside the cell, which is the rail's net.
    set half $half_units
    foreach {layer box} [dict get $mag rects] {
        set bands {}
        if {$layer in {metal2 via1 via2}} {
            lappend bands metal2 [$t m2_rail_band]
        }
        if {$layer in {metal3 via2}} {
            lappend bands metal3 [list [$t m3_rail_band] [$t m3_vdd_band]]
        }
        lassign $box bx0 by0 bx1 by1
        # the rail's own half width on this layer, VSS and VDD
        set index [lsearch [list metal1 metal2 metal3] $layer]
        if {$index < 0} {
            set index [expr {$layer eq "via1" ? 1 : 2}]
        }
        set vss_half [expr {[lindex [dict get [$t rail_widths] vss] $index] / 2.0 / $unit}]
        set vdd_half [expr {[lindex [dict get [$t rail_widths] vdd] $index] / 2.0 / $unit}]
        set in_rail [expr {($by1 <= $y0 + $vss_half + 1e-6) || ($by0 >= $y1 - $vdd_half - 1e-6)}]
        set meets_rail [expr {$layer in {metal2 metal3}
                              && (abs($by0 - ($y0 + $vss_half)) < 1e-6 || abs($by1 - ($y1 - $vdd_half)) < 1e-6)}]
        if {$in_rail || $meets_rail} continue
        set bottom [expr {($by0 - $y0) * $unit}]
        set top [expr {($y1 - $by1) * $unit}]
        foreach {what band} $bands {
            lassign $band vss_band vdd_band
            if {$vdd_band eq ""} {
                set vdd_band $vss_band
            }
            foreach {distance limit} [list $bottom $vss_band $top $vdd_band] {
                if {$distance < $limit - 1e-6} {
                    lappend problems "$layer lies [format %.3f $distance] um from a rail centre, inside the $what band of $limit um"
                }
            }
        }
    }

    # metal edge policy: cell metal keeps half its wide-line spacing from
    # the side edges, but for the rails, VBN's track and metal that runs
    # edge to edge
    set metal_edges [list metal1 [$t m1_edge] metal2 [$t m2_edge] metal3 [$t m3_edge]]
    set vbn0 [expr {$y0 + ([$t vbn_y] - [$t vbn_width] / 2.0) / $unit}]
    set vbn1 [expr {$y0 + ([$t vbn_y] + [$t vbn_width] / 2.0) / $unit}]
    foreach {layer box} [dict get $mag rects] {
        set found {}
        foreach {metal members} $implied {
            if {$layer in $members} {
                lappend found $metal
            }
        }
        lassign $box bx0 by0 bx1 by1
        if {$bx0 <= $x0 && $bx1 >= $x1} continue
        foreach metal $found {
            set index [lsearch {metal1 metal2 metal3} $metal]
            set vss_half [expr {[lindex [dict get [$t rail_widths] vss] $index] / 2.0 / $unit}]
            set vdd_half [expr {[lindex [dict get [$t rail_widths] vdd] $index] / 2.0 / $unit}]
            if {$by1 <= $y0 + $vss_half + 1e-6 || $by0 >= $y1 - $vdd_half - 1e-6} continue
            if {$metal eq "metal3" && $by0 >= $vbn0 - 1e-6 && $by1 <= $vbn1 + 1e-6} continue
            set edge [dict get $metal_edges $metal]
            set left [expr {($bx0 - $x0) * $unit}]
            set right [expr {($x1 - $bx1) * $unit}]
            if {min($left, $right) < $edge - 1e-6} {
                lappend problems "$layer lies [format %.3f [expr {min($left, $right)}]] um from a side edge, under the $metal edge of $edge um"
            }
        }
    }

    # no NWell in row cells
    foreach {layer box} [dict get $mag rects] {
        if {[string match *nwell* $layer] || $layer in {ntapdiff ntapdiffcont nsubdiff nsubdiffcont}} {
            lappend problems "row cell holds $layer"
            break
        }
    }

    # pSD edge policy (finding R4)
    foreach {layer box} [dict get $mag rects] {
        set edge ""
        if {$layer in {ppolyres}} {
            set edge [$t rppd_edge]
        } elseif {$layer in {ptapdiff ptapdiffcont}} {
            set edge [$t ptap_edge]
        }
        if {$edge eq ""} continue
        lassign $box bx0 by0 bx1 by1
        set left [expr {($bx0 - $x0) * $unit}]
        set right [expr {($x1 - $bx1) * $unit}]
        if {min($left, $right) < $edge - 1e-6} {
            lappend problems "$layer lies [format %.3f [expr {min($left, $right)}]] um from a side edge, under $edge um"
        }
    }
    return $problems
}

# ROW CURRENT BUDGET (finding R11)
# A cell may draw at most the template's row budget per um of its width.
proc ::ectile::invariants::row_current {width_um current_ua} {
    set budget [::ectile::template::get row_budget_ma_per_um]
    if {![string is double -strict $width_um] || $width_um <= 0} {
        error "cell width \"$width_um\" is not a width"
    }
    if {![string is double -strict $current_ua] || $current_ua < 0} {
        error "cell current \"$current_ua\" is not a current"
    }
    set density [expr {$current_ua / 1000.0 / $width_um}]
    if {$density > $budget + 1e-12} {
        return [list "draws [format %.5f $density] mA/um, over the row budget of $budget mA/um"]
    }
    return {}
}

# The drawn width of a cell's .mag against the current sizing states for it.
proc ::ectile::invariants::cell_current {cell magpath} {
    set mag [read_mag $magpath]
    lassign [dict get $mag bbox] x0 y0 x1 y1
    set width [expr {($x1 - $x0) * [dict get $mag unit]}]
    return [row_current $width [::ectile::sizing::cell_current_ua $cell]]
}

# SUPPLY RAILS (findings R10, R11 and G2, issue 18)
# Each rail is a stack of Metal1, Metal2 and Metal3 (tech/template.tcl),
# joined by the via rows of the cells and by the PDN's stacks under the
# Metal4 straps; tech/rails.tcl solves it as a resistor network.  A cell
# feeds a rail where its metal of a rail layer meets that layer's rail from
# inside the cell.  An input can stand still, and a buffer then runs its
# whole tail current through one load: a feed whose piece of metal reaches
# the output Y or Y_N through a load carries the cell's current when that
# output's load conducts, and none in the other state.  Every other feed
# takes an equal share of the cell's current in every state.

# Sheet resistance, RESISTANCE RPERSQ of the technology LEF.
proc ::ectile::invariants::sheet_ohm {layer} {
    set path [::ectile::template::techlef]
    if {![file readable $path]} {
        error "technology LEF $path is missing"
    }
    set f [open $path]
    set text [read $f]
    close $f
    if {![regexp "LAYER\\s+$layer\\s*\n(.*?)\nEND\\s+$layer\\y" $text -> body]} {
        error "technology LEF has no LAYER $layer"
    }
    if {![regexp -line {^\s*RESISTANCE\s+RPERSQ\s+(\S+)\s*;} $body -> ohm]
        || ![string is double -strict $ohm] || $ohm <= 0} {
        error "technology LEF: LAYER $layer has no usable RESISTANCE RPERSQ"
    }
    return $ohm
}

# CELL NETS
# Magic's tiles of the conducting layers, joined where they touch or
# overlap, through contacts and vias, and through an rppd body to both of
# its heads, so that a supply feed reaches the output its load drives.
# The rails are left out, so each feed keeps its own piece.  Returns a
# dict: tiles (layer box, in Magic's units) and piece (a piece number a
# tile, or -1 for a tile left out).
namespace eval ::ectile::invariants {
    variable joins {
        via1 {metal1 metal2 via1} via2 {metal2 metal3 via2}
        polycont {poly metal1 polycont} ndiffc {ndiff metal1 ndiffc}
        ptapdiffcont {ptapdiff metal1 ptapdiffcont} ppolyres {poly}
        metal1 {metal1} metal2 {metal2} metal3 {metal3} poly {poly}
        ndiff {ndiff} ptapdiff {ptapdiff}
    }
}

proc ::ectile::invariants::touch {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set dx [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
    set dy [expr {min($ay1, $by1) - max($ay0, $by0)}]
    return [expr {$dx >= 0 && $dy >= 0 && ($dx > 0 || $dy > 0)}]
}

# Half widths of the rails in Magic's units, a dict of layer to {vss vdd};
# a via takes the narrower of its two layers.
proc ::ectile::invariants::rail_halves {unit} {
    set t ::ectile::template::get
    set halves [dict create]
    foreach layer {metal1 metal2 metal3} vss [dict get [$t rail_widths] vss] vdd [dict get [$t rail_widths] vdd] {
        dict set halves $layer [list [expr {$vss / 2.0 / $unit}] [expr {$vdd / 2.0 / $unit}]]
    }
    foreach {via below above} {via1 metal1 metal2 via2 metal2 metal3} {
        dict set halves $via [lmap a [dict get $halves $below] b [dict get $halves $above] {expr {min($a, $b)}}]
    }
    return $halves
}

proc ::ectile::invariants::pieces {mag} {
    variable joins
    set unit [dict get $mag unit]
    lassign [dict get $mag bbox] x0 y0 x1 y1
    set halves [rail_halves $unit]
    set tiles {}
    foreach {layer box} [dict get $mag rects] {
        if {![dict exists $joins $layer]} continue
        lassign $box bx0 by0 bx1 by1
        set rail 0
        if {[dict exists $halves $layer]} {
            lassign [dict get $halves $layer] vss vdd
            set rail [expr {$by1 <= $y0 + $vss + 1e-6 || $by0 >= $y1 - $vdd - 1e-6}]
        }
        lappend tiles [list $layer $box $rail]
    }
    # union-find, tiles binned by x so that each meets only its neighbours
    set n [llength $tiles]
    set parent {}
    for {set i 0} {$i < $n} {incr i} {
        lappend parent $i
    }
    set bin 400
    set bins [dict create]
    set i 0
    foreach tile $tiles {
        lassign $tile layer box rail
        lassign $box bx0 by0 bx1 by1
        for {set b [expr {$bx0 / $bin}]} {$b <= $bx1 / $bin} {incr b} {
            dict lappend bins $b $i
        }
        incr i
    }
    dict for {b members} $bins {
        foreach i $members {
            lassign [lindex $tiles $i] li bi ri
            if {$ri} continue
            foreach j $members {
                if {$j <= $i} continue
                lassign [lindex $tiles $j] lj bj rj
                if {$rj} continue
                if {$lj ni [dict get $joins $li] && $li ni [dict get $joins $lj]} continue
                if {![touch $bi $bj]} continue
                set a [find $parent $i]
                set c [find $parent $j]
                if {$a != $c} {
                    lset parent $a $c
                }
            }
        }
    }
    set piece {}
    for {set i 0} {$i < $n} {incr i} {
        lappend piece [expr {[lindex $tiles $i 2] ? -1 : [find $parent $i]}]
    }
    return [dict create tiles [lmap tile $tiles {lrange $tile 0 1}] piece $piece]
}

proc ::ectile::invariants::find {parent i} {
    while {[lindex $parent $i] != $i} {
        set i [lindex $parent $i]
    }
    return $i
}

# The piece under a label, by its centre, on the label's layer.
proc ::ectile::invariants::labelled_piece {nets label} {
    lassign $label layer lx0 ly0 lx1 ly1
    set cx [expr {($lx0 + $lx1) / 2.0}]
    set cy [expr {($ly0 + $ly1) / 2.0}]
    foreach tile [dict get $nets tiles] piece [dict get $nets piece] {
        lassign $tile l box
        lassign $box bx0 by0 bx1 by1
        if {$l eq $layer && $piece >= 0 && $bx0 <= $cx && $cx <= $bx1 && $by0 <= $cy && $cy <= $by1} {
            return $piece
        }
    }
    return -1
}

# Cuts in a via area of Magic's units, one a drawn via square: Magic
# cuts a via into several tiles where it stands on a contact.
proc ::ectile::invariants::cut_count {area unit} {
    set square [expr {round([::ectile::rules::get {V1.a + 2 * M2.c}] / $unit)}]
    return [expr {int(floor($area / double($square * $square) + 1e-9))}]
}

# FEEDS OF ONE CELL
# Returns a dict: width (um), and for vdd and vss, feeds {x0 x1 layer
# group} (um from the cell's left edge, layer Metal1 to Metal3, group the
# output Y or Y_N whose load the feed's piece drives, or "") and vias
# {x level cuts}: the cell's own rail vias (level 0 via1, 1 via2), and the
# vias of a piece that meets more than one rail layer, which join those
# layers where it meets them.  Such a piece feeds its current into the
# lowest layer it meets, as a buffer's VDD strap takes its load current up
# Metal2 and passes part of it to its Metal3 through its own via2.
proc ::ectile::invariants::rail_feeds {magpath} {
    set t ::ectile::template::get
    set mag [read_mag $magpath]
    set unit [dict get $mag unit]
    lassign [dict get $mag bbox] x0 y0 x1 y1
    set half [expr {round([$t rail_half] / $unit)}]
    set halves [rail_halves $unit]
    set nets [pieces $mag]
    set outputs [dict create]
    foreach {name label} [dict get $mag labels] {
        if {$name in {Y Y_N}} {
            set piece [labelled_piece $nets $label]
            if {$piece < 0} {
                error "$magpath: no metal under the label $name"
            }
            dict set outputs $piece $name
        }
    }
    set order {metal1 Metal1 metal2 Metal2 metal3 Metal3}
    set feeds [dict create width [format %.3f [expr {($x1 - $x0) * $unit}]]]
    set step [expr {[$t pitch] / 2.0}]
    foreach rail {vdd vss} side {1 0} {
        set spans {}
        set vias {}
        set area [dict create]
        set met [dict create]
        foreach tile [dict get $nets tiles] piece [dict get $nets piece] {
            lassign $tile layer box
            lassign $box bx0 by0 bx1 by1
            if {$layer in {via1 via2} && $piece < 0 && abs(($by0 + $by1) / 2.0 - ($rail eq "vdd" ? $y1 : $y0)) < $half} {
                # Magic may cut a via into tiles: their area, a node of the
                # half pitch at a time, gives the cuts
                set node [expr {round((($bx0 + $bx1) / 2.0 - $x0) * $unit / $step)}]
                dict incr area "$node [expr {$layer eq "via1" ? 0 : 1}]" [expr {($bx1 - $bx0) * ($by1 - $by0)}]
                continue
            }
            if {![dict exists $order $layer] || $piece < 0} continue
            set reach [lindex [dict get $halves $layer] $side]
            set inner [expr {$rail eq "vdd" ? $y1 - $reach : $y0 + $reach}]
            set meets [expr {$rail eq "vdd" ? ($by0 < $inner - 1e-6 && $by1 >= $inner - 1e-6)
                                            : ($by1 > $inner + 1e-6 && $by0 <= $inner + 1e-6)}]
            if {!$meets} continue
            lappend spans [list [dict get $order $layer] $bx0 $bx1 $piece]
            dict lappend met $piece [dict get $order $layer]
        }
        # A piece that meets several layers: its lowest carries the current,
        # and its own vias join the layers where it meets them, at the middle
        # of its span there, since current crosses them inside the piece.
        set lowest [dict create]
        dict for {piece layers} $met {
            set layers [lsort -unique $layers]
            dict set lowest $piece [lindex $layers 0]
            if {[llength $layers] < 2} continue
            set xs {}
            foreach span $spans {
                lassign $span layer a b other
                if {$other == $piece && $layer eq [lindex $layers 0]} {
                    lappend xs $a $b
                }
            }
            set middle [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
            set node [expr {round(($middle - $x0) * $unit / $step)}]
            foreach tile [dict get $nets tiles] other [dict get $nets piece] {
                lassign $tile layer box
                if {$other != $piece || $layer ni {via1 via2}} continue
                lassign $box bx0 by0 bx1 by1
                dict incr area "$node [expr {$layer eq "via1" ? 0 : 1}]" [expr {($bx1 - $bx0) * ($by1 - $by0)}]
            }
        }
        dict for {at sum} $area {
            lassign $at node level
            set cuts [cut_count $sum $unit]
            if {$cuts > 0} {
                lappend vias [list [format %.3f [expr {$node * $step}]] $level $cuts]
            }
        }
        # touching spans of one layer and piece merged
        set merged {}
        foreach span [lsort -index 1 -integer [lsort -index 0 $spans]] {
            lassign $span layer a b piece
            if {$layer ne [dict get $lowest $piece]} continue
            set last [lindex $merged end]
            if {[llength $merged] > 0 && [lindex $last 0] eq $layer && [lindex $last 3] == $piece
                && $a <= [lindex $last 2]} {
                lset merged end 2 [expr {max($b, [lindex $last 2])}]
            } else {
                lappend merged $span
            }
        }
        dict set feeds $rail feeds [lmap span $merged {
            lassign $span layer a b piece
            list [format %.3f [expr {($a - $x0) * $unit}]] [format %.3f [expr {($b - $x0) * $unit}]] $layer \
                [expr {[dict exists $outputs $piece] ? [dict get $outputs $piece] : ""}]
        }]
        dict set feeds $rail vias [lsort -real -index 0 $vias]
    }
    return $feeds
}

# One cell of a row: its feeds and its stated current.
proc ::ectile::invariants::rail_cell {cell magpath} {
    set feeds [rail_feeds $magpath]
    dict set feeds name $cell
    dict set feeds current_ua [::ectile::sizing::cell_current_ua $cell]
    return $feeds
}

# Name, width and current of one cell as rail_cell gives it, each checked;
# where opens the messages.
proc ::ectile::invariants::cell_figures {cell where} {
    foreach key {name width current_ua vdd vss} {
        if {![dict exists $cell $key]} {
            error "rail: ${where}a cell has no $key"
        }
    }
    set name [dict get $cell name]
    set width [dict get $cell width]
    set current [dict get $cell current_ua]
    if {![string is double -strict $width] || $width <= 0} {
        error "rail: $name has width \"$width\""
    }
    if {![string is double -strict $current] || $current < 0} {
        error "rail: $name has current \"$current\""
    }
    return [list $name $width $current]
}

# LOADS OF ONE PLACED CELL ON ONE RAIL
# Feeds in mA for rails.tcl, shifted to x and mirrored if asked: fixed
# {feed ...} and switched {feeds_a feeds_b} (Y_N's load in a, Y's in b),
# or "" for a cell with no held state on this rail.
proc ::ectile::invariants::cell_loads {cell rail x mirror where} {
    lassign [cell_figures $cell $where] name width current
    foreach key {feeds vias} {
        if {![dict exists $cell $rail $key]} {
            error "rail: $name has no [string toupper $rail] $key"
        }
    }
    set feeds [dict get $cell $rail feeds]
    if {$current > 0 && [llength $feeds] == 0} {
        error "rail: $name draws $current uA and has no feed on [string toupper $rail]"
    }
    set placed {}
    foreach feed $feeds {
        if {[llength $feed] != 4} {
            error "rail: $name has a [string toupper $rail] feed \"$feed\""
        }
        lassign $feed a b layer group
        if {![string is double -strict $a] || ![string is double -strict $b] || $a < -1e-9 || $b > $width + 1e-9 || $a > $b} {
            error "rail: $name has a [string toupper $rail] feed at \"$a $b\""
        }
        if {$layer ni {Metal1 Metal2 Metal3}} {
            error "rail: $name has a [string toupper $rail] feed on \"$layer\""
        }
        if {$group ni {"" Y Y_N}} {
            error "rail: $name has a [string toupper $rail] feed of output \"$group\""
        }
        if {$mirror} {
            lassign [list [expr {$width - $b}] [expr {$width - $a}]] a b
        }
        lappend placed [list [expr {$x + $a}] [expr {$x + $b}] $layer $group]
    }
    set groups [lsort -unique [lmap feed $placed {lindex $feed 3}]]
    set ma [expr {$current / 1000.0}]
    if {$groups eq {Y Y_N}} {
        set states {}
        foreach group {Y_N Y} {
            set own [lsearch -all -inline -index 3 $placed $group]
            lappend states [lmap feed $own {
                lassign $feed a b layer
                list $a $b $layer [expr {$ma / [llength $own]}]
            }]
        }
        return [list {} $states]
    }
    if {[llength $groups] > 0 && $groups ne [list {}]} {
        error "rail: $name feeds [string toupper $rail] from the load of [join $groups { and }] alone"
    }
    set fixed [lmap feed $placed {
        lassign $feed a b layer
        list $a $b $layer [expr {$ma / [llength $placed]}]
    }]
    return [list $fixed ""]
}

# The cell's rail vias, shifted and mirrored.
proc ::ectile::invariants::cell_vias {cell rail x mirror} {
    set width [dict get $cell width]
    return [lmap via [dict get $cell $rail vias] {
        lassign $via vx level cuts
        if {![string is double -strict $vx] || $vx < -1e-9 || $vx > $width + 1e-9} {
            error "rail: [dict get $cell name] has a [string toupper $rail] via at \"$vx\""
        }
        # a via of the cell's own off the half-pitch grid goes to its node
        set step [expr {[::ectile::template::get pitch] / 2.0}]
        set at [expr {$x + ($mirror ? $width - $vx : $vx)}]
        list [expr {round($at / $step) * $step}] $level $cuts
    }]
}

# LINE OF ONE RAIL
# The template's rail stack as rails.tcl takes it: layer widths, sheets and
# densities from the technology LEF, one node a half pitch, via ohm and
# current a cut from the LEF's Via1 to Via3, and a strap's stack of the
# cuts a strap_width strap holds on the rail.
proc ::ectile::invariants::rail_line {rail length strap_width} {
    set t ::ectile::template::get
    if {$rail ni {vdd vss}} {
        error "rail: no rail \"$rail\""
    }
    set layers {}
    foreach name [$t rail_layers] lef {Metal1 Metal2 Metal3} width [dict get [$t rail_widths] $rail] {
        lappend layers [dict create name $lef width_um $width ohm_sq [sheet_ohm $lef] \
            ma_per_um [::ectile::template::lef_layer_value $lef DCCURRENTDENSITY]]
    }
    set ohm {}
    set ma {}
    foreach via {Via1 Via2 Via3} {
        lappend ohm [::ectile::template::lef_layer_value $via RESISTANCE]
        lappend ma [::ectile::template::lef_layer_value $via DCCURRENTDENSITY]
    }
    # cuts a level: a row of cuts at the cut pitch across the strap and
    # across the rail
    set cut [::ectile::rules::get {V1.a + 2 * M2.c}]
    set space [::ectile::rules::get {V1.b - 2 * M2.c}]
    set enclosure [::ectile::rules::get {V1.c1 - M2.c}]
    set across [expr {int(floor(($strap_width - 2 * $enclosure + $space) / ($cut + $space) + 1e-9))}]
    set along [expr {int(floor(([$t rail_width] - 2 * $enclosure + $space) / ($cut + $space) + 1e-9))}]
    if {$across < 1} {
        error "rail: a strap of $strap_width um holds no via"
    }
    set cuts [expr {$across * $along}]
    # The PDN's stacks put their columns a Metal2 pitch apart, on the
    # cells' own cut grid (block/pdn.tcl).
    set columns {}
    for {set k 0} {$k < $across} {incr k} {
        lappend columns [expr {($k - ($across - 1) / 2.0) * [$t rail_via_pitch]}]
    }
    return [dict create length_um $length step_um [expr {[$t pitch] / 2.0}] layers $layers vias {} \
        via_ohm_cut $ohm via_ma_cut $ma strap_width_um $strap_width strap_cuts [list $cuts $cuts $cuts] \
        strap_columns_um $columns feeds {} switched {}]
}

# Adds one placed cell's feeds and vias on rail to a line; twins counts
# the cells in flipped rows at the same x that share the rail (1 or 2).
proc ::ectile::invariants::add_cell {line cell rail x mirror twins where} {
    lassign [cell_loads $cell $rail $x $mirror $where] fixed states
    foreach feed $fixed {
        lassign $feed a b layer current
        dict lappend line feeds [list $a $b $layer [expr {$twins * $current}]]
    }
    if {$states ne ""} {
        # twins that may each hold either state add up, one a twin
        lassign $states a b
        for {set k 0} {$k < $twins} {incr k} {
            dict lappend line switched [list $a $b]
        }
    }
    foreach via [cell_vias $cell $rail $x $mirror] {
        lassign $via vx level cuts
        dict lappend line vias [list $vx $level [expr {$twins * $cuts}]]
    }
    return $line
}

# ROW AT ANY STRAP POSITION
# A row of cells abutted from x = 0 and its flipped twin share both rails;
# straps pitch apart at every Metal4 track, and a row end fed half a pitch
# in (block/plan.tcl).  Returns a dict: vdd and vss, each the figures of
# rails::any_position_switched.
proc ::ectile::invariants::rail_raw {cells pitch} {
    set t ::ectile::template::get
    if {$pitch eq ""} {
        set pitch [$t strap_pitch]
    }
    if {![string is double -strict $pitch] || $pitch <= 0} {
        error "rail: strap pitch \"$pitch\" is not a length"
    }
    # Straps sit on Metal4 tracks, so at most pitch apart is whole tracks.
    set pitch [expr {floor($pitch / [$t pitch] + 1e-9) * [$t pitch]}]
    if {[llength $cells] == 0} {
        error "rail: a row with no cells"
    }
    set length 0.0
    foreach cell $cells {
        lassign [cell_figures $cell ""] name width current
        set length [expr {$length + $width}]
    }
    set result [dict create]
    foreach rail {vdd vss} {
        set line [rail_line $rail $length [$t strap_width]]
        set x 0.0
        foreach cell $cells {
            set line [add_cell $line $cell $rail $x 0 2 ""]
            set x [expr {$x + [dict get $cell width]}]
        }
        dict set result $rail [::ectile::rails::any_position_switched $line $pitch [$t pitch] \
            [expr {$pitch / 2.0}] [$t m2_offset]]
    }
    return $result
}

# Rounded figures for reading: the greatest current of each layer (mA),
# the greatest via current a cut of cells and of strap stacks, and the
# VSS rise (mV).
proc ::ectile::invariants::rail_summary {figures} {
    set summary [dict create]
    dict for {name figure} [dict get $figures segments] {
        dict set summary $name [format %.3f [dict get $figure current_ma]]
    }
    dict for {k both} [dict get $figures vias] {
        dict set summary via[expr {$k + 1}]_cell [format %.3f [dict get $both cell current_ma]]
        dict set summary via[expr {$k + 1}]_strap [format %.3f [dict get $both strap current_ma]]
    }
    dict set summary rise_mv [format %.3f [dict get $figures rise_mv mv]]
    dict set summary spread_mv [format %.3f [dict get $figures spread_mv mv]]
    return $summary
}

proc ::ectile::invariants::rail_figures {cells {pitch ""}} {
    set raw [rail_raw $cells $pitch]
    return [dict create vdd [rail_summary [dict get $raw vdd]] vss [rail_summary [dict get $raw vss]]]
}

# Each layer and via level against its DC limit, and the VSS rise against
# the drop budget.
proc ::ectile::invariants::rail_check {cells {pitch ""}} {
    set t ::ectile::template::get
    set raw [rail_raw $cells $pitch]
    set problems {}
    foreach rail {vdd vss} {
        foreach problem [::ectile::rails::problems [dict get $raw $rail]] {
            lappend problems "[string toupper $rail] $problem"
        }
    }
    set rise [dict get $raw vss spread_mv mv]
    if {$rise > [$t vss_drop_budget_mv] + 1e-9} {
        lappend problems "VSS rises [format %.3f $rise] mV from one point of the rail to another, over the [$t vss_drop_budget_mv] mV budget"
    }
    return $problems
}

# RAIL CURRENT AT GIVEN STRAPS (issue 13, item 6)
# The same network at the straps that a block places.  rows lists the
# rows from the bottom, each a list of placed cells {cell x orient}: cell
# as rail_cell gives it, x its left edge in um from the block's origin.
# R0 and MY cells have VSS at the bottom, MX and R180 at the top; MY and
# R180 mirror the feeds.  Rail k lies under row k and over row k-1 and
# takes the feeds and vias of both.  straps maps VDD and VSS to strap
# centres in um.

# Lines of placed rows: a dict of rail index to {net line}.
proc ::ectile::invariants::placed_lines {rows strap} {
    if {[llength $rows] == 0} {
        error "rail: no rows"
    }
    if {![string is double -strict $strap] || $strap <= 0} {
        error "rail: strap width \"$strap\" is not a width"
    }
    set length 0.0
    set r 0
    foreach row $rows {
        foreach placed $row {
            if {[llength $placed] != 3} {
                error "rail: row $r: \"$placed\" is no {cell x orient}"
            }
            lassign $placed cell x orient
            lassign [cell_figures $cell "row $r: "] name width current
            if {[string is double -strict $x]} {
                set length [expr {max($length, $x + $width)}]
            }
        }
        incr r
    }
    set step [expr {[::ectile::template::get pitch] / 2.0}]
    set length [expr {ceil($length / $step - 1e-9) * $step}]
    set rails [dict create]
    set r 0
    foreach row $rows {
        if {[llength $row] == 0} {
            error "rail: row $r has no cells"
        }
        set bottom ""
        foreach placed $row {
            lassign $placed cell x orient
            lassign [cell_figures $cell "row $r: "] name width current
            if {![string is double -strict $x] || $x < 0} {
                error "rail: $name in row $r placed at \"$x\""
            }
            switch -- $orient {
                R0 { set low VSS; set mirror 0 }
                MY { set low VSS; set mirror 1 }
                MX { set low VDD; set mirror 0 }
                R180 { set low VDD; set mirror 1 }
                default { error "rail: $name in row $r has orientation \"$orient\"" }
            }
            if {$bottom eq ""} {
                set bottom $low
            } elseif {$bottom ne $low} {
                error "rail: row $r has $bottom at the bottom of one cell and $low of another"
            }
            foreach rail {vdd vss} {
                set net [string toupper $rail]
                set k [expr {$net eq $low ? $r : $r + 1}]
                if {![dict exists $rails $k]} {
                    dict set rails $k [list $net [rail_line $rail $length $strap]]
                }
                lassign [dict get $rails $k] had line
                if {$had ne $net} {
                    error "rail: rail $k is $had over row [expr {$k - 1}] and $net under row $k"
                }
                dict set rails $k [list $net [add_cell $line $cell $rail $x $mirror 1 "row $r: "]]
            }
        }
        incr r
    }
    return $rails
}

# Figures of each rail at the straps, unrounded: a list of dicts with
# rail, net and the figures of rails::solve_switched.
proc ::ectile::invariants::rail_straps_raw {rows straps strap} {
    set result {}
    set rails [placed_lines $rows $strap]
    foreach k [lsort -integer [dict keys $rails]] {
        lassign [dict get $rails $k] net line
        if {![dict exists $straps $net] || [llength [dict get $straps $net]] == 0} {
            error "rail: $net has no strap"
        }
        set centres {}
        foreach x [dict get $straps $net] {
            if {![string is double -strict $x]} {
                error "rail: $net strap at \"$x\""
            }
            lappend centres $x
        }
        set centres [lsort -real $centres]
        foreach a [lrange $centres 0 end-1] b [lrange $centres 1 end] {
            if {$b - $a < $strap - 1e-9} {
                error "rail: $net straps at $a and $b um overlap"
            }
        }
        dict set line straps [lmap x $centres {list $x $strap}]
        lappend result [dict create rail $k net $net figures [::ectile::rails::solve_switched $line]]
    }
    return $result
}

proc ::ectile::invariants::rail_straps_figures {rows straps strap} {
    set result {}
    foreach rail [rail_straps_raw $rows $straps $strap] {
        dict set rail summary [rail_summary [dict get $rail figures]]
        dict set rail straps [lmap figure [dict get $rail figures straps] {
            list [format %.3f [dict get $figure x_um]] [format %.3f [dict get $figure current_ma]]
        }]
        lappend result [dict remove $rail figures]
    }
    return $result
}

# Each rail's layers and vias against their DC limits, and the rise of each
# VSS rail against the drop budget.
proc ::ectile::invariants::rail_straps_check {rows straps strap} {
    set t ::ectile::template::get
    set problems {}
    foreach rail [rail_straps_raw $rows $straps $strap] {
        set name "rail [dict get $rail rail] ([dict get $rail net])"
        foreach problem [::ectile::rails::problems [dict get $rail figures]] {
            lappend problems "$name $problem"
        }
        set rise [dict get $rail figures spread_mv mv]
        if {[dict get $rail net] eq "VSS" && $rise > [$t vss_drop_budget_mv] + 1e-9} {
            lappend problems "$name rises [format %.3f $rise] mV from one point of the rail to another, over the [$t vss_drop_budget_mv] mV budget"
        }
    }
    return $problems
}

# HELD-INPUT METAL (finding G2, issue 18)
# An input can stand still, and one side of a buffer then carries its
# whole tail current.  The generator writes beside each .mag where each
# piece that carries load or tail current lies (CELL.probes); this check
# reads each cross-section and via count back from the .mag and holds it
# to the cell's current from sizing in both held states, at the
# technology LEF's DC densities.  A via stands for the metal on both of
# its sides; layers side by side share the current as their widths do.
namespace eval ::ectile::invariants {
    variable conductors {
        metal1 {metal1 via1 ndiffc pdiffc polycont ptapdiffcont}
        metal2 {metal2 via1 via2}
        metal3 {metal3 via2}
    }
    variable lef_names {metal1 Metal1 metal2 Metal2 metal3 Metal3 via1 Via1 via2 Via2}
}

# The width of one layer's metal through x y, across a current along x
# (its extent in y) or along y (its extent in x), in um; 0 where none.
proc ::ectile::invariants::section {mag layer x y along} {
    variable conductors
    if {![dict exists $conductors $layer]} {
        error "held: no metal layer \"$layer\""
    }
    if {$along ni {x y}} {
        error "held: a current along \"$along\""
    }
    set unit [dict get $mag unit]
    set px [expr {$x / $unit}]
    set py [expr {$y / $unit}]
    set spans {}
    foreach {l box} [dict get $mag rects] {
        if {$l ni [dict get $conductors $layer]} continue
        lassign $box bx0 by0 bx1 by1
        if {$along eq "x" && $bx0 <= $px && $px <= $bx1} {
            lappend spans [list $by0 $by1]
        } elseif {$along eq "y" && $by0 <= $py && $py <= $by1} {
            lappend spans [list $bx0 $bx1]
        }
    }
    set at [expr {$along eq "x" ? $py : $px}]
    set merged {}
    foreach span [lsort -real -index 0 $spans] {
        lassign $span a b
        if {[llength $merged] > 0 && $a <= [lindex $merged end 1]} {
            lset merged end 1 [expr {max($b, [lindex $merged end 1])}]
        } else {
            lappend merged $span
        }
    }
    foreach span $merged {
        lassign $span a b
        if {$a <= $at && $at <= $b} {
            return [expr {($b - $a) * $unit}]
        }
    }
    return 0.0
}

# Cuts of a via layer inside a box, by area (cut_count).
proc ::ectile::invariants::cuts_in {mag layer x0 y0 x1 y1} {
    if {$layer ni {via1 via2}} {
        error "held: no via layer \"$layer\""
    }
    set unit [dict get $mag unit]
    set area 0
    foreach {l box} [dict get $mag rects] {
        if {$l ne $layer} continue
        lassign $box bx0 by0 bx1 by1
        if {$bx0 * $unit >= $x0 - 1e-6 && $bx1 * $unit <= $x1 + 1e-6
            && $by0 * $unit >= $y0 - 1e-6 && $by1 * $unit <= $y1 + 1e-6} {
            incr area [expr {($bx1 - $bx0) * ($by1 - $by0)}]
        }
    }
    return [cut_count $area $unit]
}

# The probes of a .probes file, each checked for its form.
proc ::ectile::invariants::read_probes {path} {
    if {![file readable $path]} {
        error "held: probe list $path is missing"
    }
    set f [open $path]
    set lines [split [read $f] \n]
    close $f
    set probes {}
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} continue
        if {[catch {llength $line}] || [lindex $line 0] ni {metal cuts}} {
            error "$path:$number: unreadable probe"
        }
        set values [expr {[lindex $line 0] eq "metal" ? [lrange $line 3 4] : [lrange $line 3 6]}]
        lappend values {*}[lrange $line end-1 end]
        if {[llength $line] != ([lindex $line 0] eq "metal" ? 8 : 9)} {
            error "$path:$number: unreadable probe"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "$path:$number: unreadable probe"
            }
        }
        lappend probes $line
    }
    if {[llength $probes] == 0} {
        error "held: $path holds no probe"
    }
    return $probes
}

# Every probe's current in both held states against what it carries.
# Returns a list of problems.
proc ::ectile::invariants::held_check {cell magpath probespath} {
    variable lef_names
    set current [expr {[::ectile::sizing::cell_current_ua $cell] / 1000.0}]
    set mag [read_mag $magpath]
    set problems {}
    foreach probe [read_probes $probespath] {
        set kind [lindex $probe 0]
        set name [lindex $probe 1]
        lassign [lrange $probe end-1 end] a b
        set need [expr {max($a, $b) * $current}]
        set state [expr {$a >= $b ? "Y_N's load on" : "Y's load on"}]
        if {$kind eq "metal"} {
            lassign $probe kind name layers x y along
            set capacity 0.0
            set widths {}
            foreach layer $layers {
                set width [section $mag $layer $x $y $along]
                lappend widths [format %.3f $width]
                set capacity [expr {$capacity + $width * [::ectile::template::lef_layer_value [dict get $lef_names $layer] DCCURRENTDENSITY]}]
            }
            if {$capacity <= 0} {
                lappend problems "$name: no [join $layers { or }] at [format %.3f $x] [format %.3f $y] um"
            } elseif {$need > $capacity + 1e-9} {
                lappend problems "$name carries [format %.4f $need] mA with $state, over its [format %.4f $capacity] mA ([join $widths { and }] um of [join $layers { and }])"
            }
        } else {
            lassign $probe kind name layer x0 y0 x1 y1
            set count [cuts_in $mag $layer $x0 $y0 $x1 $y1]
            set capacity [expr {$count * [::ectile::template::lef_layer_value [dict get $lef_names $layer] DCCURRENTDENSITY]}]
            if {$count == 0} {
                lappend problems "$name: no $layer cut in [format %.3f $x0] [format %.3f $y0] [format %.3f $x1] [format %.3f $y1] um"
            } elseif {$need > $capacity + 1e-9} {
                lappend problems "$name carry [format %.4f $need] mA with $state, over their [format %.4f $capacity] mA ($count cuts)"
            }
        }
    }
    return $problems
}
