# TAP SCRIPT
# Each row is given as its cells left to right, taps left out.  The tap
# slots come from the template's reach and each cell's reach width, and
# slot k of row r takes the netlist's instance r<r>_tap<k>
# (block/plan.tcl, row_plan).

proc ::ectile::block::width_um {inst} {
    set block [ord::get_db_block]
    return [expr {double([[$inst getMaster] getWidth]) / [$block getDbUnitsPerMicron]}]
}

proc ::ectile::block::find_inst {name} {
    set inst [[ord::get_db_block] findInst $name]
    if {$inst eq "NULL" || $inst eq ""} {
        error "block: the netlist has no instance $name"
    }
    return $inst
}

# Row members left to right, taps included, from the database's masters
# and widths (block/plan.tcl, row_plan).
proc ::ectile::block::tap_rows {rows tap_master reach x1_width} {
    set masters [dict create]
    set widths [dict create]
    foreach inst [[ord::get_db_block] getInsts] {
        set master [[$inst getMaster] getName]
        dict set masters [$inst getName] $master
        dict set widths $master [width_um $inst]
    }
    return [row_plan $rows $masters $widths $tap_master $reach $x1_width]
}

proc ::ectile::block::row_length {sequence} {
    set length 0.0
    foreach name $sequence {
        set length [expr {$length + [width_um [find_inst $name]]}]
    }
    return $length
}

# Abut each row's members from the row origin, in the row's orientation,
# and fix them.  Rows of unequal length would leave a gap, and the library
# has no fill cell with a VBN rail yet, so that is an error.
proc ::ectile::block::place_rows {sequences} {
    set block [ord::get_db_block]
    set rows [lsort -command {apply {{a b} {
        expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}
    }}} [$block getRows]]
    if {[llength $rows] != [llength $sequences]} {
        error "block: the floorplan has [llength $rows] rows for [llength $sequences] rows of cells"
    }
    set lengths [lsort -unique [lmap sequence $sequences {format %.3f [row_length $sequence]}]]
    if {[llength $lengths] != 1} {
        error "block: rows of unequal length ($lengths um) leave a gap"
    }
    foreach row $rows sequence $sequences {
        lassign [$row getOrigin] x y
        set orient [$row getOrient]
        foreach name $sequence {
            set inst [find_inst $name]
            $inst setOrient $orient
            $inst setLocation $x $y
            $inst setPlacementStatus FIRM
            set x [expr {$x + [[$inst getMaster] getWidth]}]
        }
        puts "ectile: row [$row getName] $orient: [join $sequence { }]"
    }
}

# ROWS
# initialize_floorplan snaps the core to whole rows from the die origin,
# which would cost a row height of margin, so the rows are made here, the
# second flipped about the shared rail.
proc ::ectile::block::make_rows {site_name count x y width} {
    set block [ord::get_db_block]
    set units [$block getDbUnitsPerMicron]
    set site NULL
    foreach lib [[ord::get_db] getLibs] {
        if {[set found [$lib findSite $site_name]] ne "NULL"} {
            set site $found
        }
    }
    if {$site eq "NULL"} {
        error "block: no site $site_name"
    }
    foreach row [$block getRows] {
        odb::dbRow_destroy $row
    }
    set sites [expr {round($width * $units) / [$site getWidth]}]
    set x0 [expr {round($x * $units)}]
    set y0 [expr {round($y * $units)}]
    for {set r 0} {$r < $count} {incr r} {
        set orient [expr {$r % 2 ? "MX" : "R0"}]
        odb::dbRow_create $block ROW_$r $site $x0 [expr {$y0 + $r * [$site getHeight]}] \
            $orient HORIZONTAL $sites [$site getWidth]
    }
    $block setCoreArea [odb::new_Rect $x0 $y0 [expr {$x0 + $sites * [$site getWidth]}] \
        [expr {$y0 + $count * [$site getHeight]}]]
}

# PLACED CELLS
# Each row's cells as {master x orient}, left to right, read back from the
# database with x in um from the core's left edge (block/plan.tcl,
# strap_plan).
proc ::ectile::block::placed_cells {} {
    set block [ord::get_db_block]
    set units [$block getDbUnitsPerMicron]
    set x0 [[$block getCoreArea] xMin]
    set rows [lsort -command {apply {{a b} {
        expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}
    }}} [$block getRows]]
    set placed {}
    foreach row $rows {
        set box [$row getBBox]
        set cells {}
        foreach inst [$block getInsts] {
            set bbox [$inst getBBox]
            if {[$bbox yMin] != [$box yMin] || [$bbox yMax] != [$box yMax]} continue
            lappend cells [list [[$inst getMaster] getName] [$bbox xMin] [$inst getOrient]]
        }
        set cells [lsort -integer -index 1 $cells]
        lappend placed [lmap cell $cells {
            lassign $cell master x orient
            list $master [format %.3f [expr {double($x - $x0) / $units}]] $orient
        }]
    }
    set count [llength [concat {*}$placed]]
    if {$count != [llength [$block getInsts]]} {
        error "block: [expr {[llength [$block getInsts]] - $count}] instances lie in no row"
    }
    return $placed
}
