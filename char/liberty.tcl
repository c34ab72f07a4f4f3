# LIBERTY WRITER
# Reads the figures of every job at one corner and writes the library:
# delay, transition and internal energy tables on each arc over input
# transition and output load, pin capacitance from charge over swing, and
# the standing supply current as leakage.  Thresholds are in % of each
# pin's swing, VDD - S to VDD, and the figures are measured there.

source [file join [file dirname [file normalize [info script]]] run.tcl]
source [file join [file dirname [file normalize [info script]]] coverage.tcl]

namespace eval ::ectile::char {
    # the point the pin capacitance and leakage are read at
    variable pin_slew_index 2
    variable pin_load_index 1
    # output pin, its input pin, and the output's partner
    variable outputs {Y {A AN A_Y} Y_N {A_N A AN_YN}}
}

# The key of the greatest value in a dict of numbers.  Ties go to the
# first key, so the result does not hang on the order only when values differ.
proc ::ectile::char::greatest {values} {
    if {[dict size $values] == 0} {
        error "char: nothing to take the greatest of"
    }
    set best {}
    dict for {key value} $values {
        if {![string is double -strict $value]} {
            error "char: $key is $value, no number"
        }
        if {$best eq {} || $value > [dict get $values $best]} {
            set best $key
        }
    }
    return $best
}

proc ::ectile::char::least {values} {
    set negated [dict create]
    dict for {key value} $values {
        if {![string is double -strict $value]} {
            error "char: $key is $value, no number"
        }
        dict set negated $key [expr {-$value}]
    }
    return [greatest $negated]
}

# CELL AREAS FROM THE COMMITTED LEF
proc ::ectile::char::lef_area {cell} {
    variable root
    set path [file join $root lef $cell.lef]
    if {![file exists $path]} {
        error "char: $path is missing"
    }
    set f [open $path]
    set text [read $f]
    close $f
    if {![regexp {SIZE\s+([\d.]+)\s+BY\s+([\d.]+)} $text -> width height]} {
        error "char: $path has no SIZE"
    }
    return [format %.4f [expr {$width * $height}]]
}

# TABLES
# A table of one figure of one arc of one cell over the grid, in Liberty units.
proc ::ectile::char::table {corner cell arc figure scale} {
    set rows {}
    for {set i 0} {$i < [llength [grid slew]]} {incr i} {
        set row {}
        for {set j 0} {$j < [llength [grid load]]} {incr j} {
            lappend row [format %.6g [expr {[dict get [point_figures $corner $cell $arc $i $j] $figure] * $scale}]]
        }
        lappend rows $row
    }
    return $rows
}

# Internal energy of one output edge at each grid point, in pJ: the energy
# the supply gives beyond its standing current, less the C VDD^2 / 2 that a
# power tool books for each of the two outputs, shared by the two outputs.
proc ::ectile::char::energy_table {corner cell arc edge} {
    set vdd [corner $corner vdd]
    set rows {}
    for {set i 0} {$i < [llength [grid slew]]} {incr i} {
        set row {}
        for {set j 0} {$j < [llength [grid load]]} {incr j} {
            set charge [dict get [point_figures $corner $cell $arc $i $j] supply_charge_$edge]
            set load [load_farad $cell $j]
            lappend row [format %.6g [expr {($vdd * $charge - $load * $vdd * $vdd) / 2.0 * 1e12}]]
        }
        lappend rows $row
    }
    return $rows
}

proc ::ectile::char::values_text {rows indent} {
    set lines {}
    foreach row $rows {
        lappend lines "$indent  \"[join $row {, }]\""
    }
    return "values ( \\\n[join $lines ", \\\n"] \\\n$indent);"
}

proc ::ectile::char::table_group {kind template rows indent {drive 1}} {
    set slews [lmap value [grid slew] {format %.6g [expr {$value * 1e-3}]}]
    set loads [lmap value [grid load $drive] {format %.6g [expr {$value * 1e-3}]}]
    return [join [list \
        "$indent$kind ($template) \{" \
        "$indent  index_1 (\"[join $slews {, }]\");" \
        "$indent  index_2 (\"[join $loads {, }]\");" \
        "$indent  [values_text $rows "$indent  "]" \
        "$indent\}"] \n]
}

