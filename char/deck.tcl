# DECKS AND THEIR OUTPUT
# One plain ngspice deck per cell and corner, around the netlist that
# signoff extract writes, with an ectile_bias instance and an IREF source
# on VBN.  Its .control section walks the whole grid: for each point it
# alters the loads and the input ramps, runs two transients and prints the
# figures of both arcs as name = value.  A line "point sI_lJ" opens each
# point and a line "arc ARC" each arc's figures.  The deck drives the
# input pair with straight ramps between the stated levels and loads both
# outputs alike, as signoff's arcs check does.
#
# The input pair switches once in each transient, from the operating
# point: A rises and A_N falls in the first (edge up), the two swap back
# in the second (edge down).  Edge up is the rise of Y and the fall of
# Y_N, edge down the fall of Y and the rise of Y_N.  The settled levels
# and the standing current of each input state come from an operating
# point of that state at the start of the deck, so no edge waits for the
# bias cell's VBN to recover from the one before.

source [file join [file dirname [file normalize [info script]]] corners.tcl]

namespace eval ::ectile::char {
    # arc name {input output other_input other_output}
    variable arcs {A_Y {A Y A_N Y_N} AN_YN {A_N Y_N A Y}}
    # the edges at which each arc's output rises, and falls
    variable arc_edges {A_Y {up down} AN_YN {down up}}
    # time the output is given after each input ramp, in ps
    variable settle_ps 800
    # lead before each ramp, in ps
    variable lead_ps 100
    # longest time step: step_share of the input transition, and at
    # least step_ps.  Slow edges take longer steps, since their outputs
    # move slowly too.
    variable step_ps 2
    variable step_share 0.025
}

proc ::ectile::char::arc_pins {arc} {
    variable arcs
    if {![dict exists $arcs $arc]} {
        error "char: no arc $arc; the arcs are [dict keys $arcs]"
    }
    return [dict get $arcs $arc]
}

# The name of one grid point of one arc.
proc ::ectile::char::point_name {arc slew_index load_index} {
    return ${arc}_s${slew_index}_l${load_index}
}

proc ::ectile::char::parse_point {point} {
    if {![regexp {^(\w+?)_s(\d+)_l(\d+)$} $point -> arc slew_index load_index]} {
        error "char: $point is no grid point (ARC_sI_lJ)"
    }
    arc_pins $arc
    return [list $arc $slew_index $load_index]
}

# Every grid point of one cell, both arcs, in the order the deck prints them.
proc ::ectile::char::points {} {
    variable arcs
    set found {}
    for {set i 0} {$i < [llength [grid slew]]} {incr i} {
        for {set j 0} {$j < [llength [grid load]]} {incr j} {
            foreach arc [dict keys $arcs] {
                lappend found [point_name $arc $i $j]
            }
        }
    }
    return $found
}

# Every job of one corner: one deck a buffer, the largest first.
proc ::ectile::char::jobs {} {
    return [buffers]
}

# The times of one transient, in seconds: the middle of the input ramp,
# and the end.  The ramp takes 20 to 80 % of the swing in slew.
proc ::ectile::char::edge_times {slew} {
    variable settle_ps
    variable lead_ps
    set ramp [expr {$slew / 0.6}]
    set edge [expr {$lead_ps * 1e-12 + $ramp / 2.0}]
    set end [expr {$edge + $ramp / 2.0 + $settle_ps * 1e-12}]
    return [list $edge $end]
}

# The pwl points of one input: from level `from` to `to`, crossing the
# middle at the edge time.
proc ::ectile::char::ramp {slew from to} {
    lassign [edge_times $slew] edge end
    set half [expr {$slew / 0.6 / 2.0}]
    return [list 0 $from [expr {$edge - $half}] $from [expr {$edge + $half}] $to $end $to]
}

# An ngspice vector of numbers.
proc ::ectile::char::vector {values} {
    return "\[ [join [lmap value $values {format %.6g $value}] { }] \]"
}

proc ::ectile::char::t {seconds} {
    return [format %.6g $seconds]
}

# Levels of the pins in an input state: low is A at VDD - S, high at VDD.
proc ::ectile::char::input_levels {corner state} {
    set vdd [corner $corner vdd]
    set low [expr {$vdd - [::ectile::sizing::x1 stated_swing_v]}]
    return [expr {$state eq "high" ? [list $vdd $low] : [list $low $vdd]}]
}

