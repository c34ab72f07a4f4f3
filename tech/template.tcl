# Row template of the Ectile library.  Every number is either read from the
# kit (Magic tech file through tech/rules.tcl, technology LEF) or is a stated
# budget of this file; doc/template.md gives the source of each.

namespace eval ::ectile::template {
    variable value [dict create]
}

# KIT TECHNOLOGY LEF
proc ::ectile::template::techlef {} {
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
}

# Read one statement of one LAYER block, e.g. Metal2 PITCH.
proc ::ectile::template::lef_layer_value {layer keyword} {
    set path [techlef]
    if {![file readable $path]} {
        error "technology LEF $path is missing"
    }
    set f [open $path]
    set text [read $f]
    close $f
    set pattern "LAYER\\s+$layer\\s*\n(.*?)\nEND\\s+$layer\\y"
    if {![regexp $pattern $text -> body]} {
        error "technology LEF has no LAYER $layer"
    }
    foreach line [split $body \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 2} continue
        # DCCURRENTDENSITY AVERAGE 1 ;
        if {$keyword eq "DCCURRENTDENSITY" && [lindex $words 0] eq $keyword} {
            if {[lindex $words 1] ne "AVERAGE" || ![string is double -strict [lindex $words 2]]} {
                error "technology LEF: unreadable $layer $keyword: $line"
            }
            return [lindex $words 2]
        }
        if {[lindex $words 0] eq $keyword} {
            if {![string is double -strict [lindex $words 1]]} {
                error "technology LEF: unreadable $layer $keyword: $line"
            }
            return [lindex $words 1]
        }
    }
    error "technology LEF: LAYER $layer has no $keyword"
}

# KLAYOUT DECK RULE
# A few rules of the kit's KLayout deck have no statement in Magic's drc
# section (pSD.k, the least pSD area).  They are read from the deck's
# default table, so the value still comes from the kit.
proc ::ectile::template::deck_rule {name} {
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc rule_decks sg13g2_tech_default.json]
    if {![file readable $path]} {
        error "KLayout rule table $path is missing"
    }
    set f [open $path]
    set text [read $f]
    close $f
    set key [string map {. _} $name]
    if {![regexp "\"$key\"\\s*:\\s*(\[-0-9.eE+\]+)" $text -> number]} {
        error "KLayout rule table has no $key"
    }
    if {![string is double -strict $number] || $number <= 0} {
        error "KLayout rule $key reads as $number"
    }
    return $number
}

proc ::ectile::template::snap {um} {
    return [format %.3f [expr {round($um / 0.005) * 0.005}]]
}

# Round up to a whole number of steps.
proc ::ectile::template::ceil_to {um step} {
    return [format %.3f [expr {ceil($um / $step - 1e-9) * $step}]]
}

proc ::ectile::template::get {key} {
    variable value
    if {![dict exists $value $key]} {
        error "template has no value $key"
    }
    return [dict get $value $key]
}

# PSD GROWTH FROM CIFOUTPUT
# Return the first grow after bloat-all of resistor types, the bloat-or
# distance around tap diffusion, and the bridge (pSD spacing) of the
# gdsii PSD layer.
proc ::ectile::template::psd_figures {} {
    set blocks [::ectile::rules::cifops gdsii PSD]
    set resistor ""
    set tap ""
    set bridge ""
    foreach block $blocks {
        set after_resistor 0
        foreach op $block {
            set name [lindex $op 0]
            if {$name eq "bloat-all" && [string match *pres* [lindex $op 1]]} {
                set after_resistor 1
                continue
            }
            if {$after_resistor && $name eq "grow" && $resistor eq ""} {
                set resistor [lindex $op 1]
            }
            set after_resistor 0
            if {$name eq "bloat-or" && [lindex $op 1] eq "allpactivetap" && $tap eq ""} {
                set tap [lindex $op 3]
            }
            if {$name eq "bridge" && $bridge eq ""} {
                set bridge [lindex $op 1]
            }
        }
    }
    foreach {what figure} [list "rppd pSD growth" $resistor "ptap pSD growth" $tap "pSD bridge" $bridge] {
        if {$figure eq "" || ![string is double -strict $figure] || $figure <= 0} {
            error "cifoutput gdsii PSD: $what is missing or zero"
        }
    }
    return [list $resistor $tap $bridge]
}

