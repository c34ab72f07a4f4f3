# DECKS AND THEIR OUTPUT
# One plain ngspice deck per cell, corner, arc and grid point, around the
# netlist that signoff extract writes, with an ectile_bias instance and an
# IREF source on VBN.  The deck drives the arc's input pair with straight
# ramps between the stated levels and loads both outputs alike, as
# signoff's arcs check does, and prints every figure as name = value.

source [file join [file dirname [file normalize [info script]]] corners.tcl]

namespace eval ::ectile::char {
    # arc name {input output other_input other_output}
    variable arcs {A_Y {A Y A_N Y_N} AN_YN {A_N Y_N A Y}}
    # time the output is given to settle after each edge, in ps
    variable hold_ps 3000
    # lead before the first edge, in ps
    variable lead_ps 200
}

proc ::ectile::char::arc_pins {arc} {
    variable arcs
    if {![dict exists $arcs $arc]} {
        error "char: no arc $arc; the arcs are [dict keys $arcs]"
    }
    return [dict get $arcs $arc]
}

# The job name of one grid point, as Make and the run folders spell it.
proc ::ectile::char::job_name {arc slew_index load_index} {
    return ${arc}_s${slew_index}_l${load_index}
}

proc ::ectile::char::parse_job {job} {
    if {![regexp {^(\w+?)_s(\d+)_l(\d+)$} $job -> arc slew_index load_index]} {
        error "char: $job is no job name (ARC_sI_lJ)"
    }
    arc_pins $arc
    return [list $arc $slew_index $load_index]
}

# Every job of the library at one corner.
proc ::ectile::char::jobs {} {
    variable arcs
    set found {}
    foreach arc [dict keys $arcs] {
        for {set i 0} {$i < [llength [grid slew]]} {incr i} {
            for {set j 0} {$j < [llength [grid load]]} {incr j} {
                lappend found [job_name $arc $i $j]
            }
        }
    }
    return $found
}

# The ramp of one input, as pwl points in seconds: from level `from` to
# `to`, crossing the middle at `at`, 20 to 80 % of the swing in `slew`.
proc ::ectile::char::ramp {at slew from to} {
    set half [expr {$slew / 0.6 / 2.0}]
    return [list [expr {$at - $half}] $from [expr {$at + $half}] $to]
}

proc ::ectile::char::pwl {points} {
    set words {}
    foreach {time volts} $points {
        lappend words [format "%.6g %.6g" $time $volts]
    }
    return "pwl([join $words { }])"
}

# The edge times of a job, in seconds: the rising and the falling edge of
# the arc's input, and the end of the run.  A ramp may take at most half
# the hold, so the output settles before its level is read.
proc ::ectile::char::edge_times {slew} {
    variable hold_ps
    variable lead_ps
    set half [expr {$slew / 0.6 / 2.0}]
    if {2.0 * $half > $hold_ps * 1e-12 / 2.0} {
        error "char: an input transition of [format %.4g [expr {$slew * 1e12}]] ps ramps for more than half the $hold_ps ps hold"
    }
    set rise [expr {$lead_ps * 1e-12 + $half}]
    set fall [expr {$rise + $hold_ps * 1e-12}]
    set end [expr {$fall + $hold_ps * 1e-12}]
    return [list $rise $fall $end]
}