# PIN CAPACITANCE AND LEAKAGE
# Charge over the stated swing, in pF, of each edge of an input pin.
proc ::ectile::char::pin_capacitance {corner cell pin} {
    variable pin_slew_index
    variable pin_load_index
    variable outputs
    set arc [lindex [dict get $outputs [expr {$pin eq "A" ? "Y" : "Y_N"}]] 2]
    set values [point_figures $corner $cell $arc $pin_slew_index $pin_load_index]
    set swing [::ectile::sizing::x1 stated_swing_v]
    set found [dict create]
    foreach edge {rise fall} {
        dict set found $edge [expr {[dict get $values input_charge_$edge] / $swing * 1e12}]
    }
    return $found
}

# Standing power in each input state, in W, keyed by Liberty's when.
proc ::ectile::char::leakage_states {corner cell} {
    variable pin_slew_index
    variable pin_load_index
    set vdd [corner $corner vdd]
    set values [point_figures $corner $cell A_Y $pin_slew_index $pin_load_index]
    return [dict create \
        "A&!A_N" [expr {$vdd * [dict get $values standing_current_high]}] \
        "!A&A_N" [expr {$vdd * [dict get $values standing_current]}]]
}

# LIBRARY
proc ::ectile::char::liberty {corner} {
    variable outputs
    variable pin_slew_index
    variable pin_load_index
    set name [corner $corner lib]
    set vdd [corner $corner vdd]
    set temp [corner $corner temp]
    set swing [::ectile::sizing::x1 stated_swing_v]
    # pin capacitance of every buffer; the X1's A is the unit of load
    set capacitance [dict create]
    foreach cell [buffers] {
        foreach pin {A A_N} {
            dict set capacitance $cell $pin [pin_capacitance $corner $cell $pin]
        }
    }
    set unit [dict get $capacitance ectile_cmlbuf_1 A]
    set input_ff [expr {[dict get $unit [greatest $unit]] * 1e3}]
    foreach cell [buffers] {
        set drive [drive_of $cell]
        check_loads [grid load $drive] $input_ff $drive
    }
    set slews [lmap value [grid slew] {format %.6g [expr {$value * 1e-3}]}]
    set loads [lmap value [grid load] {format %.6g [expr {$value * 1e-3}]}]
    set count "[llength $slews]x[llength $loads]"
    set mid [format %.4g [expr {100.0 * ($vdd - $swing / 2) / $vdd}]]
    set lower [format %.4g [expr {100.0 * ($vdd - 0.8 * $swing) / $vdd}]]
    set upper [format %.4g [expr {100.0 * ($vdd - 0.2 * $swing) / $vdd}]]
    set lines [list \
        "/* $name: ectile CML cells at [corner $corner mos], [corner $corner res], $vdd V, $temp C." \
        "   Generated by char/char.tcl (make char) from one deck.sp a cell, each in its folder" \
        "   build/run/char_${corner}_CELL, on the netlists of signoff extract; never edit by hand." \
        "   Every signal pin swings from VDD - $swing V to VDD.  The thresholds below are in %" \
        "   of that swing: 50 % is $mid % of VDD, 20 % is $lower % and 80 % is $upper %. */" \
        "library ($name) \{" \
        "  comment : \"ectile, generated by char/char.tcl\";" \
        "  delay_model : table_lookup;" \
        "  time_unit : \"1ns\";" \
        "  voltage_unit : \"1V\";" \
        "  current_unit : \"1uA\";" \
        "  capacitive_load_unit (1,pf);" \
        "  leakage_power_unit : \"1nW\";" \
        "  pulling_resistance_unit : \"1kohm\";" \
        "  nom_process : 1;" \
        "  nom_temperature : $temp;" \
        "  nom_voltage : $vdd;" \
        "  voltage_map (VDD, $vdd);" \
        "  voltage_map (VSS, 0);" \
        "  input_threshold_pct_rise : 50;" \
        "  input_threshold_pct_fall : 50;" \
        "  output_threshold_pct_rise : 50;" \
        "  output_threshold_pct_fall : 50;" \
        "  slew_lower_threshold_pct_rise : 20;" \
        "  slew_lower_threshold_pct_fall : 20;" \
        "  slew_upper_threshold_pct_rise : 80;" \
        "  slew_upper_threshold_pct_fall : 80;" \
        "  slew_derate_from_library : 1;" \
        "  default_cell_leakage_power : 0;" \
        "  default_fanout_load : 1;" \
        "  default_inout_pin_cap : 0;" \
        "  default_input_pin_cap : 0;" \
        "  default_output_pin_cap : 0;" \
        "  default_max_transition : [lindex $slews end];" \
        "  default_operating_conditions : $name;" \
        "  operating_conditions ($name) \{" \
        "    process : 1;" \
        "    temperature : $temp;" \
        "    voltage : $vdd;" \
        "  \}" \
        "  lu_table_template (delay_$count) \{" \
        "    variable_1 : input_net_transition;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 (\"[join $slews {, }]\");" \
        "    index_2 (\"[join $loads {, }]\");" \
        "  \}" \
        "  power_lut_template (energy_$count) \{" \
        "    variable_1 : input_transition_time;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 (\"[join $slews {, }]\");" \
        "    index_2 (\"[join $loads {, }]\");" \
        "  \}"]
    foreach cell [list ectile_bias {*}[lreverse [buffers]] ectile_tap] {
        lappend lines "  cell ($cell) \{" "    area : [lef_area $cell];"
        foreach {supply type} {VDD primary_power VSS primary_ground} {
            lappend lines "    pg_pin ($supply) \{" "      voltage_name : $supply;" "      pg_type : $type;" "    \}"
        }
        switch -- $cell {
            ectile_tap {
                lappend lines "    dont_touch : true;" "    dont_use : true;" \
                    "    pin (VBN) \{" "      direction : inout;" "    \}"
            }
            ectile_bias {
                lappend lines "    dont_touch : true;" "    dont_use : true;" \
                    "    pin (IREF) \{" "      direction : input;" "    \}" \
                    "    pin (VBN) \{" "      direction : output;" "    \}"
            }
            default {
                set drive [drive_of $cell]
                set states [leakage_states $corner $cell]
                set worst [greatest $states]
                lappend lines "    cell_leakage_power : [format %.6g [expr {[dict get $states $worst] * 1e9}]];"
                dict for {when watts} $states {
                    lappend lines "    leakage_power () \{" "      when : \"$when\";" \
                        "      value : [format %.6g [expr {$watts * 1e9}]];" "    \}"
                }
                lappend lines "    pin (VBN) \{" "      direction : input;" "    \}"
                foreach pin {A A_N} {
                    set edges [dict get $capacitance $cell $pin]
                    lappend lines "    pin ($pin) \{" "      direction : input;" \
                        "      related_power_pin : VDD;" "      related_ground_pin : VSS;" \
                        "      capacitance : [format %.6g [dict get $edges [greatest $edges]]];" \
                        "      rise_capacitance : [format %.6g [dict get $edges rise]];" \
                        "      fall_capacitance : [format %.6g [dict get $edges fall]];" "    \}"
                }
                dict for {pin entry} $outputs {
                    lassign $entry input - arc
                    lappend lines "    pin ($pin) \{" "      direction : output;" "      function : \"$input\";" \
                        "      related_power_pin : VDD;" "      related_ground_pin : VSS;" \
                        "      max_capacitance : [format %.6g [expr {[lindex [grid load $drive] end] * 1e-3}]];" \
                        "      timing () \{" "        related_pin : \"$input\";" \
                        "        timing_sense : positive_unate;" "        timing_type : combinational;"
                    foreach {kind figure} {cell_rise delay_rise rise_transition transition_rise
                        cell_fall delay_fall fall_transition transition_fall} {
                        lappend lines [table_group $kind delay_$count [table $corner $cell $arc $figure 1e9] "        " $drive]
                    }
                    lappend lines "      \}" "      internal_power () \{" "        related_pin : \"$input\";"
                    foreach {kind edge} {rise_power rise fall_power fall} {
                        lappend lines [table_group $kind energy_$count [energy_table $corner $cell $arc $edge] "        " $drive]
                    }
                    lappend lines "      \}" "    \}"
                }
            }
        }
        lappend lines "  \}"
    }
    lappend lines "\}"
    return [join $lines \n]\n
}
