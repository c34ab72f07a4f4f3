# DRIVES OF THE BUFFER FAMILY
# Drive n carries n unit tail currents with 1/n of the unit load, at the
# unit's density and stated swing, so any drive switches any other.
#
#   drives                 the drives the library builds
#   width_budget_pitches   row width one unit of drive may take, in Metal2
#                          pitches: the X1's own width
#   cap_pitches            the most row any drive's budget may take: six
#                          X1, the tap reach the family was sized on.  LU.b
#                          as worded reaches five X1 (study/tap_reach.txt),
#                          and a drive wider than a tap on each side can
#                          reach ties itself to VSS (layout/draw.tcl)
#   gate_sheet_ohm         gate poly sheet in eq. 3, cornerRES.lib's
#                          rsh_rsil at res_typ (study/gate_res.txt)
#   gate_contact_ohm       one pc contact (ihp-sg13g2-extract.tech)
#   finger_step_um         the kit's finger width step
#   strap_via2_per_ma      via2 a mA of drive current in the field joining
#                          a drive's Metal2 and Metal3 VDD straps, so that
#                          the Metal3 rail takes its share where the strap
#                          meets the rails (doc/template.md, rails)

source [file join [file dirname [file normalize [info script]]] x1.tcl]

namespace eval ::ectile::sizing {
    variable family [dict create \
        drives {1 2 4 8} \
        width_budget_pitches 15 \
        cap_pitches 90 \
        gate_sheet_ohm 7.0 \
        gate_contact_ohm 15.0 \
        finger_step_um 0.01 \
        strap_via2_per_ma 12]
}

proc ::ectile::sizing::family {key} {
    variable family
    if {![dict exists $family $key]} {
        error "sizing: the buffer family has no $key"
    }
    return [dict get $family $key]
}

# DRIVE SIZES
# Sizes of drive n that follow from the unit; the pair's fingers come from
# finger_choice, which needs the rules and the row.
proc ::ectile::sizing::drive {n key} {
    if {$n ni [family drives]} {
        error "sizing: no drive $n in the family ([family drives])"
    }
    set it [x1 tail_current_ua]
    switch -- $key {
        tail_current_ua {
            return [expr {$n * $it}]
        }
        tail_fingers {
            return [expr {$n * [x1 tail_fingers]}]
        }
        tail_width {
            return [format %.2f [expr {[drive $n tail_fingers] * [x1 tail_finger_width]}]]
        }
        pair_width {
            # eq. 4 at the unit's density, one side, before finger rounding
            return [pair_width [drive $n tail_current_ua] [x1 pair_density_ua_um]]
        }
        load_width {
            return [format %.2f [expr {$n * [x1 load_width]}]]
        }
        load_ohm {
            return [format %.1f [load_resistance [x1 stated_swing_v] [drive $n tail_current_ua]]]
        }
        load_length {
            # one of the unit's segments at n times its width, to 10 nm
            set segments [x1 load_segments]
            set l [rppd_length [expr {[drive $n load_ohm] / $segments}] [drive $n load_width] \
                       [x1 load_sheet_ohm] [x1 load_head_ohm_um] [x1 load_width_offset_um]]
            return [format %.2f [expr {round($l * 100.0) / 100.0}]]
        }
        width_budget_pitches {
            return [expr {min($n * [family width_budget_pitches], [family cap_pitches])}]
        }
    }
    error "sizing: drive $n has no $key"
}

# EQ. 3 FINGER CHOICE
# One side of the pair, gate width width_um at length_um, is split into N
# fingers of width_um / N, rounded up to the finger step and contacted once
# each at one end.  A count is allowed when its finger is no narrower than
# least_um (the rules) and no wider than greatest_um (the row's height),
# and the pair's 2N fingers at pitch_um span no more than budget_um (the
# drive's width budget).  Returns the allowed count of least R_G as a dict:
# fingers, finger_width, r_g, bound (what stops one finger more: rules,
# width, or resistance where a wider count is allowed but no better) and
# least_fingers (the fewest the height allows).
proc ::ectile::sizing::finger_choice {width_um length_um pitch_um least_um greatest_um budget_um
                                       {sheet_ohm ""} {contact_ohm ""}} {
    if {$sheet_ohm eq ""} {
        set sheet_ohm [family gate_sheet_ohm]
    }
    if {$contact_ohm eq ""} {
        set contact_ohm [family gate_contact_ohm]
    }
    positive finger_choice width $width_um
    positive finger_choice length $length_um
    positive finger_choice pitch $pitch_um
    positive finger_choice least $least_um
    positive finger_choice greatest $greatest_um
    positive finger_choice budget $budget_um
    not_negative finger_choice sheet $sheet_ohm
    not_negative finger_choice contact $contact_ohm
    set step [family finger_step_um]
    if {$least_um > $greatest_um} {
        error "finger_choice: the least finger $least_um um is above the greatest $greatest_um um"
    }
    # every count up to one past the rules' bound
    set last [expr {int(floor($width_um / $least_um + 1e-9)) + 1}]
    set allowed {}
    set least_fingers ""
    for {set n 1} {$n <= $last} {incr n} {
        set wf [expr {ceil($width_um / $n / $step - 1e-6) * $step}]
        set why [finger_bound $n $wf $pitch_um $least_um $greatest_um $budget_um]
        if {$why eq "height"} {
            continue
        }
        if {$least_fingers eq ""} {
            set least_fingers $n
        }
        if {$why eq ""} {
            set rg [gate_resistance $sheet_ohm $wf $n $length_um $contact_ohm 1]
            lappend allowed [list $n $wf $rg]
        }
    }
    if {[llength $allowed] == 0} {
        if {$least_fingers eq ""} {
            error "finger_choice: no finger of $width_um um fits under the height's $greatest_um um"
        }
        error "finger_choice: the height needs $least_fingers fingers a side, and the width budget of $budget_um um holds fewer"
    }
    # least R_G, the fewer fingers on a tie
    set best [lindex [lsort -real -index 2 [lsort -integer -index 0 $allowed]] 0]
    lassign $best n wf rg
    set next [expr {$n + 1}]
    set next_wf [expr {ceil($width_um / $next / $step - 1e-6) * $step}]
    set bound [finger_bound $next $next_wf $pitch_um $least_um $greatest_um $budget_um]
    if {$bound eq ""} {
        set bound resistance
    }
    return [dict create fingers $n finger_width [format %.2f $wf] r_g $rg bound $bound \
                least_fingers $least_fingers]
}

# The bound a count breaks, or "" when it is allowed.
proc ::ectile::sizing::finger_bound {n wf pitch least greatest budget} {
    if {$wf < $least - 1e-9} {
        return rules
    }
    if {$wf > $greatest + 1e-9} {
        return height
    }
    if {2 * $n * $pitch > $budget + 1e-9} {
        return width
    }
    return ""
}