# OPERATING POINTS
# The output levels and supply current of each input state, kept in
# shell variables, which outlive the plots that each point destroys.
proc ::ectile::char::state_lines {corner} {
    set lines {}
    foreach state {low high} {
        lassign [input_levels $corner $state] a a_n
        lappend lines \
            "* A $state" \
            "alter @va\[pwl\] = [vector [list 0 $a 1 $a]]" \
            "alter @va_n\[pwl\] = [vector [list 0 $a_n 1 $a_n]]" \
            "op" \
            "let op_y = v(y)" \
            "let op_y_n = v(y_n)" \
            "let op_ivdd = i(vvdd)" \
            "set y_$state = \"\$&op_y\"" \
            "set y_n_$state = \"\$&op_y_n\"" \
            "set ivdd_$state = \"\$&op_ivdd\"" \
            "destroy all"
    }
    return $lines
}

# The .control lines of one grid point.
proc ::ectile::char::point_lines {corner cell slew_index load_index} {
    variable arcs
    variable arc_edges
    variable step_ps
    variable step_share
    set drive [drive_of $cell]
    set slew [expr {[lindex [grid slew] $slew_index] * 1e-12}]
    set load [expr {[lindex [grid load $drive] $load_index] * 1e-15}]
    lassign [edge_times $slew] edge end
    set half [expr {$slew / 0.6 / 2.0}]
    set step [expr {max($step_ps * 1e-12, $step_share * $slew)}]
    set from [t [expr {$edge - $half - 1e-12}]]
    set to [t [expr {$end - 1e-12}]]
    set window [t [expr {$end - 1e-12 - ($edge - $half - 1e-12)}]]
    set lines [list \
        "* POINT s${slew_index}_l${load_index}: [lindex [grid slew] $slew_index] ps, [lindex [grid load $drive] $load_index] fF" \
        "echo \"point s${slew_index}_l${load_index}\"" \
        "* no figure of the last point is left to be printed again" \
        "unset [join [shell_names] { }]" \
        "alter cload_y = [format %.6g $load]" \
        "alter cload_y_n = [format %.6g $load]"]
    foreach {edge_name start final} {up low high down high low} {
        lassign [input_levels $corner $start] a_from a_n_from
        lassign [input_levels $corner $final] a_to a_n_to
        lappend lines \
            "* edge $edge_name" \
            "alter @va\[pwl\] = [vector [ramp $slew $a_from $a_to]]" \
            "alter @va_n\[pwl\] = [vector [ramp $slew $a_n_from $a_n_to]]" \
            "tran [format %.3g [expr {$step / 10}]] [t $end] 0 [format %.3g $step]" \
            "meas tran q_vdd integ i(vvdd) from=$from to=$to" \
            "let supply_$edge_name = -(q_vdd - (\$ivdd_$final) * $window)"
        dict for {arc pins} $arcs {
            lassign $pins input output
            set out [string tolower $output]
            set in [string tolower $input]
            set kind [expr {[lindex [dict get $arc_edges $arc] 0] eq $edge_name ? "rise" : "fall"}]
            set p [string tolower $arc]_${kind}_
            set was (\$${out}_$start)
            set now (\$${out}_$final)
            if {$kind eq "rise"} {
                lappend lines "let ${p}swing = $now - $was" "let ${p}low = $was"
            } else {
                lappend lines "let ${p}swing = $was - $now" "let ${p}low = $now"
            }
            lappend lines \
                "let ${p}mid = ${p}low + 0.5 * ${p}swing" \
                "let ${p}lower = ${p}low + 0.2 * ${p}swing" \
                "let ${p}upper = ${p}low + 0.8 * ${p}swing" \
                "meas tran ${p}cross when v($out)=\$&${p}mid $kind=1" \
                "meas tran ${p}lower_at when v($out)=\$&${p}lower $kind=1" \
                "meas tran ${p}upper_at when v($out)=\$&${p}upper $kind=1" \
                "meas tran ${p}last find v($out) at=$to" \
                "meas tran ${p}q_in integ i(v$in) from=$from to=$to" \
                "let ${p}delay = ${p}cross - [format %.9g $edge]" \
                "let ${p}residual = abs(${p}last - $now) / ${p}swing" \
                "let ${p}input_charge = abs(${p}q_in)"
            if {$kind eq "rise"} {
                lappend lines "let ${p}transition = ${p}upper_at - ${p}lower_at"
            } else {
                lappend lines "let ${p}transition = ${p}lower_at - ${p}upper_at"
            }
            # Shell variables hold the figures past destroy.
            foreach name {delay transition swing input_charge residual} {
                lappend lines "set [string tolower $arc]_${name}_$kind = \"\$&$p$name\""
            }
        }
        lappend lines "set supply_$edge_name = \"\$&supply_$edge_name\"" "destroy all"
    }
    # standing current with the arc's input low, and high
    foreach arc [dict keys $arcs] {
        lassign [dict get $arc_edges $arc] rise_edge
        set input_low [expr {$rise_edge eq "up" ? "low" : "high"}]
        set input_high [expr {$rise_edge eq "up" ? "high" : "low"}]
        lappend lines "echo \"arc $arc\""
        foreach name [figure_names] {
            switch -glob -- $name {
                standing_current {
                    lappend lines "let standing = -1 * (\$ivdd_$input_low)" "echo \"$name = \$&standing\""
                }
                standing_current_high {
                    lappend lines "let standing = -1 * (\$ivdd_$input_high)" "echo \"$name = \$&standing\""
                }
                supply_charge_rise {
                    lappend lines "echo \"$name = \$supply_$rise_edge\""
                }
                supply_charge_fall {
                    lappend lines "echo \"$name = \$supply_[expr {$rise_edge eq "up" ? "down" : "up"}]\""
                }
                default {
                    lappend lines "echo \"$name = \$[string tolower $arc]_$name\""
                }
            }
        }
    }
    lappend lines "destroy all"
    return $lines
}

