# ECTILE SYNTHESISER
# Run as: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#   layout/ectile.tcl, with the cells to draw in ECTILE_CELLS
# Writes build/mag/CELL.mag, build/raw/CELL.gds and build/lef/CELL.lef; layout/extblock.rb
# adds EXTBlock to make build/gds/CELL.gds.

set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists ::env(ECTILE_RULES)]} {
    source $::env(ECTILE_RULES)
} else {
    source [file join $root tech rules.tcl]
}
source [file join $root tech template.tcl]
source [file join $root sizing drives.tcl]
foreach part {draw nmos res lef} {
    source [file join $root layout $part.tcl]
}
foreach path [glob [file join $root layout cells *.tcl]] {
    source $path
}

set status [catch {
    ::ectile::rules::load
    ::ectile::template::build
    # Cells come in the environment, since magic reads its own arguments.
    set cells {}
    if {[info exists ::env(ECTILE_CELLS)]} {
        set cells $::env(ECTILE_CELLS)
    }
    if {[llength $cells] == 0} {
        error "no cell named; give the cells to draw"
    }
    foreach cell $cells {
        if {[info commands ::ectile::cells::$cell] eq ""} {
            error "unknown cell $cell"
        }
        set out [file join $root build]
        if {[info exists ::env(ECTILE_OUT)]} {
            set out $::env(ECTILE_OUT)
        }
        set width [::ectile::cells::$cell [file join $out mag] [file join $out raw]]
        puts "ectile: $cell drawn, $width um wide"
    }
} message]
# Magic exits 0 after quit, so a failed draw leaves by exit alone.
if {$status} {
    puts stderr "ectile: $message"
    exit 1
}
quit -noprompt