# BUILD THE TEMPLATE
proc ::ectile::template::build {} {
    variable value
    set value [dict create]
    set r ::ectile::rules::get

    # grid and pitches
    dict set value grid 0.005
    dict set value pitch [lef_layer_value Metal2 PITCH]
    dict set value track [lef_layer_value Metal1 PITCH]
    dict set value m2_offset [snap [expr {[dict get $value pitch] / 2.0}]]
    dict set value m3_offset 0.0

    # cell height: whole tracks, set by the X1 column (doc/template.md)
    dict set value height_tracks 18
    dict set value height [snap [expr {[dict get $value height_tracks] * [dict get $value track]}]]

    # supply rails (finding R11)
    set density [lef_layer_value Metal1 DCCURRENTDENSITY]
    dict set value m1_dc_ma_per_um $density
    dict set value m2_dc_ma_per_um [lef_layer_value Metal2 DCCURRENTDENSITY]
    # The LEF gives Via1 0.4; we read it as mA a cut, since as mA/um2 a
    # 0.19 um cut would carry 14 uA (doc/template.md).
    dict set value via1_ma_per_cut [lef_layer_value Via1 DCCURRENTDENSITY]
    dict set value row_budget_ma_per_um 0.04
    dict set value strap_pitch 20.0
    dict set value strap_width 1.76
    # Two flipped rows share a rail, and a rail fed by straps at both ends
    # of a span carries half the span of each row.
    set current [expr {2 * [dict get $value row_budget_ma_per_um] * [dict get $value strap_pitch] / 2.0}]
    dict set value rail_current_ma [format %.3f $current]
    set width [expr {max($current / $density, [$r M1.a])}]
    dict set value rail_width [ceil_to $width [expr {2 * [dict get $value grid]}]]
    dict set value rail_half [snap [expr {[dict get $value rail_width] / 2.0}]]

    # Each rail is a stack of Metal1, Metal2 and Metal3, joined by via1 and
    # via2 cuts along each cell (issue 18).  A cut sits on every Metal2
    # pitch, a pitch apart from the cell's edges, and half a pitch inside
    # the cell's edge: the PDN's stacks, arrays of 2 by 4 cuts a pitch
    # apart both ways under a strap (block/pdn.tcl), put theirs there too,
    # so that a stack's cuts fall on the cell's.
    dict set value rail_layers {m1 m2 m3}
    # Widths a layer: Metal1 and Metal2 at the rail width, Metal3 of VDD
    # wider, as a held X8 with its flipped twin puts 3.2 mA into it at one
    # place (doc/template.md, rails).  Metal2 stays in the band that the
    # cells keep clear, and VSS's Metal3 keeps clear of VBN's track.
    set w [dict get $value rail_width]
    dict set value rail_widths [dict create vdd [list $w $w 1.60] vss [list $w $w $w]]
    dict set value rail_via_pitch [dict get $value pitch]
    dict set value rail_via_inset [snap [expr {[dict get $value pitch] / 2.0}]]
    if {[dict get $value rail_via_inset] + [$r {V1.a + 2 * M2.c}] / 2.0 + [$r {V1.c1 - M2.c}]
        > [dict get $value rail_half] + 1e-9} {
        error "template: the rail's via row does not fit inside the rail"
    }

    # VBN on its own Metal3 track (finding R8)
    dict set value vbn_track 2
    dict set value vbn_y [snap [expr {[dict get $value vbn_track] * [dict get $value track]}]]
    dict set value vbn_width [$r M3.a]
    if {[dict get $value vbn_y] - [dict get $value vbn_width] / 2.0 < [dict get $value rail_half] + [$r M1.e]} {
        error "template: VBN track [dict get $value vbn_track] lies over the VSS rail"
    }

    # Bands along the rails free of cell Metal2 and Metal3, where the PDN's
    # via stacks from the straps land on the Metal1 rails (review 3, S3).
    dict set value m2_rail_band [snap [expr {[dict get $value rail_half] + [$r M2.b]}]]
    dict set value m3_rail_band [snap [expr {[dict get $value rail_half] + [$r M3.b]}]]
    dict set value m3_vdd_band [snap [expr {[lindex [dict get $value rail_widths vdd] 2] / 2.0 + [$r M3.b]}]]
    if {[dict get $value vbn_y] - [dict get $value vbn_width] / 2.0 < [dict get $value m3_rail_band] - 1e-9} {
        error "template: VBN track [dict get $value vbn_track] lies in the VSS rail's Metal3 band"
    }

    # pSD edge policy (finding R4)
    lassign [psd_figures] resistor tap bridge
    dict set value psd_rppd_growth $resistor
    dict set value psd_ptap_growth $tap
    dict set value psd_spacing $bridge
    dict set value rppd_edge [snap [expr {$resistor + $bridge / 2.0}]]
    dict set value ptap_edge [snap [expr {$tap + $bridge / 2.0}]]
    dict set value psd_area [deck_rule pSD.k]
    # The SalBlock over an rppd body reaches Sal.c past its sides; at a side
    # edge it keeps half of Sal.b, and the EXTBlock half of EXTB.b.
    set sal_over [deck_rule Sal.c]
    dict set value rppd_side_edge [snap [expr {max([dict get $value rppd_edge], $sal_over + [$r Sal.b] / 2.0,
                                                    $sal_over + [deck_rule EXTB.b] / 2.0)}]]

    # other layers keep half their spacing from the side edges; metal keeps
    # half of its wide-line spacing (M1.e, M2.e, M3.e), as two cells that
    # abut may put a wide line against any line of the other
    dict set value diff_edge [snap [expr {[$r Act.b] / 2.0}]]
    dict set value poly_edge [snap [expr {[$r Gat.b] / 2.0}]]
    dict set value m1_edge [snap [expr {max([$r M1.b], [$r M1.e]) / 2.0}]]
    dict set value m2_edge [snap [expr {max([$r M2.b], [$r M2.e]) / 2.0}]]
    dict set value m3_edge [snap [expr {max([$r M3.b], [$r M3.e]) / 2.0}]]

    # latch-up reach and VSS drop budget; the cell counts are LU.b read as
    # worded, every portion of N+ within reach of a ptap (tech/tie_reach.py
    # in study/tap_reach.txt), held by tests/template.test
    dict set value lu_reach [$r LU.b]
    dict set value max_cells_between_taps 5
    dict set value max_cells_row_end 2
    dict set value vss_drop_budget_mv 5.0
    return $value
}
