# X1 UNIT CHOICE
# The study figures behind each number are in doc/device-study.md, from the
# decks of study/ (make study).
#
#   tail_current_ua       unit tail current I_T
#   stated_swing_v        single-ended swing S; R_L = S / I_T
#   pair_density_ua_um    J_op, inside the stack budget at ss (study/stack.txt)
#   tail_fingers          tail fingers; bias_fingers of the same unit finger
#                         make the bias diode, so the mirror ratio is their ratio
#   bias_resistor_length  the bias cell's series and filter rppd, 0.5 um wide
#   load_sheet_ohm        rppd sheet resistance at res_typ; the stated swing
#                         holds at tt, and rises with res_wcs at ss
#   load_head_ohm_um      rppd head resistance per end, times width (rzspec)
#   load_width_offset_um  width the kit's rppd model adds to the body

source [file join [file dirname [file normalize [info script]]] equations.tcl]

namespace eval ::ectile::sizing {
    variable x1 [dict create \
        tail_current_ua 200 \
        stated_swing_v 0.37 \
        pair_density_ua_um 70 \
        pair_fingers 2 \
        pair_length 0.13 \
        tail_fingers 10 \
        tail_finger_width 4.05 \
        tail_length 0.3 \
        bias_fingers 5 \
        bias_resistor_length 1.5 \
        load_width 0.5 \
        load_sheet_ohm 260.0 \
        load_head_ohm_um 35.0 \
        load_width_offset_um 0.012]
}

# DERIVED SIZES
proc ::ectile::sizing::derived {key} {
    variable x1
    set it [dict get $x1 tail_current_ua]
    switch -- $key {
        pair_finger_width {
            # Eq. 4, each finger rounded up to 10 nm, the kit's finger step,
            # so the density stays at or below J_op.
            set w [expr {[pair_width $it [dict get $x1 pair_density_ua_um]] / [dict get $x1 pair_fingers]}]
            return [format %.2f [expr {ceil($w * 100.0 - 1e-6) / 100.0}]]
        }
        pair_width {
            return [format %.2f [expr {[derived pair_finger_width] * [dict get $x1 pair_fingers]}]]
        }
        tail_width {
            return [format %.2f [expr {[dict get $x1 tail_finger_width] * [dict get $x1 tail_fingers]}]]
        }
        bias_width {
            return [format %.2f [expr {[dict get $x1 tail_finger_width] * [dict get $x1 bias_fingers]}]]
        }
        mirror_ratio {
            return [expr {double([dict get $x1 tail_fingers]) / [dict get $x1 bias_fingers]}]
        }
        load_ohm {
            return [format %.1f [load_resistance [dict get $x1 stated_swing_v] $it]]
        }
        load_length {
            # rounded to 10 nm
            set l [rppd_length [derived load_ohm] [dict get $x1 load_width] [dict get $x1 load_sheet_ohm] \
                       [dict get $x1 load_head_ohm_um] [dict get $x1 load_width_offset_um]]
            return [format %.2f [expr {round($l * 100.0) / 100.0}]]
        }
        iref_ua {
            return [format %.3f [expr {$it / [derived mirror_ratio]}]]
        }
    }
    error "sizing: X1 has no $key"
}

proc ::ectile::sizing::x1 {key} {
    variable x1
    if {[dict exists $x1 $key]} {
        return [dict get $x1 $key]
    }
    return [derived $key]
}
