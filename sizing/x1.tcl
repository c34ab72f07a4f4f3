# X1 UNIT CHOICE
# The study figures behind each number are in doc/device-study.md, from the
# decks of study/ (make study).
#
#   tail_current_ua       unit tail current I_T, set by the swing replica
#   stated_swing_v        single-ended swing S at res_typ; R_L = S / I_T
#   pair_density_ua_um    J_op, inside the balance stack budget at ss
#   tail_fingers          tail fingers of tail_finger_width at tail_length;
#                         the replica's tail copy has replica_tail_fingers
#   load_segments         each load is this many rppd in series, folded so
#                         that both of its ends lie under VDD
#   load_sheet_ohm        rppd sheet resistance at res_typ; the swing tracks
#                         it, since the reference is an rppd too
#   load_head_ohm_um      rppd head resistance per end, times width (rzspec)
#   load_width_offset_um  width the kit's rppd model adds to the body
#
# BIAS CELL (ectile_bias, a swing replica)
#   iref_ua               current into the IREF pin
#   reference_loads       loads in series that IREF's copy drops S across;
#                         the tail current is IREF times this ratio
#   replica_share         the replica is this share of the X1: its pair and
#                         tail 1/share as wide, its load share loads long
#   mirror_*              IREF diode and its copies, one unit device
#   amp_*                 nMOS pair of the amplifier and its rppd load
#   amp_tail_*            the amplifier's tail, a mirror unit beside an rppd
#   decap_*               nMOS gate capacitor from VBN to VSS

source [file join [file dirname [file normalize [info script]]] equations.tcl]

namespace eval ::ectile::sizing {
    variable x1 [dict create \
        tail_current_ua 200 \
        stated_swing_v 0.42 \
        pair_density_ua_um 85 \
        pair_fingers 2 \
        pair_length 0.13 \
        tail_fingers 8 \
        tail_finger_width 2.5 \
        tail_length 0.3 \
        load_width 0.5 \
        load_segments 2 \
        load_sheet_ohm 260.0 \
        load_head_ohm_um 35.0 \
        load_width_offset_um 0.012]
    variable bias [dict create \
        iref_ua 50 \
        reference_loads 4 \
        replica_share 4 \
        mirror_finger_width 2.0 \
        mirror_length 1.0 \
        mirror_fingers 2 \
        amp_finger_width 2.0 \
        amp_length 0.5 \
        amp_fingers 2 \
        amp_load_segments 8 \
        amp_load_segment_length 4.26 \
        amp_tail_mirror_fingers 2 \
        amp_tail_segments 2 \
        amp_tail_segment_length 3.86 \
        decap_width 2.0 \
        decap_length 2.0]
}

# DERIVED SIZES
proc ::ectile::sizing::derived {key} {
    variable x1
    variable bias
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
        tail_ratio {
            # I_T / IREF, the ratio of the reference to one load
            return [dict get $bias reference_loads]
        }
        iref_ua {
            return [dict get $bias iref_ua]
        }
        load_ohm {
            return [format %.1f [load_resistance [dict get $x1 stated_swing_v] $it]]
        }
        load_length {
            # one segment, rounded to 10 nm; every segment carries two heads
            set segments [dict get $x1 load_segments]
            set l [rppd_length [expr {[derived load_ohm] / $segments}] [dict get $x1 load_width] \
                       [dict get $x1 load_sheet_ohm] [dict get $x1 load_head_ohm_um] \
                       [dict get $x1 load_width_offset_um]]
            return [format %.2f [expr {round($l * 100.0) / 100.0}]]
        }
        replica_tail_fingers {
            # the tail's unit finger, a share of the count
            set fingers [dict get $x1 tail_fingers]
            set share [dict get $bias replica_share]
            if {$fingers % $share} {
                error "sizing: $fingers tail fingers do not split into a replica of 1/$share"
            }
            return [expr {$fingers / $share}]
        }
        replica_pair_width {
            # one finger a side at the pair's density, rounded to 10 nm
            set w [expr {[derived pair_width] / [dict get $bias replica_share]}]
            return [format %.2f [expr {round($w * 100.0) / 100.0}]]
        }
        replica_loads {
            return [dict get $bias replica_share]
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

proc ::ectile::sizing::bias {key} {
    variable bias
    if {[dict exists $bias $key]} {
        return [dict get $bias $key]
    }
    return [derived $key]
}
