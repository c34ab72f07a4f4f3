package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root sizing x1.tcl]
source [file join $root sizing equations.tcl]
namespace path ::ectile::sizing

set scratch [makeDirectory sizing_scratch]

# Within 1 %, so a factor of 2 anywhere fails.
proc Near {expected actual} {
    if {![string is double -strict $expected] || ![string is double -strict $actual]} {
        return 0
    }
    return [expr {abs($actual - $expected) <= 0.01 * abs($expected)}]
}
customMatch near Near

# EQ. 4 PAIR WIDTH
# 200 uA / 45 uA/um = 4.444 um
test sizing-1.1 {pair width at a hand point} -body {
    pair_width 200 45
} -match near -result 4.444

test sizing-1.2 {a word for the current fails} -body {
    pair_width two 45
} -returnCodes error -result {pair_width: current "two" is not a number}

test sizing-1.3 {an empty density fails} -body {
    pair_width 200 {}
} -returnCodes error -result {pair_width: density "" is not a number}

test sizing-1.4 {a zero current fails} -body {
    pair_width 0 45
} -returnCodes error -result {pair_width: current 0 must be above zero}

test sizing-1.5 {a negative density fails} -body {
    pair_width 200 -45
} -returnCodes error -result {pair_width: density -45 must be above zero}

# LOAD RESISTANCE
# 0.35 V / 200e-6 A = 1750 ohm
test sizing-2.1 {load resistance at a hand point} -body {
    load_resistance 0.35 200
} -match near -result 1750

test sizing-2.2 {a word for the swing fails} -body {
    load_resistance swing 200
} -returnCodes error -result {load_resistance: swing "swing" is not a number}

test sizing-2.3 {a negative current fails} -body {
    load_resistance 0.35 -200
} -returnCodes error -result {load_resistance: current -200 must be above zero}

# RPPD LENGTH
# heads 2 * 35 / 0.5 = 140 ohm, body 1750 - 140 = 1610 ohm,
# l = 1610 * (0.5 + 0.012) / 260 = 3.1704 um
test sizing-3.1 {rppd length at a hand point} -body {
    rppd_length 1750 0.5 260 35 0.012
} -match near -result 3.1704

# 141 ohm is 1 ohm past the heads: l = 1 * 0.512 / 260 = 0.001969 um
test sizing-3.2 {one ohm past the heads} -body {
    rppd_length 141 0.5 260 35 0.012
} -match near -result 0.001969

test sizing-3.3 {a resistance equal to the heads fails} -body {
    rppd_length 140 0.5 260 35 0.012
} -returnCodes error -match glob -result {rppd_length: 140 ohm is not above the two heads*}

test sizing-3.4 {a zero width fails} -body {
    rppd_length 1750 0 260 35 0.012
} -returnCodes error -result {rppd_length: width 0 must be above zero}

test sizing-3.5 {an empty sheet resistance fails} -body {
    rppd_length 1750 0.5 {} 35 0.012
} -returnCodes error -result {rppd_length: sheet "" is not a number}

# EQ. 3 GATE RESISTANCE
# rho 10 ohm/sq, W_F 2 um, L 0.13 um, R_CONT 20 ohm, 2 contacts per finger
# N_F 1: 10 * 2 / (3 * 1 * 0.13) = 51.28, 20 / (2 * 1) = 10, sum 61.28 ohm
# N_F 2: 25.64 + 5 = 30.64 ohm
test sizing-4.1 {gate resistance at a hand point, one finger} -body {
    gate_resistance 10 2 1 0.13 20 2
} -match near -result 61.28

test sizing-4.2 {gate resistance at a hand point, two fingers} -body {
    gate_resistance 10 2 2 0.13 20 2
} -match near -result 30.64

# Each term alone, N_F 1 against 2 and 2 against 1: the finger count
# divides the poly and the contact term alike.
test sizing-4.3 {finger count divides the poly term} -body {
    list [expr {[gate_resistance 10 2 1 0.13 0 2] / [gate_resistance 10 2 2 0.13 0 2]}] \
        [expr {[gate_resistance 10 2 2 0.13 0 2] / [gate_resistance 10 2 1 0.13 0 2]}]
} -result {2.0 0.5}

test sizing-4.4 {finger count divides the contact term} -body {
    list [expr {[gate_resistance 0 2 1 0.13 20 2] / [gate_resistance 0 2 2 0.13 20 2]}] \
        [expr {[gate_resistance 0 2 2 0.13 20 2] / [gate_resistance 0 2 1 0.13 20 2]}]
} -result {2.0 0.5}

test sizing-4.5 {a word for the finger width fails} -body {
    gate_resistance 10 wide 1 0.13 20 2
} -returnCodes error -result {gate_resistance: finger_width "wide" is not a number}

test sizing-4.6 {zero fingers fails} -body {
    gate_resistance 10 2 0 0.13 20 2
} -returnCodes error -result {gate_resistance: fingers 0 must be at least 1}

test sizing-4.7 {a fractional finger count fails} -body {
    gate_resistance 10 2 1.5 0.13 20 2
} -returnCodes error -result {gate_resistance: fingers "1.5" is not a whole count}

