# GLOBAL CONNECTIONS
# VBN<r> takes the VBN pin of every instance of row r, taps included, so
# the database holds the tie that the drawn rail makes (review 3, S2).
proc ::ectile::block::connect {rows} {
    add_global_connection -net VDD -pin_pattern {^VDD$} -power
    add_global_connection -net VSS -pin_pattern {^VSS$} -ground
    for {set r 0} {$r < $rows} {incr r} {
        add_global_connection -net VBN$r -inst_pattern "^r${r}_" -pin_pattern {^VBN$}
    }
    global_connect
    foreach inst [[ord::get_db_block] getInsts] {
        if {![regexp {^r(\d+)_} [$inst getName] -> r]} {
            error "block: [$inst getName] names no row"
        }
        set iterm [$inst findITerm VBN]
        set net [$iterm getNet]
        if {$net eq "NULL" || [$net getName] ne "VBN$r"} {
            error "block: [$inst getName]/VBN is not on VBN$r"
        }
    }
}

# VBN AS A SPECIAL NET
# Each row's VBN joins by abutment alone: the drawn Metal3 rails of the
# row touch, so neither router touches it and no wire is added.
proc ::ectile::block::abutted_nets {rows} {
    for {set r 0} {$r < $rows} {incr r} {
        set net [[ord::get_db_block] findNet VBN$r]
        if {$net eq "NULL"} {
            error "block: the netlist has no net VBN$r"
        }
        $net setSpecial
        foreach iterm [$net getITerms] {
            $iterm setSpecial
        }
    }
}

# POWER GRID
# Followpins on the Metal1 rails and Metal4 straps stacked down to them,
# one strap a pdngen stripe at the plan's centre (block/plan.tcl,
# strap_plan).  The straps are the block's VDD and VSS pins.  Each net's
# straps are read back and must be the plan's; pdngen's -offset is to a
# strap's centre.  The stacks' cuts lie a Metal2 pitch apart across the
# strap and a cut pitch apart across the rail, where the cells put their
# own rail vias (tech/template.tcl), so that the two fall together.
# placed holds each row's cells as {master x orient}.  Returns the plan
# and the strap width.
proc ::ectile::block::pdn {placed row_width} {
    set t ::ectile::template::get
    set density [::ectile::template::lef_layer_value Metal4 DCCURRENTDENSITY]
    set width [strap_width [llength $placed] [$t row_budget_ma_per_um] [$t strap_pitch] $density [$t strap_width]]
    set plan [strap_plan $row_width [$t strap_pitch] [$t pitch] [$t m2_offset] \
        $width [::ectile::rules::get M4.e]]
    set_voltage_domain -name CORE -power VDD -ground VSS
    define_pdn_grid -name core -voltage_domains CORE -pins Metal4
    add_pdn_stripe -grid core -layer Metal1 -width [$t rail_width] -followpins
    foreach net {VDD VSS} {
        foreach x [dict get $plan $net] {
            add_pdn_stripe -grid core -layer Metal4 -width $width -nets $net -number_of_straps 1 \
                -pitch $row_width -offset $x -extend_to_boundary
        }
    }
    # pdngen gives an array of more than three cuts the wider spacing
    # (Vn.b1) both ways, so its rows too sit a pitch apart.
    add_pdn_connect -grid core -layers {Metal1 Metal4} \
        -cut_pitch [list [$t rail_via_pitch] [expr {2 * [$t rail_via_inset]}]]
    pdngen

    set block [ord::get_db_block]
    set units [$block getDbUnitsPerMicron]
    set x0 [[$block getCoreArea] xMin]
    foreach name {VDD VSS} {
        set centres {}
        foreach wire [[$block findNet $name] getSWires] {
            foreach box [$wire getWires] {
                if {[$box isVia] || [[$box getTechLayer] getName] ne "Metal4"} continue
                lappend centres [format %.3f [expr {([$box xMin] + [$box xMax] - 2 * $x0) / 2.0 / $units}]]
            }
        }
        set centres [lsort -real $centres]
        if {$centres ne [dict get $plan $name]} {
            error "block: $name straps at $centres um, not the plan's [dict get $plan $name] um"
        }
        set found [strap_check $name $centres $row_width [$t strap_pitch]]
        puts "ectile: $name straps $found on Metal4, $width um wide, centres $centres um"
    }
    puts "ectile: strap separation [dict get $plan separation] um"
    return [list $plan $width]
}

