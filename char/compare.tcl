# THE BUFFERS BESIDE THE KIT'S
#   tclsh char/compare.tcl [SLEW_PS [CORNER]]
# Prints the rows of doc/characterisation.md: each drive n beside the
# kit's sg13g2_buf_n, with delay and output transition, the slower of rise
# and fall, at one input transition and at n and 4 n X1 input loads, read
# from lib/ and from the kit's own Liberty of the same corner (tt unless
# named) by bilinear interpolation; input capacitance, static power,
# internal energy of one output edge at 4 n X1 loads, power at 10 Gb/s and
# area.
#
# Power at 10 Gb/s is what a power tool makes of each Liberty: static
# power, and for each output net 5e9 edges a second (PRBS, half the bits
# toggle), each the mean of rise_power and fall_power plus C VDD^2 / 2.
# Our buffers have two output nets, each at the load.

set here [file dirname [file normalize [info script]]]
source [file join $here liberty.tcl]
source [file join $here verilog.tcl]

namespace eval ::ectile::char {
    variable kit_libs [dict create \
        tt [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib] \
        ss [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_slow_1p08V_125C.lib]]
    # output edges a second at 10 Gb/s, PRBS
    variable edge_rate 5e9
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
    if {![regexp {values\s*\((.*)\)\s*;} $table -> values]} {
        error "char: table $kind has no values"
    }
    set rows [lmap row [regexp -all -inline {"[^"]*"} $values] {lmap value [split [string trim $row \"] ,] {string trim $value}}]
    return [list {*}$axes $rows]
}

# Linear position of value on an axis: {lower index, share toward the
# next}.  A value off either end of the axis is an error, never an
# extrapolation.
proc ::ectile::char::place {axis value} {
    if {$value < [lindex $axis 0] || $value > [lindex $axis end]} {
        error "char: $value lies outside the axis [lindex $axis 0] to [lindex $axis end]"
    }
    set last [expr {[llength $axis] - 2}]
    for {set k 0} {$k < $last && $value > [lindex $axis [expr {$k + 1}]]} {incr k} {}
    set low [lindex $axis $k]
    set high [lindex $axis [expr {$k + 1}]]
    return [list $k [expr {double($value - $low) / ($high - $low)}]]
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

# The tables of one group of one pin, e.g. "timing ()".
proc ::ectile::char::pin_group {text cell pin group} {
    return [group_body [group_body [group_body $text "cell ($cell)"] "pin ($pin)"] $group]
}

# The slower of rise and fall of one pin's arc, in ps, at slew ns and load pF.
proc ::ectile::char::slower {text cell pin kinds slew load} {
    set body [pin_group $text $cell $pin "timing ()"]
    set found [dict create]
    foreach kind $kinds {
        dict set found $kind [expr {[interpolate [read_table $body $kind] $slew $load] * 1e3}]
    }
    return [dict get $found [greatest $found]]
}

# The mean of rise_power and fall_power of one pin, in fJ.
proc ::ectile::char::edge_energy {text cell pin slew load} {
    set body [pin_group $text $cell $pin "internal_power ()"]
    set sum 0.0
    foreach kind {rise_power fall_power} {
        set sum [expr {$sum + [interpolate [read_table $body $kind] $slew $load]}]
    }
    return [expr {$sum / 2.0 * 1e3}]
}

proc ::ectile::char::attribute {body name} {
    if {![regexp "\\m$name : (\[^;\]+);" $body -> value]} {
        error "char: no $name"
    }
    return [string trim $value " \t\""]
}

# The leakage power unit of a library, in W.
proc ::ectile::char::leakage_unit {text} {
    switch -- [attribute $text leakage_power_unit] {
        1pW { return 1e-12 }
        1nW { return 1e-9 }
        1uW { return 1e-6 }
    }
    error "char: leakage_power_unit [attribute $text leakage_power_unit] is not read here"
}

# One row: {cell delay_n transition_n delay_4n transition_4n input_ff
# static_uw energy_fj power_uw area}.
proc ::ectile::char::compare_row {text cell outputs input slew_ps load_ff vdd} {
    variable edge_rate
    set body [group_body $text "cell ($cell)"]
    set slew [expr {$slew_ps * 1e-3}]
    set row [list $cell]
    foreach count {1 4} {
        set load [expr {$count * $load_ff * 1e-3}]
        set output [lindex $outputs 0]
        lappend row [format %.1f [slower $text $cell $output {cell_rise cell_fall} $slew $load]] \
            [format %.1f [slower $text $cell $output {rise_transition fall_transition} $slew $load]]
    }
    set capacitance [expr {[attribute [group_body $body "pin ($input)"] capacitance] * 1e3}]
    set static [expr {[attribute $body cell_leakage_power] * [leakage_unit $text]}]
    set load [expr {4 * $load_ff * 1e-15}]
    set energy [edge_energy $text $cell [lindex $outputs 0] $slew [expr {$load * 1e12}]]
    set power $static
    foreach output $outputs {
        set joules [expr {[edge_energy $text $cell $output $slew [expr {$load * 1e12}]] * 1e-15}]
        set power [expr {$power + $edge_rate * ($joules + $load * $vdd * $vdd / 2.0)}]
    }
    lappend row [format %.2f $capacitance] [format %.3g [expr {$static * 1e6}]] [format %.3g $energy] \
        [format %.4g [expr {$power * 1e6}]] [format %.2f [attribute $body area]]
    return $row
}

proc ::ectile::char::compare {slew_ps {corner tt}} {
    variable kit_libs
    variable root
    set vdd [corner $corner vdd]
    set ours [read_text [file join $root lib [corner $corner lib].lib]]
    set kit [read_text [dict get $kit_libs $corner]]
    set x1_ff [expr {[attribute [group_body [group_body $ours "cell (ectile_cmlbuf_1)"] "pin (A)"] capacitance] * 1e3}]
    set rows {}
    foreach cell [lreverse [buffers]] {
        set drive [drive_of $cell]
        set load_ff [expr {$drive * $x1_ff}]
        lappend rows [compare_row $ours $cell {Y Y_N} A $slew_ps $load_ff $vdd] \
            [compare_row $kit sg13g2_buf_$drive X A $slew_ps $load_ff $vdd]
    }
    return [list [format %.3f $x1_ff] $rows]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set slew_ps [expr {[llength $argv] ? [lindex $argv 0] : 20}]
    set corner [expr {[llength $argv] > 1 ? [lindex $argv 1] : "tt"}]
    lassign [::ectile::char::compare $slew_ps $corner] x1_ff rows
    puts "$corner, input transition $slew_ps ps, one X1 input $x1_ff fF, drive n at n and 4 n X1 inputs"
    puts "| cell | delay n X1 (ps) | transition n X1 (ps) | delay 4n X1 (ps) | transition 4n X1 (ps) | input cap (fF) | static power (uW) | energy per edge 4n X1 (fJ) | power at 10 Gb/s 4n X1 (uW) | area (um2) |"
    puts "|---|---|---|---|---|---|---|---|---|---|"
    foreach row $rows {
        puts "| [join $row { | }] |"
    }
}
