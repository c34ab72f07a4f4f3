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
# Followpins on the Metal1 rails and Metal4 straps stacked down to them.
# The straps are the block's VDD and VSS pins.  pdngen's -offset is to the
# first strap's centre; which net it lays first is its own choice, so each
# net's straps are read back and held to the budget.
proc ::ectile::block::pdn {rows row_width} {
    set t ::ectile::template::get
    set density [::ectile::template::lef_layer_value Metal4 DCCURRENTDENSITY]
    set width [strap_width $rows [$t row_budget_ma_per_um] [$t strap_pitch] $density [$t rail_width]]
    lassign [strap_plan $row_width [$t strap_pitch] [$t pitch] [$t m2_offset] $width [::ectile::rules::get M4.e]] \
        count spacing first second
    set_voltage_domain -name CORE -power VDD -ground VSS
    define_pdn_grid -name core -voltage_domains CORE -pins Metal4
    add_pdn_stripe -grid core -layer Metal1 -width [$t rail_width] -followpins
    add_pdn_stripe -grid core -layer Metal4 -width $width -pitch $spacing \
        -offset $first -spacing [expr {$second - $first - $width}] -extend_to_boundary
    add_pdn_connect -grid core -layers {Metal1 Metal4}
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
        set found [strap_check $name $centres $row_width [$t strap_pitch]]
        puts "ectile: $name straps $found on Metal4, $width um wide, centres [lsort -real $centres] um, pitch $spacing um"
    }
}
