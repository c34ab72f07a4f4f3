# GATE NET EXTRACTION FOR THE EQ. 3 CHECK
# magic -dnull -noconsole -rcfile <kit magicrc> study/eq3_extract.tcl, run in
# a folder that holds a copy of the cell's .mag, with the cell in ECTILE_CELL.
# Writes gate.spice: the cell with Magic's resistance network (extresist) on
# every net, pin nodes named as the pins.  study/eq3.tcl reads the network
# of A and A_N.
set status [catch {
    # The cell comes in the environment, since magic reads its own arguments.
    if {![info exists ::env(ECTILE_CELL)] || $::env(ECTILE_CELL) eq ""} {
        error "no cell named; set ECTILE_CELL"
    }
    set cell $::env(ECTILE_CELL)
    if {![file exists $cell.mag]} {
        error "no $cell.mag in [pwd]"
    }
    file delete -force $cell.ext $cell.res.ext gate.spice
    load $cell
    select top cell
    extract all
    # Every net, however short; the kit's default tolerance may leave a
    # net of low resistance lumped.
    extresist tolerance 0.001
    extresist all
    ext2spice lvs
    ext2spice extresist on
    ext2spice rthresh 0
    ext2spice -o gate.spice
    foreach file [list $cell.ext $cell.res.ext gate.spice] {
        if {![file exists $file] || [file size $file] == 0} {
            error "magic wrote no $file"
        }
    }
    puts "eq3: $cell extracted with resistance"
} message]
# Magic's quit leaves exit 0 whatever follows it, so a failure exits alone.
if {$status} {
    puts stderr "eq3: $message"
    exit 1
}
quit -noprompt
