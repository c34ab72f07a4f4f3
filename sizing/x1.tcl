# X1 UNIT CHOICE
# Provisional, from the operating point of study/x1_op.sp at ss
# (study/x1_op.txt).  The device study of Release 1b resizes it.

namespace eval ::ectile::sizing {
    variable x1 [dict create \
        tail_current_ua 100 \
        stated_swing_v 0.3 \
        mirror_ratio 1 \
        pair_fingers 2 \
        pair_finger_width 2.0 \
        pair_length 0.13 \
        tail_fingers 4 \
        tail_finger_width 2.0 \
        tail_length 0.5 \
        load_width 0.5 \
        load_length 5.0]
}

proc ::ectile::sizing::x1 {key} {
    variable x1
    if {![dict exists $x1 $key]} {
        error "sizing: X1 has no $key"
    }
    return [dict get $x1 $key]
}