proc ::ectile::char::deck {corner arc slew_index load_index load_farad netlists} {
    lassign [arc_pins $arc] input output other_input other_output
    set vdd [corner $corner vdd]
    set swing [::ectile::sizing::x1 stated_swing_v]
    set low [expr {$vdd - $swing}]
    set slew [expr {[lindex [grid slew] $slew_index] * 1e-12}]
    lassign [edge_times $slew] rise fall end
    set half [expr {$slew / 0.6 / 2.0}]
    # The input rises then falls; its partner does the opposite.
    set up [concat [list 0 $low] [ramp $rise $slew $low $vdd] [ramp $fall $slew $vdd $low] [list $end $low]]
    set down [concat [list 0 $vdd] [ramp $rise $slew $vdd $low] [ramp $fall $slew $low $vdd] [list $end $vdd]]
    set sources [dict create [string tolower $input] $up [string tolower $other_input] $down]
    # settled levels, read just before each edge and at the end
    set before_rise [expr {$rise - $half - 1e-12}]
    set before_fall [expr {$fall - $half - 1e-12}]
    set settled [expr {$end - 1e-12}]
    # time step: a tenth of the input slew, at most 2 ps
    set step [expr {min($slew / 10.0, 2e-12)}]
    set out [string tolower $output]
    set in [string tolower $input]
    set lines [list \
        "char $corner ectile_cmlbuf_1 $arc slew [lindex [grid slew] $slew_index] ps load [format %.4g [expr {$load_farad * 1e15}]] fF" \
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
        "va a 0 [pwl [dict get $sources a]]" \
        "va_n a_n 0 [pwl [dict get $sources a_n]]" \
        "xdut a a_n y y_n vbn vdd vss ectile_cmlbuf_1" \
        "cload_y y 0 [format %.6g $load_farad]" \
        "cload_y_n y_n 0 [format %.6g $load_farad]" \
        ".option method=gear reltol=1e-3 chgtol=1e-16" \
        "" \
        ".control" \
        "set num_threads=1" \
        "tran [format %.3g [expr {$step / 10}]] [format %.6g $end] 0 [format %.3g $step]" \
        "* levels" \
        "meas tran low_before_rise find v($out) at=[format %.6g $before_rise]" \
        "meas tran high_before_fall find v($out) at=[format %.6g $before_fall]" \
        "meas tran low_at_end find v($out) at=[format %.6g $settled]" \
        "let swing_rise = high_before_fall - low_before_rise" \
        "let swing_fall = high_before_fall - low_at_end" \
        "let mid_rise = low_before_rise + 0.5 * swing_rise" \
        "let lower_rise = low_before_rise + 0.2 * swing_rise" \
        "let upper_rise = low_before_rise + 0.8 * swing_rise" \
        "let mid_fall = low_at_end + 0.5 * swing_fall" \
        "let lower_fall = low_at_end + 0.2 * swing_fall" \
        "let upper_fall = low_at_end + 0.8 * swing_fall" \
        "* edges" \
        "meas tran cross_rise when v($out)=\$&mid_rise rise=1 td=[format %.6g [expr {$rise - $half}]]" \
        "meas tran lower_rise_at when v($out)=\$&lower_rise rise=1 td=[format %.6g [expr {$rise - $half}]]" \
        "meas tran upper_rise_at when v($out)=\$&upper_rise rise=1 td=[format %.6g [expr {$rise - $half}]]" \
        "meas tran cross_fall when v($out)=\$&mid_fall fall=1 td=[format %.6g [expr {$fall - $half}]]" \
        "meas tran upper_fall_at when v($out)=\$&upper_fall fall=1 td=[format %.6g [expr {$fall - $half}]]" \
        "meas tran lower_fall_at when v($out)=\$&lower_fall fall=1 td=[format %.6g [expr {$fall - $half}]]" \
        "* charge beyond the standing current, from each source, over each edge" \
        "meas tran ivdd_rise_end find i(vvdd) at=[format %.6g $before_fall]" \
        "meas tran ivdd_fall_end find i(vvdd) at=[format %.6g $settled]" \
        "meas tran qvdd_rise integ i(vvdd) from=[format %.6g $before_rise] to=[format %.6g $before_fall]" \
        "meas tran qvdd_fall integ i(vvdd) from=[format %.6g $before_fall] to=[format %.6g $settled]" \
        "meas tran qin_rise integ i(v$in) from=[format %.6g $before_rise] to=[format %.6g $before_fall]" \
        "meas tran qin_fall integ i(v$in) from=[format %.6g $before_fall] to=[format %.6g $settled]" \
        "let delay_rise = cross_rise - [format %.9g $rise]" \
        "let delay_fall = cross_fall - [format %.9g $fall]" \
        "let transition_rise = upper_rise_at - lower_rise_at" \
        "let transition_fall = lower_fall_at - upper_fall_at" \
        "let supply_charge_rise = -(qvdd_rise - ivdd_rise_end * [format %.9g [expr {$before_fall - $before_rise}]])" \
        "let supply_charge_fall = -(qvdd_fall - ivdd_fall_end * [format %.9g [expr {$settled - $before_fall}]])" \
        "let standing_current = -ivdd_fall_end" \
        "let standing_current_high = -ivdd_rise_end" \
        "let input_charge_rise = abs(qin_rise)" \
        "let input_charge_fall = abs(qin_fall)" \
        "echo \"delay_rise = \$&delay_rise\"" \
        "echo \"delay_fall = \$&delay_fall\"" \
        "echo \"transition_rise = \$&transition_rise\"" \
        "echo \"transition_fall = \$&transition_fall\"" \
        "echo \"swing_rise = \$&swing_rise\"" \
        "echo \"swing_fall = \$&swing_fall\"" \
        "echo \"supply_charge_rise = \$&supply_charge_rise\"" \
        "echo \"supply_charge_fall = \$&supply_charge_fall\"" \
        "echo \"standing_current = \$&standing_current\"" \
        "echo \"standing_current_high = \$&standing_current_high\"" \
        "echo \"input_charge_rise = \$&input_charge_rise\"" \
        "echo \"input_charge_fall = \$&input_charge_fall\"" \
        ".endc" \
        ".end"
    return [join $lines \n]\n
}