test sizing-4.8 {zero contacts per finger fails} -body {
    gate_resistance 10 2 1 0.13 20 0
} -returnCodes error -result {gate_resistance: contacts_per_finger 0 must be at least 1}

test sizing-4.9 {a negative length fails} -body {
    gate_resistance 10 2 1 -0.13 20 2
} -returnCodes error -result {gate_resistance: length -0.13 must be above zero}

# EQ. 2 STAGE DELAY
# dV 0.35 V, I_T 200e-6 A, C_GD 1 fF, C_DB 3 fF, C_INT 2 fF, C_GS 4 fF,
# k 1, R_G 175 ohm, R_L 1750 ohm, A_V -3
# output 0.35 * 6e-15 / 200e-6 = 10.5 ps
# input (1 + 175 / 1750) * 0.35 * (4e-15 + 4 * 1e-15) / 200e-6 = 1.1 * 14 ps = 15.4 ps
# sum 25.9 ps
test sizing-5.1 {stage delay at a hand point} -body {
    stage_delay 0.35 200e-6 1e-15 3e-15 2e-15 4e-15 1 175 1750 -3
} -match near -result 25.9e-12

test sizing-5.2 {a SPICE suffix is garbled input} -body {
    stage_delay 0.35 200e-6 1f 3e-15 2e-15 4e-15 1 175 1750 -3
} -returnCodes error -result {stage_delay: c_gd "1f" is not a number}

test sizing-5.3 {an empty gain fails} -body {
    stage_delay 0.35 200e-6 1e-15 3e-15 2e-15 4e-15 1 175 1750 {}
} -returnCodes error -result {stage_delay: a_v "" is not a number}

test sizing-5.4 {a zero current fails} -body {
    stage_delay 0.35 0 1e-15 3e-15 2e-15 4e-15 1 175 1750 -3
} -returnCodes error -result {stage_delay: current 0 must be above zero}

test sizing-5.5 {a negative capacitance fails} -body {
    stage_delay 0.35 200e-6 1e-15 -3e-15 2e-15 4e-15 1 175 1750 -3
} -returnCodes error -result {stage_delay: c_db -3e-15 must not be negative}

# ENERGY PER BIT
# 1.2 V * 1e-3 A / 10e9 bit/s = 0.12 pJ
test sizing-6.1 {energy per bit at a hand point} -body {
    energy_per_bit 1.2 1e-3 10e9
} -match near -result 0.12e-12

test sizing-6.2 {a word for the rate fails} -body {
    energy_per_bit 1.2 1e-3 fast
} -returnCodes error -result {energy_per_bit: rate "fast" is not a number}

test sizing-6.3 {a zero current fails} -body {
    energy_per_bit 1.2 0 10e9
} -returnCodes error -result {energy_per_bit: current 0 must be above zero}

test sizing-6.4 {a negative rate fails} -body {
    energy_per_bit 1.2 1e-3 -10e9
} -returnCodes error -result {energy_per_bit: rate -10e9 must be above zero}

# X1 AGAINST THE EQUATIONS
set s ::ectile::sizing::x1

test sizing-7.1 {X1 pair width is eq. 4 within one 10 nm step per finger} -body {
    set exact [pair_width [$s tail_current_ua] [$s pair_density_ua_um]]
    expr {abs([$s pair_width] - $exact) <= 0.01 * [$s pair_fingers] + 1e-9}
} -result 1

test sizing-7.2 {X1 load segment length is an equal share of load_resistance through rppd_length} -body {
    set ohm [load_resistance [$s stated_swing_v] [$s tail_current_ua]]
    set segments [$s load_segments]
    set exact [rppd_length [expr {$ohm / $segments}] [$s load_width] [$s load_sheet_ohm] \
                   [$s load_head_ohm_um] [$s load_width_offset_um]]
    expr {abs([$s load_length] - $exact) <= 0.005 + 1e-9}
} -result 1

test sizing-7.5 {the segments in series, each with its two heads, give the load} -body {
    set heads [expr {2.0 * [$s load_head_ohm_um] / [$s load_width]}]
    set one [expr {[$s load_sheet_ohm] * [$s load_length] / ([$s load_width] + [$s load_width_offset_um]) + $heads}]
    set total [expr {[$s load_segments] * $one}]
    expr {abs($total - [$s load_ohm]) <= 0.01 * [$s load_ohm]}
} -result 1

test sizing-7.3 {X1 load ohm is load_resistance} -body {
    $s load_ohm
} -match near -result [load_resistance [$s stated_swing_v] [$s tail_current_ua]]

# The committed .param file must be what the generator writes now.
proc ReadText {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

test sizing-7.4 {sizing/x1_params.spi is what spice_params.tcl writes} -body {
    set fresh [file join $scratch x1_params.spi]
    exec [info nameofexecutable] [file join $root sizing spice_params.tcl] $fresh
    expr {[ReadText $fresh] eq [ReadText [file join $root sizing x1_params.spi]]}
} -result 1

cleanupTests
