# CURRENT OF EACH CELL
# The DC current each row cell draws from its rails, in uA, written here
# and nowhere else; tech/invariants.tcl holds it to the row budget.  A
# cell with no entry is an error, so a new cell must state its current.

source [file join [file dirname [file normalize [info script]]] drives.tcl]

proc ::ectile::sizing::cell_current_ua {cell} {
    switch -- $cell {
        ectile_tap {
            return 0
        }
        ectile_bias {
            # reference copy, replica and amplifier; IREF comes in at its pin
            # (ectile_bias at tt on the schematic, doc/device-study.md)
            return 210
        }
    }
    if {[regexp {^ectile_cmlbuf_(\d+)$} $cell -> drive] && $drive in [family drives]} {
        return [drive $drive tail_current_ua]
    }
    error "sizing: no current is stated for $cell"
}
