# Template invariants of a drawn row cell, read from its .mag and LEF views.
# Each check returns a list of problems; an empty list is a clean cell.  A
# view that can't be read is an error, never a clean cell.

namespace eval ::ectile::invariants {}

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
                set clear [expr {[$t rail_half] + [::ectile::rules::get M3.b] + [::ectile::rules::get M3.a] / 2.0}]
                if {$k != [$t vbn_track] && min($y, [$t height] - $y) >= $clear - 1e-9} {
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
    foreach layer [lmap name [$t rail_layers] {string map {m metal} $name}] {
        foreach {rail ry0 ry1} [list VSS [expr {$y0 - $half_units}] [expr {$y0 + $half_units}] \
                                    VDD [expr {$y1 - $half_units}] [expr {$y1 + $half_units}]] {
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
            lappend bands metal3 [$t m3_rail_band]
        }
        lassign $box bx0 by0 bx1 by1
        set in_rail [expr {($by1 <= $y0 + $half + 1e-6) || ($by0 >= $y1 - $half - 1e-6)}]
        set meets_rail [expr {$layer in {metal2 metal3}
                              && (abs($by0 - ($y0 + $half)) < 1e-6 || abs($by1 - ($y1 - $half)) < 1e-6)}]
        if {$in_rail || $meets_rail} continue
        set bottom [expr {($by0 - $y0) * $unit}]
        set top [expr {($y1 - $by1) * $unit}]
        foreach {what band} $bands {
            if {min($bottom, $top) < $band - 1e-6} {
                lappend problems "$layer lies [format %.3f [expr {min($bottom, $top)}]] um from a rail centre, inside the $what band of $band um"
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

# RAIL CURRENT AND DROP BETWEEN STRAPS (finding R11, issue 13)
# The row budget above spreads a cell's current over its width.  The rails
# take it only where the cell's Metal1 meets them: the loads' feeds on VDD,
# the tail's source straps on VSS.  We read those feeds from each cell's
# .mag and share the cell's current equally among its feeds on each rail,
# the long-term average of a cell that switches.  A rail between two straps
# P apart is a uniform line fed at both ends; a current entering at
# distance d from one strap reaches it as I (P - d) / P.

# Metal1 sheet resistance, RESISTANCE RPERSQ of the technology LEF.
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

# Feeds of one cell: Metal1 that reaches a rail from inside the cell,
# touching pieces merged, as x centres and as {left right} spans in um.
# Returns a dict: width, vdd, vss (centres), vdd_spans, vss_spans.
proc ::ectile::invariants::rail_feeds {magpath} {
    set t ::ectile::template::get
    set mag [read_mag $magpath]
    set unit [dict get $mag unit]
    lassign [dict get $mag bbox] x0 y0 x1 y1
    set half [expr {round([$t rail_half] / $unit)}]
    set vss_top [expr {$y0 + $half}]
    set vdd_bottom [expr {$y1 - $half}]
    set spans [dict create vdd {} vss {}]
    foreach {layer box} [dict get $mag rects] {
        if {$layer ne "metal1"} continue
        lassign $box bx0 by0 bx1 by1
        if {$by0 < $vdd_bottom && $by1 >= $vdd_bottom} {
            dict lappend spans vdd [list $bx0 $bx1]
        }
        if {$by1 > $vss_top && $by0 <= $vss_top} {
            dict lappend spans vss [list $bx0 $bx1]
        }
    }
    set feeds [dict create width [format %.3f [expr {($x1 - $x0) * $unit}]]]
    foreach rail {vdd vss} {
        set merged {}
        foreach span [lsort -integer -index 0 [dict get $spans $rail]] {
            lassign $span a b
            if {[llength $merged] > 0 && $a <= [lindex $merged end 1]} {
                lset merged end 1 [expr {max($b, [lindex $merged end 1])}]
            } else {
                lappend merged $span
            }
        }
        set centres {}
        set um {}
        foreach span $merged {
            lassign $span a b
            lappend centres [format %.3f [expr {(($a + $b) / 2.0 - $x0) * $unit}]]
            lappend um [list [format %.3f [expr {($a - $x0) * $unit}]] [format %.3f [expr {($b - $x0) * $unit}]]]
        }
        dict set feeds $rail $centres
        dict set feeds ${rail}_spans $um
    }
    return $feeds
}

# One cell of a row for rail_figures: its feeds and its stated current.
proc ::ectile::invariants::rail_cell {cell magpath} {
    set feeds [rail_feeds $magpath]
    dict set feeds name $cell
    dict set feeds current_ua [::ectile::sizing::cell_current_ua $cell]
    return $feeds
}

# Name, width and current of one cell as rail_feeds gives it, each checked;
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

# Feeds of a row of cells abutted from x = 0, as {x current_ma} pairs a rail.
proc ::ectile::invariants::row_feeds {cells} {
    if {[llength $cells] == 0} {
        error "rail: a row with no cells"
    }
    set x 0.0
    set points [dict create vdd {} vss {}]
    foreach cell $cells {
        lassign [cell_figures $cell ""] name width current
        foreach rail {vdd vss} {
            set feeds [dict get $cell $rail]
            if {$current > 0 && [llength $feeds] == 0} {
                error "rail: $name draws $current uA and has no feed on [string toupper $rail]"
            }
            foreach feed $feeds {
                if {![string is double -strict $feed] || $feed < 0 || $feed > $width} {
                    error "rail: $name has a [string toupper $rail] feed at \"$feed\""
                }
                dict lappend points $rail [list [expr {$x + $feed}] \
                    [expr {$current / 1000.0 / [llength $feeds]}]]
            }
        }
        set x [expr {$x + $width}]
    }
    return [list $x $points]
}

# Greatest current into a strap (mA) and greatest rise between straps (mV)
# of one rail of one row, straps pitch apart placed anywhere along the row.
# A strap's current peaks with a feed just inside its span, so the spans
# tried start or end at every feed; the rise is read at the feeds of those
# spans and of spans on a grid of step.  A row end is fed from one side,
# by a strap at most half a pitch in (block/plan.tcl).
proc ::ectile::invariants::rail_span {width points pitch ohm_per_um step} {
    set starts {}
    foreach point $points {
        lassign $point x current
        lappend starts $x [expr {$x - $pitch}]
    }
    for {set a [expr {-$pitch}]} {$a < $width} {set a [expr {$a + $step}]} {
        lappend starts $a
    }
    set current_ma 0.0
    set rise_mv 0.0
    foreach a $starts {
        set b [expr {$a + $pitch}]
        set inside {}
        set left 0.0
        set right 0.0
        foreach point $points {
            lassign $point x current
            if {$x < $a - 1e-9 || $x > $b + 1e-9} continue
            lappend inside $point
            set left [expr {$left + $current * ($b - $x) / $pitch}]
            set right [expr {$right + $current * ($x - $a) / $pitch}]
        }
        set current_ma [expr {max($current_ma, $left, $right)}]
        foreach probe $inside {
            set v 0.0
            set p [lindex $probe 0]
            foreach point $inside {
                lassign $point x current
                set v [expr {$v + $current * (min($p, $x) - $a) * ($b - max($p, $x)) / $pitch}]
            }
            set rise_mv [expr {max($rise_mv, $v * $ohm_per_um)}]
        }
    }
    # row ends, each fed by one strap half a pitch in
    set half [expr {$pitch / 2.0}]
    foreach {lo hi strap} [list 0.0 $half $half [expr {$width - $half}] $width [expr {$width - $half}]] {
        set total 0.0
        set v 0.0
        foreach point $points {
            lassign $point x current
            if {$x < $lo - 1e-9 || $x > $hi + 1e-9} continue
            set total [expr {$total + $current}]
            set v [expr {$v + $current * abs($x - $strap)}]
        }
        set current_ma [expr {max($current_ma, $total)}]
        set rise_mv [expr {max($rise_mv, $v * $ohm_per_um)}]
    }
    return [list $current_ma $rise_mv]
}

# Figures of a row whose rails it shares with its flipped twin, so every
# figure is twice the row's own: rail current per rail (mA) against the
# rail's DC limit, and the VSS rise between straps (mV) against the drop
# budget.  rail_figures rounds them for reading; rail_check judges them
# unrounded.
proc ::ectile::invariants::rail_raw {cells pitch} {
    set t ::ectile::template::get
    if {$pitch eq ""} {
        set pitch [$t strap_pitch]
    }
    if {![string is double -strict $pitch] || $pitch <= 0} {
        error "rail: strap pitch \"$pitch\" is not a length"
    }
    lassign [row_feeds $cells] width points
    set ohm_per_um [expr {[sheet_ohm Metal1] / [$t rail_width]}]
    set figures [dict create width_um $width limit_ma [expr {[$t rail_width] * [$t m1_dc_ma_per_um]}]]
    foreach rail {vdd vss} {
        lassign [rail_span $width [dict get $points $rail] $pitch $ohm_per_um 0.48] current rise
        dict set figures ${rail}_ma [expr {2 * $current}]
        dict set figures ${rail}_rise_mv [expr {2 * $rise}]
    }
    return $figures
}

proc ::ectile::invariants::rail_figures {cells {pitch ""}} {
    set figures [rail_raw $cells $pitch]
    foreach key [dict keys $figures] {
        dict set figures $key [format %.3f [dict get $figures $key]]
    }
    return $figures
}

proc ::ectile::invariants::rail_check {cells {pitch ""}} {
    set t ::ectile::template::get
    set figures [rail_raw $cells $pitch]
    set limit [dict get $figures limit_ma]
    set problems {}
    foreach rail {vdd vss} {
        set current [dict get $figures ${rail}_ma]
        if {$current > $limit + 1e-9} {
            lappend problems "[string toupper $rail] rail carries [format %.4f $current] mA into a strap, over its [format %.3f $limit] mA"
        }
    }
    set rise [dict get $figures vss_rise_mv]
    if {$rise > [$t vss_drop_budget_mv] + 1e-9} {
        lappend problems "VSS rises [format %.3f $rise] mV between straps, over the [$t vss_drop_budget_mv] mV budget"
    }
    return $problems
}

# RAIL CURRENT AT GIVEN STRAPS (issue 13, item 6)
# The model above at the straps that a block places rather than at every
# position.  rows lists the rows from the bottom, each a list of placed
# cells {cell x orient}: cell as rail_cell gives it, x its left edge in um
# from the block's origin.  R0 and MY cells have VSS at the bottom, MX and
# R180 at the top; MY and R180 mirror the feeds.  Rail k lies under row k
# and over row k-1 and takes the feeds of both, so no figure is doubled.
# straps maps VDD and VSS to strap centres in um; a strap covers its width
# of the rail, and a feed under it goes straight up its via stack.  A
# feed's current spreads evenly over its span (a point where a cell gives
# only centres); the part between two straps reaches each in proportion to
# its distance from the other, and the part beyond the last strap reaches
# that strap whole.

# Feeds of placed rows: a dict of rail index to {net feeds}, each feed
# {left right current_ma} in um from the block's origin.
proc ::ectile::invariants::placed_feeds {rows} {
    if {[llength $rows] == 0} {
        error "rail: no rows"
    }
    set rails [dict create]
    set r 0
    foreach row $rows {
        if {[llength $row] == 0} {
            error "rail: row $r has no cells"
        }
        set bottom ""
        foreach placed $row {
            if {[llength $placed] != 3} {
                error "rail: row $r: \"$placed\" is no {cell x orient}"
            }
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
                if {[dict exists $cell ${rail}_spans]} {
                    set spans [dict get $cell ${rail}_spans]
                } else {
                    set spans [lmap centre [dict get $cell $rail] {list $centre $centre}]
                }
                if {$current > 0 && [llength $spans] == 0} {
                    error "rail: $name draws $current uA and has no feed on [string toupper $rail]"
                }
                set net [string toupper $rail]
                set k [expr {$net eq $low ? $r : $r + 1}]
                foreach span $spans {
                    lassign $span a b
                    if {[llength $span] != 2 || ![string is double -strict $a] || ![string is double -strict $b]
                        || $a < 0 || $b > $width || $a > $b} {
                        error "rail: $name has a $net feed at \"$span\""
                    }
                    if {$mirror} {
                        lassign [list [expr {$width - $b}] [expr {$width - $a}]] a b
                    }
                    dict lappend feeds_$k $net [list [expr {$x + $a}] [expr {$x + $b}] \
                        [expr {$current / 1000.0 / [llength $spans]}]]
                }
            }
        }
        set high [expr {$bottom eq "VSS" ? "VDD" : "VSS"}]
        foreach k [list $r [expr {$r + 1}]] net [list $bottom $high] {
            if {[dict exists $rails $k] && [lindex [dict get $rails $k] 0] ne $net} {
                error "rail: rail $k is [lindex [dict get $rails $k] 0] over row [expr {$k - 1}] and $net under row $k"
            }
            set feeds [expr {[dict exists $rails $k] ? [lindex [dict get $rails $k] 1] : {}}]
            if {[info exists feeds_$k] && [dict exists [set feeds_$k] $net]} {
                lappend feeds {*}[dict get [set feeds_$k] $net]
                dict unset feeds_$k $net
            }
            dict set rails $k [list $net $feeds]
        }
        incr r
    }
    return $rails
}

# Figures of each rail at the straps, unrounded: a list of dicts with
# rail, net, current_ma (the greatest current along the rail into a strap)
# and at (that strap), strap_ma and strap_at (the greatest current up one
# strap from this rail), rise_mv (the greatest rise between straps) and
# straps (each strap's centre and current up it).
proc ::ectile::invariants::rail_straps_raw {rows straps strap} {
    set t ::ectile::template::get
    if {![string is double -strict $strap] || $strap <= 0} {
        error "rail: strap width \"$strap\" is not a width"
    }
    set ohm_per_um [expr {[sheet_ohm Metal1] / [$t rail_width]}]
    set half [expr {$strap / 2.0}]
    set result {}
    set rails [placed_feeds $rows]
    foreach k [lsort -integer [dict keys $rails]] {
        lassign [dict get $rails $k] net feeds
        if {![dict exists $straps $net] || [llength [dict get $straps $net]] == 0} {
            error "rail: $net has no strap"
        }
        set centres [dict get $straps $net]
        foreach x $centres {
            if {![string is double -strict $x]} {
                error "rail: $net strap at \"$x\""
            }
        }
        set centres [lsort -real $centres]
        # covers of the straps, left to right
        set covers {}
        foreach x $centres {
            if {[llength $covers] > 0 && $x - $half < [lindex $covers end 1] - 1e-9} {
                error "rail: $net straps at [lindex $centres [expr {[llength $covers] - 1}]] and $x um overlap"
            }
            lappend covers [list [expr {$x - $half}] [expr {$x + $half}]]
        }
        set n [llength $covers]
        set direct [lrepeat $n 0.0]
        set left [lrepeat $n 0.0]
        set right [lrepeat $n 0.0]
        # points off the covers, by gap: gap i lies left of cover i
        set gaps [dict create]
        foreach feed $feeds {
            lassign $feed a b current
            set pieces {}
            if {$b - $a < 1e-9} {
                set pieces [list [list $a $a $current]]
            } else {
                # cut the span at the covers' edges
                set cuts [list $a $b]
                foreach cover $covers {
                    foreach edge $cover {
                        if {$edge > $a && $edge < $b} {
                            lappend cuts $edge
                        }
                    }
                }
                set cuts [lsort -real $cuts]
                foreach p [lrange $cuts 0 end-1] q [lrange $cuts 1 end] {
                    if {$q - $p < 1e-12} continue
                    lappend pieces [list $p $q [expr {$current * ($q - $p) / ($b - $a)}]]
                }
            }
            foreach piece $pieces {
                lassign $piece p q i
                set x [expr {($p + $q) / 2.0}]
                set gap 0
                set under -1
                foreach cover $covers {
                    lassign $cover c0 c1
                    if {$x >= $c0 - 1e-9 && $x <= $c1 + 1e-9} {
                        set under $gap
                        break
                    }
                    if {$c0 > $x} break
                    incr gap
                }
                if {$under >= 0} {
                    lset direct $under [expr {[lindex $direct $under] + $i}]
                } else {
                    dict lappend gaps $gap [list $x $i]
                }
            }
        }
        set rise 0.0
        dict for {gap points} $gaps {
            if {$gap == 0 || $gap == $n} {
                # beyond the last strap: fed from one side
                set s [expr {$gap == 0 ? 0 : $n - 1}]
                set edge [lindex $covers $s [expr {$gap == 0 ? 0 : 1}]]
                set v 0.0
                set total 0.0
                foreach point $points {
                    lassign $point x i
                    set total [expr {$total + $i}]
                    set v [expr {$v + $i * abs($x - $edge)}]
                }
                if {$gap == 0} {
                    lset left $s [expr {[lindex $left $s] + $total}]
                } else {
                    lset right $s [expr {[lindex $right $s] + $total}]
                }
                set rise [expr {max($rise, $v * $ohm_per_um)}]
                continue
            }
            set a [lindex $covers [expr {$gap - 1}] 1]
            set b [lindex $covers $gap 0]
            set span [expr {$b - $a}]
            foreach point $points {
                lassign $point x i
                lset right [expr {$gap - 1}] [expr {[lindex $right [expr {$gap - 1}]] + $i * ($b - $x) / $span}]
                lset left $gap [expr {[lindex $left $gap] + $i * ($x - $a) / $span}]
            }
            foreach probe $points {
                set p [lindex $probe 0]
                set v 0.0
                foreach point $points {
                    lassign $point x i
                    set v [expr {$v + $i * (min($p, $x) - $a) * ($b - max($p, $x)) / $span}]
                }
                set rise [expr {max($rise, $v * $ohm_per_um)}]
            }
        }
        set figures [dict create rail $k net $net current_ma 0.0 at [lindex $centres 0] \
            strap_ma 0.0 strap_at [lindex $centres 0] rise_mv $rise straps {}]
        foreach x $centres l $left r $right d $direct {
            set along [expr {max($l, $r)}]
            set up [expr {$l + $r + $d}]
            if {$along > [dict get $figures current_ma]} {
                dict set figures current_ma $along
                dict set figures at $x
            }
            if {$up > [dict get $figures strap_ma]} {
                dict set figures strap_ma $up
                dict set figures strap_at $x
            }
            dict lappend figures straps $x $up
        }
        lappend result $figures
    }
    return $result
}

# The same, rounded for reading.
proc ::ectile::invariants::rail_straps_figures {rows straps strap} {
    set result {}
    foreach figures [rail_straps_raw $rows $straps $strap] {
        foreach key {current_ma at strap_ma strap_at rise_mv} {
            dict set figures $key [format %.3f [dict get $figures $key]]
        }
        dict set figures straps [lmap value [dict get $figures straps] {format %.3f $value}]
        lappend result $figures
    }
    return $result
}

# Each rail's current into a strap against the rail's DC limit, and the
# rise of each VSS rail against the drop budget.
proc ::ectile::invariants::rail_straps_check {rows straps strap} {
    set t ::ectile::template::get
    set limit [expr {[$t rail_width] * [$t m1_dc_ma_per_um]}]
    set problems {}
    foreach figures [rail_straps_raw $rows $straps $strap] {
        set name "rail [dict get $figures rail] ([dict get $figures net])"
        set current [dict get $figures current_ma]
        if {$current > $limit + 1e-9} {
            lappend problems "$name carries [format %.4f $current] mA into the strap at [format %.3f [dict get $figures at]] um, over its [format %.3f $limit] mA"
        }
        set rise [dict get $figures rise_mv]
        if {[dict get $figures net] eq "VSS" && $rise > [$t vss_drop_budget_mv] + 1e-9} {
            lappend problems "$name rises [format %.3f $rise] mV between straps, over the [$t vss_drop_budget_mv] mV budget"
        }
    }
    return $problems
}
