# BENCHES OF THE DRIVES X2, X4 AND X8
# Writes xN_dc.sp and xN_tran.sp for each drive N, the X1 benches' method
# with the drive's tail current, an XN as driver and N X1 inputs as load at
# the end of a wire.  The wire's length and its R and C per um are read from
# the cell LEFs and the kit's technology LEF, so the decks carry numbers.
# Run: tclsh benches/drives.tcl [FOLDER]   (default benches/)
source [file join [file dirname [file normalize [info script]]] figures.tcl]

namespace eval ::ectile::drives {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable drives {2 4 8}
    variable names {2 two 4 four 8 eight}
    # routing layers of the wire, and the cut between them
    variable layers {Metal2 Metal3}
    variable cut Via2
}

proc ::ectile::drives::tech_lef {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "drives: PDK_ROOT is not set, so the kit's technology LEF cannot be read"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
}

# LEF READING
# The lines of one LAYER block; a missing block is an error.
proc ::ectile::drives::layer_block {text layer} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {!$inside && [regexp "^\\s*LAYER\\s+$layer\\s*\$" $line]} {
            set inside 1
            continue
        }
        if {$inside && [regexp "^\\s*END\\s+$layer\\s*\$" $line]} {
            return $lines
        }
        if {$inside} {
            lappend lines $line
        }
    }
    if {$inside} {
        error "drives: LAYER $layer has no END"
    }
    error "drives: the technology LEF has no LAYER $layer"
}

# One number of a layer, given as a regexp on the statement before it; the
# statement must stand exactly once and hold a positive number.
proc ::ectile::drives::layer_value {lines layer statement} {
    set found {}
    foreach line $lines {
        if {[regexp "^\\s*$statement\\s+(\\S+)\\s*;" $line -> value]} {
            lappend found $value
        }
    }
    set what [string map {{\s+} " "} $statement]
    if {[llength $found] != 1} {
        error "drives: LAYER $layer has [llength $found] '$what' statements, not one"
    }
    set value [lindex $found 0]
    if {![string is double -strict $value] || $value <= 0} {
        error "drives: LAYER $layer '$what' is '$value', not a positive number"
    }
    return $value
}

# R in ohm/um and C in fF/um of a routing layer at its default width.
# CPERSQDIST is pF/um2 and EDGECAPACITANCE pF/um of edge, two edges a wire.
proc ::ectile::drives::layer_rc {text layer} {
    set lines [layer_block $text $layer]
    set width [layer_value $lines $layer WIDTH]
    set sheet [layer_value $lines $layer {RESISTANCE\s+RPERSQ}]
    set area [layer_value $lines $layer {CAPACITANCE\s+CPERSQDIST}]
    set edge [layer_value $lines $layer EDGECAPACITANCE]
    return [dict create width_um $width \
                r_ohm_um [expr {$sheet / $width}] \
                c_ff_um [expr {($area * $width + 2.0 * $edge) * 1000.0}]]
}

# Resistance of one cut of a cut layer, ohm.
proc ::ectile::drives::cut_ohm {text layer} {
    return [layer_value [layer_block $text $layer] $layer RESISTANCE]
}

# Width of a cell from its LEF SIZE, um.
proc ::ectile::drives::cell_width {text cell} {
    if {![regexp {\n\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} "\n$text" -> width height]} {
        error "drives: the LEF of $cell has no SIZE"
    }
    if {![string is double -strict $width] || $width <= 0} {
        error "drives: the LEF of $cell gives a width of '$width'"
    }
    return $width
}

# THE WIRE
# The greater R and the greater C per um of the routing layers, so the wire
# is no lighter on whichever layer a router puts it.
proc ::ectile::drives::wire_rc {text} {
    variable layers
    set r 0
    set c 0
    set width 0
    foreach layer $layers {
        set rc [layer_rc $text $layer]
        set r [expr {max($r, [dict get $rc r_ohm_um])}]
        set c [expr {max($c, [dict get $rc c_ff_um])}]
        set width [expr {max($width, [dict get $rc width_um])}]
    }
    return [dict create r_ohm_um $r c_ff_um $c width_um $width]
}