# RAIL REPORT
# Every rail's layers and vias at the plan's straps, held to their DC
# limits with every cell's input held either way, and each VSS rail's rise
# to the drop budget (::ectile::invariants::rail_straps_check); the via stack at
# every crossing of a strap and a rail of its net, read back from the
# database, held to that current at the technology LEF's DCCURRENTDENSITY
# of Via1 to Via3.  The LEF gives cut layers 0.4; we read it as mA per
# cut, since as mA/um2 a 0.19 um cut would carry 14 uA, a tenth of a
# Metal1 wire of least width.  Each strap's summed current is held to its
# Metal4 width at that layer's density.
proc ::ectile::block::rail_report {placed cells plan strap} {
    set t ::ectile::template::get
    set rows [lmap row $placed {
        lmap cell $row {
            lassign $cell master x orient
            list [dict get $cells $master] $x $orient
        }
    }]
    set currents {}
    set totals [dict create]
    foreach rail [::ectile::invariants::rail_straps_figures $rows $plan $strap] {
        set summary [dict get $rail summary]
        puts "ectile: rail [dict get $rail rail] [dict get $rail net]: Metal1 [dict get $summary Metal1], Metal2 [dict get $summary Metal2], Metal3 [dict get $summary Metal3] mA at most; a cut of via1, via2, via3 under a strap [dict get $summary via1_strap], [dict get $summary via2_strap], [dict get $summary via3_strap] mA at most; rise [dict get $summary spread_mv] mV"
    }
    set problems [::ectile::invariants::rail_straps_check $rows $plan $strap]
    foreach rail [::ectile::invariants::rail_straps_raw $rows $plan $strap] {
        foreach figure [dict get $rail figures straps] {
            set x [format %.3f [dict get $figure x_um]]
            set current [dict get $figure current_ma]
            lappend currents [list [dict get $rail rail] $x $current]
            set sum [expr {[dict exists $totals $x] ? [dict get $totals $x] : 0.0}]
            dict set totals $x [expr {$sum + $current}]
        }
    }

    # via stacks, read back
    set block [ord::get_db_block]
    set units [$block getDbUnitsPerMicron]
    set core [$block getCoreArea]
    set height [expr {round([$t height] * $units)}]
    set cuts [dict create]
    foreach net {VDD VSS} {
        foreach wire [[$block findNet $net] getSWires] {
            foreach box [$wire getWires] {
                if {![$box isVia]} continue
                set via [$box getBlockVia]
                if {$via eq "NULL"} {
                    error "block: a $net via of pdngen is no block via"
                }
                set x [format %.3f [expr {([$box xMin] + [$box xMax] - 2 * [$core xMin]) / 2.0 / $units}]]
                set rail [expr {round((([$box yMin] + [$box yMax]) / 2.0 - [$core yMin]) / $height)}]
                foreach shape [$via getBoxes] {
                    set layer [$shape getTechLayer]
                    if {[$layer getType] ne "CUT"} continue
                    dict update cuts "$rail $x" crossing {
                        dict incr crossing [$layer getName]
                    }
                }
            }
        }
    }
    set per_cut [dict create]
    foreach layer {Via1 Via2 Via3} {
        dict set per_cut $layer [::ectile::template::lef_layer_value $layer DCCURRENTDENSITY]
    }
    set stacks [lmap stack [via_stacks $currents $cuts $per_cut] {
        lassign $stack rail x current count capacity
        list {*}$stack [expr {$capacity - $current}]
    }]
    lassign [lindex [lsort -real -index 5 $stacks] 0] rail x current count capacity
    puts "ectile: via stacks [llength $stacks]; the least spare is at $x um on rail $rail, [format %.3f $current] mA on $count cuts a level ([format %.3f $capacity] mA)"
    lappend problems {*}[via_check $currents $cuts $per_cut]

    # Metal4 of each strap
    set limit [expr {$strap * [::ectile::template::lef_layer_value Metal4 DCCURRENTDENSITY]}]
    set most [lindex [lsort -real -decreasing -stride 2 -index 1 $totals] 1]
    puts "ectile: the most current in one strap is [format %.3f $most] mA, against [format %.3f $limit] mA of Metal4"
    dict for {x current} $totals {
        if {$current > $limit + 1e-9} {
            lappend problems "the strap at $x um carries [format %.3f $current] mA, over its [format %.3f $limit] mA of Metal4"
        }
    }
    if {[llength $problems] > 0} {
        error "block: [join $problems {; }]"
    }
}
