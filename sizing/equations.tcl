# SIZING EQUATIONS
# From "A 2.5-V 45-Gb/s Decision Circuit Using SiGe BiCMOS Logic",
# Section II (eqs. 2 to 4), and the rppd and energy relations used with them.

namespace eval ::ectile::sizing {}

# INPUT CHECKS
proc ::ectile::sizing::number {proc name value} {
    # Inf less Inf is an error in expr, so this also turns away Inf and NaN.
    if {![string is double -strict $value] ||
        [catch {expr {double($value) - double($value)}} zero] || $zero != 0} {
        error "$proc: $name \"$value\" is not a number"
    }
    return $value
}

proc ::ectile::sizing::positive {proc name value} {
    if {[number $proc $name $value] <= 0} {
        error "$proc: $name $value must be above zero"
    }
    return $value
}

proc ::ectile::sizing::not_negative {proc name value} {
    if {[number $proc $name $value] < 0} {
        error "$proc: $name $value must not be negative"
    }
    return $value
}

proc ::ectile::sizing::count {proc name value} {
    if {![string is integer -strict $value]} {
        error "$proc: $name \"$value\" is not a whole count"
    }
    if {$value < 1} {
        error "$proc: $name $value must be at least 1"
    }
    return $value
}

# EQ. 4 PAIR WIDTH
# current_ua uA, density_ua_um uA/um; returns W_G = I_T / J in um.
proc ::ectile::sizing::pair_width {current_ua density_ua_um} {
    positive pair_width current $current_ua
    positive pair_width density $density_ua_um
    return [expr {double($current_ua) / $density_ua_um}]
}

# LOAD RESISTANCE
# swing_v V, current_ua uA; returns R_L = dV / I_T in ohm.
proc ::ectile::sizing::load_resistance {swing_v current_ua} {
    positive load_resistance swing $swing_v
    positive load_resistance current $current_ua
    return [expr {double($swing_v) / ($current_ua * 1e-6)}]
}

# RPPD LENGTH
# resistance_ohm ohm, width_um um, sheet_ohm ohm/sq, head_ohm_um ohm um
# per end, offset_um the body's width gain in the kit's model (subcircuit
# and model each add 6 nm); returns l in um from
# R = rsh l / (w + offset) + 2 rz / w.
proc ::ectile::sizing::rppd_length {resistance_ohm width_um sheet_ohm head_ohm_um offset_um} {
    positive rppd_length resistance $resistance_ohm
    positive rppd_length width $width_um
    positive rppd_length sheet $sheet_ohm
    not_negative rppd_length head $head_ohm_um
    not_negative rppd_length offset $offset_um
    set heads [expr {2.0 * $head_ohm_um / $width_um}]
    if {$resistance_ohm <= $heads} {
        error "rppd_length: $resistance_ohm ohm is not above the two heads, $heads ohm at width $width_um um"
    }
    return [expr {($resistance_ohm - $heads) * ($width_um + $offset_um) / $sheet_ohm}]
}

# EQ. 3 GATE RESISTANCE
# rho_poly ohm/sq, finger_width and length in the same unit, r_contact ohm
# per contact; gate contacted on one side. Returns R_G in ohm.
proc ::ectile::sizing::gate_resistance {rho_poly finger_width fingers length r_contact contacts_per_finger} {
    not_negative gate_resistance rho_poly $rho_poly
    positive gate_resistance finger_width $finger_width
    count gate_resistance fingers $fingers
    positive gate_resistance length $length
    not_negative gate_resistance r_contact $r_contact
    count gate_resistance contacts_per_finger $contacts_per_finger
    set poly [expr {double($rho_poly) * $finger_width / (3.0 * $fingers * $length)}]
    set contacts [expr {double($r_contact) / ($contacts_per_finger * $fingers)}]
    return [expr {$poly + $contacts}]
}

# EQ. 2 STAGE DELAY
# SI units: swing V, current A, capacitances F, r_g and r_l ohm, k and a_v
# plain numbers (a_v is the signed gain, negative for an inverter).
# Returns tau_MOS in s.
proc ::ectile::sizing::stage_delay {swing current c_gd c_db c_int c_gs k r_g r_l a_v} {
    positive stage_delay swing $swing
    positive stage_delay current $current
    foreach name {c_gd c_db c_int c_gs k r_g} {
        not_negative stage_delay $name [set $name]
    }
    positive stage_delay r_l $r_l
    number stage_delay a_v $a_v
    set output [expr {double($swing) * ($c_gd + $c_db + $c_int) / $current}]
    set input [expr {($k + double($r_g) / $r_l) * $swing * ($c_gs + (1.0 - $a_v) * $c_gd) / $current}]
    return [expr {$output + $input}]
}

# ENERGY PER BIT
# vdd V, current A (mean supply current), rate bit/s; returns J.
proc ::ectile::sizing::energy_per_bit {vdd current rate} {
    positive energy_per_bit vdd $vdd
    positive energy_per_bit current $current
    positive energy_per_bit rate $rate
    return [expr {double($vdd) * $current / $rate}]
}
