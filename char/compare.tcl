# X1 BESIDE THE KIT'S BUFFERS
#   tclsh char/compare.tcl [SLEW_PS]
# Prints the rows of doc/characterisation.md: delay and output transition,
# the slower of rise and fall, at one input transition and at one and four
# X1 input loads, read from lib/ at tt and from the kit's own Liberty at tt
# by bilinear interpolation, with input capacitance, static power and area.

set here [file dirname [file normalize [info script]]]
source [file join $here liberty.tcl]
source [file join $here verilog.tcl]

namespace eval ::ectile::char {
    variable kit_lib [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
}

# A table group of any template: {index_1 index_2 rows}.
proc ::ectile::char::read_table {body kind} {
    if {![regexp "$kind \\((\\w+)\\) \\\{" $body -> template]} {
        error "char: no table $kind"
    }
    set table [group_body $body "$kind ($template)"]
    set axes {}
    foreach name {index_1 index_2} {
        if {![regexp "$name \\(\"(\[^\"\]*)\"\\)" $table -> text]} {
            error "char: table $kind has no $name"
        }
        lappend axes [lmap value [split $text ,] {string trim $value}]
    }
    regexp {values\s*\((.*)\)\s*;} $table -> values
    set rows [lmap row [regexp -all -inline {"[^"]*"} $values] {lmap value [split [string trim $row \"] ,] {string trim $value}}]
    return [list {*}$axes $rows]
}

# Linear position of value on an axis: {lower index, share toward the next}.
proc ::ectile::char::place {axis value} {
    set last [expr {[llength $axis] - 2}]
    for {set k 0} {$k < $last && $value > [lindex $axis [expr {$k + 1}]]} {incr k} {}
    set low [lindex $axis $k]
    set high [lindex $axis [expr {$k + 1}]]
    return [list $k [expr {($value - $low) / ($high - $low)}]]
}

proc ::ectile::char::interpolate {table slew load} {
    lassign $table slews loads rows
    lassign [place $slews $slew] i a
    lassign [place $loads $load] j b
    set v00 [lindex $rows $i $j]
    set v01 [lindex $rows $i [expr {$j + 1}]]
    set v10 [lindex $rows [expr {$i + 1}] $j]
    set v11 [lindex $rows [expr {$i + 1}] [expr {$j + 1}]]
    return [expr {(1 - $a) * ((1 - $b) * $v00 + $b * $v01) + $a * ((1 - $b) * $v10 + $b * $v11)}]
}

# The slower of rise and fall of one pin's arc, in ps, at slew ns and load pF.
proc ::ectile::char::slower {text cell pin kinds slew load} {
    set body [group_body [group_body [group_body $text "cell ($cell)"] "pin ($pin)"] "timing ()"]
    set found [dict create]
    foreach kind $kinds {
        dict set found $kind [expr {[interpolate [read_table $body $kind] $slew $load] * 1e3}]
    }
    return [dict get $found [greatest $found]]
}

proc ::ectile::char::attribute {body name} {
    if {![regexp "\\m$name : (\[^;\]+);" $body -> value]} {
        error "char: no $name"
    }
    return [string trim $value]
}

proc ::ectile::char::compare {slew_ps} {
    variable kit_lib
    variable root
    set ours [read_text [file join $root lib [corner tt lib].lib]]
    set kit [read_text $kit_lib]
    set x1_ff [expr {[attribute [group_body [group_body $ours "cell (ectile_cmlbuf_1)"] "pin (A)"] capacitance] * 1e3}]
    set slew [expr {$slew_ps * 1e-3}]
    set rows {}
    foreach {cell text output input leakage_scale} [list \
            ectile_cmlbuf_1 $ours Y A 1e-6 \
            sg13g2_buf_1 $kit X A 1e-6 \
            sg13g2_buf_2 $kit X A 1e-6] {
        set body [group_body $text "cell ($cell)"]
        set row [list $cell]
        foreach count {1 4} {
            set load [expr {$count * $x1_ff * 1e-3}]
            lappend row [format %.1f [slower $text $cell $output {cell_rise cell_fall} $slew $load]] \
                [format %.1f [slower $text $cell $output {rise_transition fall_transition} $slew $load]]
        }
        set capacitance [expr {[attribute [group_body $body "pin ($input)"] capacitance] * 1e3}]
        set unit [expr {$text eq $kit ? 1e-12 : 1e-9}]
        set watts [expr {[attribute $body cell_leakage_power] * $unit}]
        lappend row [format %.2f $capacitance] [format %.3g [expr {$watts * 1e6}]] [format %.2f [attribute $body area]]
        lappend rows "| [join $row { | }] |"
    }
    return [list [format %.3f $x1_ff] $rows]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set slew_ps [expr {[llength $argv] ? [lindex $argv 0] : 20}]
    lassign [::ectile::char::compare $slew_ps] x1_ff rows
    puts "input transition $slew_ps ps, one X1 input $x1_ff fF"
    puts "| cell | delay 1 X1 (ps) | transition 1 X1 (ps) | delay 4 X1 (ps) | transition 4 X1 (ps) | input cap (fF) | static power (uW) | area (um2) |"
    puts "|---|---|---|---|---|---|---|---|"
    puts [join $rows \n]
}