# The shell variables that carry the figures of one point.
proc ::ectile::char::shell_names {} {
    variable arcs
    set found {supply_up supply_down}
    foreach arc [dict keys $arcs] {
        foreach name {delay transition swing input_charge residual} {
            foreach kind {rise fall} {
                lappend found [string tolower $arc]_${name}_$kind
            }
        }
    }
    return $found
}

proc ::ectile::char::figure_names {} {
    return {delay_rise delay_fall transition_rise transition_fall swing_rise swing_fall
        supply_charge_rise supply_charge_fall standing_current standing_current_high
        input_charge_rise input_charge_fall residual_rise residual_fall}
}

proc ::ectile::char::deck {corner cell netlists} {
    set drive [drive_of $cell]
    set vdd [corner $corner vdd]
    set slews [grid slew]
    set loads [grid load $drive]
    lassign [input_levels $corner low] a a_n
    set lines [list \
        "char $corner $cell, [llength $slews] slews x [llength $loads] loads, arcs [join [dict keys $::ectile::char::arcs] { and }]" \
        ".lib cornerMOSlv.lib [corner $corner mos]" \
        ".lib cornerRES.lib [corner $corner res]" \
        ".temp [corner $corner temp]"]
    foreach netlist $netlists {
        lappend lines ".include $netlist"
    }
    lappend lines \
        "" \
        "* SUPPLIES AND BIAS" \
        "* The bias cell has a supply of its own, since its replica and" \
        "* amplifier draw from VDD and the cell's power is its own." \
        "vvdd vdd 0 $vdd" \
        "vvss vss 0 0" \
        "vbias_vdd vdd_bias 0 $vdd" \
        "iref 0 iref [::ectile::sizing::x1 iref_ua]u" \
        "xbias iref vbn vdd_bias vss ectile_bias" \
        "" \
        "* INPUTS, CELL AND LOADS" \
        "* The control section sets the inputs and loads of each run." \
        "va a 0 pwl(0 $a 1 $a)" \
        "va_n a_n 0 pwl(0 $a_n 1 $a_n)" \
        "xdut a a_n y y_n vbn vdd vss $cell" \
        "cload_y y 0 [lindex $loads 0]f" \
        "cload_y_n y_n 0 [lindex $loads 0]f" \
        ".option method=gear reltol=1e-3 chgtol=1e-16" \
        "" \
        ".control" \
        "set num_threads=1" \
        "* no table of node voltages at the start of each transient" \
        "set noinit" \
        "* OPERATING POINTS OF BOTH INPUT STATES" \
        {*}[state_lines $corner]
    for {set i 0} {$i < [llength $slews]} {incr i} {
        for {set j 0} {$j < [llength $loads]} {incr j} {
            lappend lines {*}[point_lines $corner $cell $i $j]
        }
    }
    lappend lines "echo \"points done\"" ".endc" ".end"
    return [join $lines \n]\n
}
