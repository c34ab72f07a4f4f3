# ROUTED BLOCK FLOW
# Plain OpenROAD steps, run by block/block.mk in build/run/block/flow:
#   openroad -exit block/flow.tcl
# with ECTILE_ROOT the repository and ECTILE_OUT the output folder.  There
# is no Liberty yet, so no step here needs one.

set root $::env(ECTILE_ROOT)
set out $::env(ECTILE_OUT)
foreach file {tech/rules.tcl tech/template.tcl tech/invariants.tcl sizing/cells.tcl
              block/plan.tcl block/tracks.tcl block/tap.tcl block/pdn.tcl} {
    source [file join $root $file]
}
::ectile::rules::load
::ectile::template::build
set t ::ectile::template::get

# Core margin for the block pins, whole pitches and tracks.
set margin_x [expr {5 * [$t pitch]}]
set margin_y [expr {6 * [$t track]}]

# READ
read_lef [::ectile::template::techlef]
read_lef [file join $root lef ectile_site.lef]
foreach cell {ectile_tap ectile_bias ectile_cmlbuf_1 ectile_cmlbuf_2 ectile_cmlbuf_4 ectile_cmlbuf_8} {
    read_lef [file join $root lef $cell.lef]
}
read_verilog [file join $root block ectile_block.v]
link_design ectile_block

# TAPS
# The reach is the template's count of X1 between taps times the X1 width;
# the bias cell uses three X1 widths of it and the X8 all of it
# (block/plan.tcl).  The rows are block/plan.tcl's.
set x1 [[ord::get_db] findMaster ectile_cmlbuf_1]
set x1_width [expr {double([$x1 getWidth]) / [[ord::get_db_block] getDbUnitsPerMicron]}]
set reach [::ectile::block::tap_reach [$t max_cells_between_taps] $x1_width]
set sequences [::ectile::block::tap_rows $::ectile::block::rows ectile_tap $reach $x1_width]
puts "ectile: tap reach $reach um ([$t max_cells_between_taps] X1)"

# FLOORPLAN
set width [::ectile::block::row_length [lindex $sequences 0]]
set height [expr {[llength $sequences] * [$t height]}]
set die [list 0 0 [expr {$width + 2 * $margin_x}] [expr {$height + 2 * $margin_y}]]
initialize_floorplan -site ectile_cml_site -die_area $die -core_area $die
::ectile::block::make_rows ectile_cml_site [llength $sequences] $margin_x $margin_y $width
::ectile::block::make_tracks_all $margin_x $margin_y
::ectile::block::place_rows $sequences

# VBN AND POWER
# Each master's rail feeds and current come from its .mag and
# sizing/cells.tcl, as tests/template.test reads them.
::ectile::block::connect [llength $sequences]
::ectile::block::abutted_nets [llength $sequences]
set placed [::ectile::block::placed_cells]
# tests/block.test models the block by placed_rows; the database must agree.
set masters [dict create]
set widths [dict create]
foreach inst [[ord::get_db_block] getInsts] {
    dict set masters [$inst getName] [[$inst getMaster] getName]
    dict set widths [[$inst getMaster] getName] [::ectile::block::width_um $inst]
}
if {[::ectile::block::placed_rows $sequences $masters $widths] ne $placed} {
    error "block: the placed rows differ from block/plan.tcl's placed_rows"
}
set cells [dict create]
foreach master [lsort -unique [lmap cell [concat {*}$placed] {lindex $cell 0}]] {
    dict set cells $master [::ectile::invariants::rail_cell $master [file join $root build mag $master.mag]]
}
lassign [::ectile::block::pdn $placed $width] plan strap
::ectile::block::rail_report $placed $cells $plan $strap

# PINS
place_pins -hor_layers Metal3 -ver_layers Metal2 -min_distance 0.96

# ROUTE
set_routing_layers -signal Metal2-Metal5
global_route -verbose
detailed_route -output_drc drt_violations.rpt -verbose 1
set violations 0
if {[file exists drt_violations.rpt]} {
    set f [open drt_violations.rpt]
    set violations [regexp -all -line {^\s*violation type} [read $f]]
    close $f
}
if {$violations > 0} {
    error "block: detailed_route left $violations violations (drt_violations.rpt)"
}
puts "ectile: detailed_route violations = $violations"

# WRITE
file mkdir $out
write_db [file join $out ectile_block.odb]
write_def [file join $out ectile_block.def]