# Wire of drive n: runs from its pins over half its width, then along n
# abutted X1, each tapped at its far edge.  Sections in um, first the run
# over the drive, then one X1 each.
proc ::ectile::drives::wire {n tech_text drive_width unit_width} {
    variable cut
    set rc [wire_rc $tech_text]
    set sections [list [expr {$drive_width / 2.0}]]
    for {set k 1} {$k <= $n} {incr k} {
        lappend sections $unit_width
    }
    set length 0
    foreach s $sections {
        set length [expr {$length + $s}]
    }
    return [dict merge $rc [dict create sections $sections length_um $length \
                                drive_width_um $drive_width unit_width_um $unit_width \
                                cut_ohm [cut_ohm $tech_text $cut]]]
}

# The wire of drive n from the committed LEFs and the kit's technology LEF.
proc ::ectile::drives::kit_wire {n} {
    variable root
    set tech [::ectile::bench::slurp drives [tech_lef]]
    set drive [::ectile::bench::slurp drives [file join $root lef ectile_cmlbuf_$n.lef]]
    set unit [::ectile::bench::slurp drives [file join $root lef ectile_cmlbuf_1.lef]]
    return [wire $n $tech [cell_width $drive ectile_cmlbuf_$n] [cell_width $unit ectile_cmlbuf_1]]
}

proc ::ectile::drives::number {value} {
    return [format %.4g $value]
}

# Deck lines of one output's wire: a cut at the drive's pin, a pi a section,
# a cut at each load's pin.
proc ::ectile::drives::wire_lines {wire pin} {
    set r [dict get $wire r_ohm_um]
    set c [dict get $wire c_ff_um]
    set cut [number [dict get $wire cut_ohm]]
    set lines [list "r${pin}_cut0 $pin ${pin}_w0 $cut"]
    set k 0
    foreach s [dict get $wire sections] {
        set from ${pin}_w$k
        incr k
        set to ${pin}_w$k
        set half [number [expr {$c * $s / 2.0}]]f
        lappend lines "r${pin}_$k $from $to [number [expr {$r * $s}]]" \
            "c${pin}_${k}a $from 0 $half" "c${pin}_${k}b $to 0 $half"
    }
    # the first section is the run over the drive, without a load
    for {set load 1} {$load < $k} {incr load} {
        lappend lines "r${pin}_cut$load ${pin}_w[expr {$load + 1}] ${pin}_$load $cut"
    }
    return $lines
}

proc ::ectile::drives::wire_comment {n wire} {
    variable names
    variable layers
    variable cut
    set f {format %.2f}
    set lines [list \
        "* Y and Y_N each reach the [dict get $names $n] X1 through [{*}$f [dict get $wire length_um]] um of\
[join $layers /] wire," \
        "* [dict get $names $n] X1 of [{*}$f [dict get $wire unit_width_um]] um abutted in a row and half\
the X$n's [{*}$f [dict get $wire drive_width_um]] um.  The" \
        "* wire is [{*}$f [dict get $wire width_um]] um wide, at [format %.4f [dict get $wire r_ohm_um]] ohm/um\
and [format %.4f [dict get $wire c_ff_um]] fF/um to VSS, the" \
        "* greater of [join $layers "'s and "]'s figures from RESISTANCE RPERSQ," \
        "* CAPACITANCE CPERSQDIST and EDGECAPACITANCE (two edges) at the layer's" \
        "* WIDTH in the kit's technology LEF (sg13g2_tech.lef).  One $cut cut of" \
        "* [number [dict get $wire cut_ohm]] ohm, its RESISTANCE there, joins the wire to each pin.  Each" \
        "* section is a pi, the first over the X$n and then one an X1, and each X1" \
        "* is tapped at its far edge."]
    return $lines
}

proc ::ectile::drives::header {n bench} {
    return [list \
        "* Generated by benches/drives.tcl for drive $n from the method of" \
        "* benches/x1_$bench.sp; refresh with tclsh benches/drives.tcl, never edit by hand."]
}

proc ::ectile::drives::loads {n wire} {
    set lines [wire_comment $n $wire]
    lappend lines {*}[wire_lines $wire y] {*}[wire_lines $wire y_n]
    for {set k 1} {$k <= $n} {incr k} {
        lappend lines "xload$k y_$k y_n_$k z$k z_n$k vbn vdd 0 ectile_cmlbuf_1"
    }
    return $lines
}

# Corner sections, includes and the supply parameter of drive n's decks.
proc ::ectile::drives::setup {n more} {
    set lines [list ".lib cornerMOSlv.lib mos_tt" ".lib cornerRES.lib res_typ" \
                   ".include ../sizing/x1_params.spi" ".include ../cdl/ectile_bias.cdl" \
                   ".include ../cdl/ectile_cmlbuf_1.cdl" ".include ../cdl/ectile_cmlbuf_$n.cdl"]
    foreach path $more {
        lappend lines ".include $path"
    }
    lappend lines ".param vdd=1.2" ".csparam vdd_v={vdd}"
    return $lines
}

# The cell under test on a supply of its own, and one bias cell.
proc ::ectile::drives::supplies {n} {
    return [list "* SUPPLIES AND BIAS" "vdd vdd 0 {vdd}" "vx$n vdd_x$n 0 {vdd}" \
                "iref vdd iref {x1_iref}" "xbias iref vbn vdd 0 ectile_bias"]
}

# The input pair about the output common mode, steered by node in -1 to 1.
proc ::ectile::drives::inputs {node} {
    return [list "ba a 0 v = {vdd - x1_swing / 2} + {x1_swing / 2} * v($node)" \
                "ban a_n 0 v = {vdd - x1_swing / 2} - {x1_swing / 2} * v($node)"]
}

# DC DECK
proc ::ectile::drives::dc_deck {n wire} {
    variable names
    set cell ectile_cmlbuf_$n
    set lines [list \
        "x${n}_dc: DC swing, steering and tail current of $cell fed by ectile_bias" \
        {*}[header $n dc] \
        "* The input is plus and minus the stated swing about the output common mode" \
        "* (A at VDD or A_N at VDD), swept as frac from -1 to 1.  Swing, steering" \
        "* and tail ratio are printed for both input states, and the tail ratio at" \
        "* balance (frac 0), where the tail's drain sits lowest.  The tail ratio is" \
        "* over $n times the X1's IREF times its tail ratio.  The [dict get $names $n] X1 loads and" \
        "* their wire draw no DC current; they stand so that the one ectile_bias" \
        "* serves the cell and its loads as in the transient bench." \
        {*}[setup $n {}] \
        ".csparam swing={x1_swing}" \
        ".csparam tail_ua={$n * x1_iref * x1_tail_ratio * 1e6}" \
        "" \
        {*}[supplies $n] \
        "" \
        "* INPUT" \
        "vfrac frac 0 0" \
        {*}[inputs frac] \
        "" \
        "xdut a a_n y y_n vbn vdd_x$n 0 $cell" \
        "" \
        "* WIRE AND LOADS" \
        {*}[loads $n $wire] \
        "" \
        ".control" \
        "set num_threads=1" \
        "dc vfrac -1 1 0.05" \
        "let last = length(v(y)) - 1" \
        "* A high (frac 1): Y high, Y_N low, the A side (Y_N) is ON" \
        "let drop_y_high = vdd_v - v(y)\[last\]" \
        "let drop_yn_high = vdd_v - v(y_n)\[last\]" \
        "let drop_y_low = vdd_v - v(y)\[0\]" \
        "let drop_yn_low = vdd_v - v(y_n)\[0\]" \
        "let swing_y = (v(y)\[last\] - v(y)\[0\]) / swing" \
        "let swing_yn = (v(y_n)\[0\] - v(y_n)\[last\]) / swing" \
        "let steer_high = 100 * drop_yn_high / (drop_yn_high + drop_y_high)" \
        "let steer_low = 100 * drop_y_low / (drop_y_low + drop_yn_low)" \
        "let mid = (length(v(y)) - 1) / 2" \
        "let tail_high = -i(vx$n)\[last\] * 1e6 / tail_ua" \
        "let tail_low = -i(vx$n)\[0\] * 1e6 / tail_ua" \
        "let tail_balance = -i(vx$n)\[mid\] * 1e6 / tail_ua" \
        "echo \"swing_ratio = \$&swing_y\"" \
        "echo \"swing_ratio = \$&swing_yn\"" \
        "echo \"steer_pct = \$&steer_high\"" \
        "echo \"steer_pct = \$&steer_low\"" \
        "echo \"tail_ratio = \$&tail_high\"" \
        "echo \"tail_ratio = \$&tail_low\"" \
        "echo \"tail_ratio_balance = \$&tail_balance\"" \
        "let frac_mid = v(frac)\[mid\]" \
        "echo \"balance_frac = \$&frac_mid\"" \
        "let vbn_v = v(vbn)\[last\]" \
        "let tail_node_v = v(xdut.tail)\[last\]" \
        "let tail_node_balance_v = v(xdut.tail)\[mid\]" \
        "let on_drain_v = v(y_n)\[last\]" \
        "echo \"vbn_v = \$&vbn_v\"" \
        "echo \"tail_node_v = \$&tail_node_v\"" \
        "echo \"tail_node_balance_v = \$&tail_node_balance_v\"" \
        "echo \"on_drain_v = \$&on_drain_v\"" \
        ".endc" \
        ".end"]
    return [join $lines \n]\n
}

# TRANSIENT DECK
proc ::ectile::drives::tran_deck {n wire} {
    variable names
    set cell ectile_cmlbuf_$n
    set far $n
    set lines [list \
        "x${n}_tran: PRBS7 at 10 Gb/s through $cell, driven by an X$n and loaded by [dict get $names $n] X1 inputs" \
        {*}[header $n tran] \
        "* The eye is read at the far end of the wire, the inputs of the last X1," \
        "* and sampled at the bit centres of the second pattern, placed by the" \
        "* delay of one rising edge from the source to there.  The smallest" \
        "* |Y - Y_N| there, over the DC value before the pattern, is the rate" \
        "* figure (swing_ratio_10g); the same at the X$n's own pins, with the delay" \
        "* to them, is printed as swing_ratio_10g_pins.  Over the second pattern" \
        "* the bench prints the least supply current of the cell under test over" \
        "* its DC value (tail_dip_ratio) and the peak to peak of VBN in mV, with" \
        "* one bias cell serving the driver, the cell and its loads.  The driver" \
        "* abuts the cell and its wire is not modelled.  The time step is capped at" \
        "* 2 ps, not the 1 ps of x1_tran, to save a third of the CI time; in" \
        "* exploratory runs on the extracted X2 and X8 at ss (issue 13) that moved" \
        "* swing_ratio_10g by 3e-5 and 3e-4." \
        {*}[setup $n prbs7_10g.inc] \
        ".csparam period=100p" \
        ".csparam bits=127" \
        ".csparam start=13.7n" \
        "" \
        {*}[supplies $n] \
        "" \
        "* SOURCE, DRIVER, CELL" \
        {*}[inputs bit] \
        "xdriver a a_n b b_n vbn vdd 0 $cell" \
        "xdut b b_n y y_n vbn vdd_x$n 0 $cell" \
        "" \
        "* WIRE AND LOADS" \
        {*}[loads $n $wire] \
        "" \
        ".control" \
        "set num_threads=1" \
        "tran 1p 26.6n 0 2p" \
        "let eye = v(y_$far) - v(y_n_$far)" \
        "let eye_pins = v(y) - v(y_n)" \
        "meas tran edge_in when v(bit)=0 rise=1 td=13.7n" \
        "meas tran edge_out when eye=0 rise=1 td=13.7n" \
        "meas tran edge_pins when eye_pins=0 rise=1 td=13.7n" \
        "meas tran charge integ i(vx$n) from=13.7n to=26.4n" \
        "* supply current is negative into vx$n, so its least magnitude is its max" \
        "meas tran supply_least max i(vx$n) from=13.7n to=26.4n" \
        "meas tran vbn_pp pp v(vbn) from=13.7n to=26.4n" \
        "* Carry the scalars as shell variables, since linearize starts a new plot." \
        "let delay = edge_out - edge_in" \
        "let delay_pins = edge_pins - edge_in" \
        "let swing_dc = abs(eye\[0\])" \
        "let swing_dc_pins = abs(eye_pins\[0\])" \
        "let energy_fj = -charge * vdd_v / bits * 1e15" \
        "set delay = \"\$&delay\"" \
        "set delay_pins = \"\$&delay_pins\"" \
        "set swing_dc = \"\$&swing_dc\"" \
        "set swing_dc_pins = \"\$&swing_dc_pins\"" \
        "set energy_fj = \"\$&energy_fj\"" \
        "let tail_dip_ratio = supply_least / i(vx$n)\[0\]" \
        "let vbn_ripple_mv = vbn_pp * 1000" \
        "echo \"tail_dip_ratio = \$&tail_dip_ratio\"" \
        "echo \"vbn_ripple_mv = \$&vbn_ripple_mv\"" \
        "linearize eye eye_pins" \
        "let delay = \$delay" \
        "let delay_pins = \$delay_pins" \
        "let swing_dc = \$swing_dc" \
        "let swing_dc_pins = \$swing_dc_pins" \
        "let energy_fj = \$energy_fj" \
        "let worst = swing_dc" \
        "let worst_pins = swing_dc_pins" \
        "let k = 0" \
        "while k < bits" \
        "  let centre = start + k * period + period / 2 + period / 10" \
        "  let index = floor((centre + delay) / (time\[1\] - time\[0\]) + 0.5)" \
        "  let here = abs(eye\[index\])" \
        "  if here < worst" \
        "    let worst = here" \
        "  end" \
        "  let index = floor((centre + delay_pins) / (time\[1\] - time\[0\]) + 0.5)" \
        "  let here = abs(eye_pins\[index\])" \
        "  if here < worst_pins" \
        "    let worst_pins = here" \
        "  end" \
        "  let k = k + 1" \
        "end" \
        "let swing_ratio_10g = worst / swing_dc" \
        "let swing_ratio_10g_pins = worst_pins / swing_dc_pins" \
        "let delay_ps = delay * 1e12" \
        "let delay_pins_ps = delay_pins * 1e12" \
        "echo \"swing_ratio_10g = \$&swing_ratio_10g\"" \
        "echo \"swing_ratio_10g_pins = \$&swing_ratio_10g_pins\"" \
        "echo \"dc_swing_v = \$&swing_dc\"" \
        "echo \"delay_ps = \$&delay_ps\"" \
        "echo \"delay_pins_ps = \$&delay_pins_ps\"" \
        "echo \"energy_fj = \$&energy_fj\"" \
        ".endc" \
        ".end"]
    return [join $lines \n]\n
}

# Every deck of every drive as a dict of file name to text.
proc ::ectile::drives::decks {} {
    variable drives
    set decks [dict create]
    foreach n $drives {
        set wire [kit_wire $n]
        dict set decks x${n}_dc.sp [dc_deck $n $wire]
        dict set decks x${n}_tran.sp [tran_deck $n $wire]
    }
    return $decks
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh benches/drives.tcl \[FOLDER\]"
        exit 2
    }
    set folder [expr {[llength $argv] ? [lindex $argv 0] : [file join $::ectile::drives::root benches]}]
    if {[catch {::ectile::drives::decks} decks]} {
        puts stderr "benches/drives.tcl: $decks"
        exit 1
    }
    dict for {name text} $decks {
        set f [open [file join $folder $name] w]
        puts -nonewline $f $text
        close $f
    }
}
