package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches figures.tcl]
source [file join $root benches chain_eye.tcl]
source [file join $root sizing x1.tcl]
source [file join $root benches drives.tcl]
set cases [file join $root tests cases bench]
set scratch [file join $root build run bench_test]
file mkdir $scratch

proc read_case {name} {
    global cases
    set f [open [file join $cases $name]]
    set text [read $f]
    close $f
    return $text
}

# FIGURE READER
test bench-1.1 {a figure is read} {
    ::ectile::bench::figure [read_case good.out] energy_fj
} 23.947

test bench-1.2 {a missing figure fails} -body {
    ::ectile::bench::figure [read_case good.out] delay_ps
} -returnCodes error -result {bench output has no figure delay_ps}

test bench-1.3 {a failed measure anywhere fails} -body {
    ::ectile::bench::figure [read_case failed.out] energy_fj
} -returnCodes error -match glob -result {bench output holds an error: edge_out*failed!}

test bench-1.4 {a garbled value fails} -body {
    ::ectile::bench::figure [read_case garbled.out] energy_fj
} -returnCodes error -match glob -result {bench figure energy_fj is not a number*}

test bench-1.5 {an ngspice error fails} -body {
    ::ectile::bench::figure [read_case error.out] energy_fj
} -returnCodes error -match glob -result {bench output holds an error*}

test bench-1.6 {one name with two values fails} -body {
    ::ectile::bench::figure "swing_ratio = 0.9\nswing_ratio = 1.1\n" swing_ratio
} -returnCodes error -match glob -result {*different values*}

test bench-1.7 {empty output fails} -body {
    ::ectile::bench::figure "" energy_fj
} -returnCodes error -result {bench output has no figure energy_fj}

# TOLERANCE
test bench-2.1 {just inside 10 % passes, above and below} {
    list [::ectile::bench::within 10.99 10 0.1] [::ectile::bench::within 9.01 10 0.1]
} {1 1}

test bench-2.2 {just past 10 % fails, above and below} {
    list [::ectile::bench::within 11.01 10 0.1] [::ectile::bench::within 8.99 10 0.1]
} {0 0}

test bench-2.3 {a zero reference fails} -body {
    ::ectile::bench::within 1 0 0.1
} -returnCodes error -result {a zero reference cannot be compared}

# ngspice on a deck in its own run folder; returns its output.
proc run_deck {name deck} {
    global root
    set run [file join $root build run $name]
    file mkdir $run
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $run
    set here [pwd]
    cd $run
    set status [catch {exec env PDK=ihp-sg13g2 ngspice -b $deck 2>@1} output]
    cd $here
    if {$status} {
        error "ngspice failed: $output"
    }
    return $output
}

# ENERGY HAND CHECK
# A CML cell draws its tail current whatever the data, so its energy per
# bit is VDD I_T / rate: 1.2 V x 200 uA / 10 Gb/s = 24 fJ at tt.  The bench
# runs on the schematic here; signoff runs it on the extracted cells.
test bench-3.1 {x1_tran energy per bit is VDD I_T over the rate within 10 %} -body {
    set output [run_deck test_x1_tran [file join $root benches x1_tran.sp]]
    set energy [::ectile::bench::figure $output energy_fj]
    set hand [expr {1.2 * [::ectile::sizing::x1 tail_current_ua] * 1e-6 / 10e9 * 1e15}]
    list [format %.1f $hand] [::ectile::bench::within $energy $hand 0.1]
} -result {24.0 1}

# WORSE STATE IN X1_DC
# x1_dc prints each steered figure in both input states and the worse once
# more, for the mismatch statistics.  An offset of 50 mV on A (or on A_N)
# makes the A high (or A low) state steer harder and draw more tail current,
# so the states differ in both orders.
proc all_values {text name} {
    set found {}
    foreach {line value} [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)" $text] {
        lappend found $value
    }
    return $found
}

proc x1_dc_offset {name from to} {
    global root
    set f [open [file join $root benches x1_dc.sp]]
    set text [read $f]
    close $f
    set changed [string map [list ../sizing/ $root/sizing/ ../cdl/ $root/cdl/ $from $to] $text]
    if {[string first $to $changed] < 0} {
        error "the offset matched nothing in x1_dc.sp"
    }
    set deck [file join $::scratch $name.sp]
    set f [open $deck w]
    puts -nonewline $f $changed
    close $f
    return [run_deck $name $deck]
}

# Which printed state is the larger for each figure (first or second), and
# whether the _least and _greatest lines hold the least and the greatest.
proc worse_state {output} {
    set result {}
    foreach {name least greatest} {
        tail_ratio tail_ratio_least tail_ratio_greatest
        steer_pct steer_pct_least {}
        swing_ratio swing_ratio_least swing_ratio_greatest
    } {
        lassign [all_values $output $name] first second
        lappend result $name [expr {$first > $second ? "first" : $first < $second ? "second" : "equal"}]
        set sorted [lsort -real [list $first $second]]
        lappend result [expr {[::ectile::bench::figure $output $least] == [lindex $sorted 0]}]
        if {$greatest ne {}} {
            lappend result [expr {[::ectile::bench::figure $output $greatest] == [lindex $sorted 1]}]
        }
    }
    return $result
}

set a_source {ba a 0 v = {vdd - x1_swing / 2} + {x1_swing / 2} * v(frac)}
set a_n_source {ban a_n 0 v = {vdd - x1_swing / 2} - {x1_swing / 2} * v(frac)}

# In x1_dc the A high state is printed first, and swing_ratio prints Y then Y_N.
test bench-4.1 {x1_dc picks the worse state with A high the stronger} -body {
    worse_state [x1_dc_offset test_x1_dc_a $a_source "$a_source + 0.05"]
} -result {tail_ratio first 1 1 steer_pct first 1 swing_ratio second 1 1}

test bench-4.2 {x1_dc picks the worse state with A low the stronger} -body {
    worse_state [x1_dc_offset test_x1_dc_a_n $a_n_source "$a_n_source + 0.05"]
} -result {tail_ratio second 1 1 steer_pct second 1 swing_ratio first 1 1}

# CHAIN EYE
# The case: a 1 ps grid, three bits of 4 ps from 4 ps.  Cell 2 has its best
# phase at 2 ps (0.95), cell 4 ties at 1 and 2 ps (0.45 over 0.5, exactly
# 0.9), and cell 8 just misses 0.9 (0.719992 over 0.8).
proc chain_case {name {map {}}} {
    global cases
    set text [read_case $name]
    if {[llength $map] == 0} {
        return $text
    }
    set changed [string map $map $text]
    if {$changed eq $text} {
        error "edit $map matched nothing in $name"
    }
    return $changed
}

proc chain_folder {name {eye_map {}} {pattern_map {}}} {
    global scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    foreach {file map} [list chain_eye.txt $eye_map chain_pattern.txt $pattern_map] {
        set f [open [file join $folder $file] w]
        puts -nonewline $f [chain_case $file $map]
        close $f
    }
    return $folder
}

test bench-5.1 {the eye of each cell at its best phase over its DC swing} {
    ::ectile::chain_eye::report [chain_folder good]
} {eye_ratio_2 = 0.95
eye_phase_2_ps = 2
dc_swing_2_v = 1
eye_ratio_4 = 0.9
eye_phase_4_ps = 1
dc_swing_4_v = 0.5
eye_ratio_8 = 0.89999
eye_phase_8_ps = 1
dc_swing_8_v = 0.8}

test bench-5.2 {an eye just under 0.9 is printed under 0.9} {
    set eye [::ectile::bench::figure [::ectile::chain_eye::report [chain_folder good]] eye_ratio_8]
    expr {$eye < 0.9}
} 1

# Grid of 1 s: two bits of 2 s from 2 s, so points 2 to 5 are sampled.
set two_bits {start 2 period 2 bits 2}
test bench-5.3 {the least bit is taken, first or last} {
    list [::ectile::chain_eye::eye {0 1 2 3 4 5} {1 1 0.1 0.5 -0.2 -0.8} $two_bits] \
        [::ectile::chain_eye::eye {0 1 2 3 4 5} {1 1 0.1 0.8 -0.2 -0.5} $two_bits]
} {{0.5 1 1} {0.5 1 1}}

test bench-5.4 {the greatest phase is taken, first or last} {
    list [::ectile::chain_eye::eye {0 1 2 3 4 5} {-1 1 0.7 0.6 -0.8 0.6} $two_bits] \
        [::ectile::chain_eye::eye {0 1 2 3 4 5} {-1 1 0.6 0.7 -0.6 0.8} $two_bits]
} {{0.7 0 1} {0.7 1 1}}

test bench-5.5 {data that end one point before the last sample fail} -body {
    ::ectile::chain_eye::eye {0 1 2 3 4} {1 1 0.1 0.5 -0.2} $two_bits
} -returnCodes error -result {chain_eye: the data end at point 4, before the last sample at 5}

test bench-5.6 {a missing data file fails} -body {
    set folder [chain_folder missing]
    file delete [file join $folder chain_eye.txt]
    ::ectile::chain_eye::report $folder
} -returnCodes error -match glob -result {chain_eye: */chain_eye.txt is missing}

test bench-5.7 {a garbled number fails} -body {
    ::ectile::chain_eye::report [chain_folder garbled {9.5000000e-01 9.5x000000e-01}]
} -returnCodes error -result {chain_eye: line 12: '-9.5x000000e-01' is no number}

test bench-5.8 {a missing cell column fails} -body {
    ::ectile::chain_eye::report [chain_folder no_eye8 {eye8 eye9}]
} -returnCodes error -result {chain_eye: chain_eye.txt has no column eye8}

test bench-5.9 {a short row fails} -body {
    ::ectile::chain_eye::report [chain_folder short {" 6.0000000e-01 \n" " \n"}]
} -returnCodes error -result {chain_eye: line 17 has 3 fields, not 4}

test bench-5.10 {a point off the grid fails} -body {
    ::ectile::chain_eye::report [chain_folder off_grid {1.1000000e-11 1.1020000e-11}]
} -returnCodes error -result {chain_eye: point 11 at 1.1020000e-11 is off the grid of 1e-12}

test bench-5.11 {a pattern start off the grid fails} -body {
    ::ectile::chain_eye::report [chain_folder off_start {} {"start = 4E-12" "start = 4.5E-12"}]
} -returnCodes error -result {chain_eye: the pattern start 4.5E-12 is not a whole number of grid steps of 1e-12}

test bench-5.12 {a missing pattern figure fails} -body {
    ::ectile::chain_eye::report [chain_folder no_bits {} {bits linecount}]
} -returnCodes error -result {bench output has no figure bits}

test bench-5.13 {a failed pattern line fails} -body {
    ::ectile::chain_eye::report [chain_folder failed_start {} {"start = 4E-12" "start failed"}]
} -returnCodes error -match glob -result {bench output holds an error: start failed*}

test bench-5.14 {a zero DC swing fails} -body {
    ::ectile::chain_eye::eye {0 1 2 3 4 5} {0 1 0.1 0.5 -0.2 -0.8} $two_bits
} -returnCodes error -result {chain_eye: the DC swing at time zero is zero}

test bench-5.15 {the post step prints the figures and exits 0} -body {
    exec tclsh [file join $root benches chain_eye.tcl] [chain_folder command]
} -match glob -result {eye_ratio_2 = 0.95*eye_ratio_8 = 0.89999*}

test bench-5.16 {the post step exits non-zero on a missing folder} -body {
    set status [catch {exec tclsh [file join $root benches chain_eye.tcl] [file join $scratch nowhere]} output]
    list $status $output
} -match glob -result {1 {chain_eye: */chain_pattern.txt is missing*}}

# DRIVE BENCHES
# The case LEF gives Metal2 the greater R (0.6 ohm/um) and Metal3 the
# greater C (0.102 fF/um), and Via2 25 ohm.
proc tech_case {{map {}}} {
    set text [read_case tech.lef]
    if {[llength $map] == 0} {
        return $text
    }
    set changed [string map $map $text]
    if {$changed eq $text} {
        error "edit $map matched nothing in tech.lef"
    }
    return $changed
}

test bench-6.1 {the committed drive decks equal a fresh run} {
    set differ {}
    dict for {name text} [::ectile::drives::decks] {
        set path [file join $root benches $name]
        if {![file isfile $path]} {
            lappend differ $name
            continue
        }
        set f [open $path]
        set committed [read $f]
        close $f
        if {$committed ne $text} {
            lappend differ $name
        }
    }
    list [lsort [dict keys [::ectile::drives::decks]]] $differ
} {{x2_dc.sp x2_tran.sp x4_dc.sp x4_tran.sp x8_dc.sp x8_tran.sp} {}}

test bench-6.2 {R and C per um of a layer at its width} {
    ::ectile::drives::layer_rc [tech_case] Metal2
} {width_um 0.20 r_ohm_um 0.6 c_ff_um 0.084}

test bench-6.3 {the wire takes the greater R and the greater C, in either layer order} {
    list [::ectile::drives::wire_rc [tech_case]] \
        [::ectile::drives::wire_rc [tech_case {Metal2 Metal3 Metal3 Metal2}]]
} {{r_ohm_um 0.6 c_ff_um 0.102 width_um 0.2} {r_ohm_um 0.6 c_ff_um 0.102 width_um 0.2}}

test bench-6.4 {an X2's wire runs half its width, then one X1 a load} {
    set wire [::ectile::drives::wire 2 [tech_case] 14.4 7.2]
    list [dict get $wire sections] [dict get $wire length_um] [dict get $wire cut_ohm]
} {{7.2 7.2 7.2} 21.6 25}

test bench-6.5 {each load is tapped at its X1's far edge, and the wire sums to its length} {
    set wire [::ectile::drives::wire 2 [tech_case] 14.4 7.2]
    set lines [::ectile::drives::wire_lines $wire y]
    set r 0
    set c 0
    foreach line $lines {
        lassign $line name from to value
        if {[string match ry_cut* $name]} continue
        if {[string match r* $name]} {
            set r [expr {$r + $value}]
        } else {
            set c [expr {$c + [string trimright $value f]}]
        }
    }
    list [lsearch -all -inline -glob $lines ry_cut*] [format %.3f $r] [format %.3f $c]
} {{{ry_cut0 y y_w0 25} {ry_cut1 y_w2 y_1 25} {ry_cut2 y_w3 y_2 25}} 12.960 2.203}

test bench-6.6 {a missing statement fails} -body {
    ::ectile::drives::layer_rc [tech_case {"EDGECAPACITANCE 5.0E-05 ;" ""}] Metal3
} -returnCodes error -result {drives: LAYER Metal3 has 0 'EDGECAPACITANCE' statements, not one}

test bench-6.7 {a statement given twice fails} -body {
    ::ectile::drives::layer_rc [tech_case {"RESISTANCE RPERSQ 0.10 ;" "RESISTANCE RPERSQ 0.10 ;\n  RESISTANCE RPERSQ 0.11 ;"}] Metal3
} -returnCodes error -result {drives: LAYER Metal3 has 2 'RESISTANCE RPERSQ' statements, not one}

test bench-6.8 {a garbled value fails} -body {
    ::ectile::drives::layer_rc [tech_case {"CPERSQDIST 1.0E-05" "CPERSQDIST 1.0F-05"}] Metal3
} -returnCodes error -result {drives: LAYER Metal3 'CAPACITANCE CPERSQDIST' is '1.0F-05', not a positive number}

test bench-6.9 {a zero value fails} -body {
    ::ectile::drives::layer_rc [tech_case {"WIDTH 0.20 ;\n  RESISTANCE RPERSQ 0.10" "WIDTH 0 ;\n  RESISTANCE RPERSQ 0.10"}] Metal3
} -returnCodes error -result {drives: LAYER Metal3 'WIDTH' is '0', not a positive number}

test bench-6.10 {a missing layer fails} -body {
    ::ectile::drives::wire_rc [tech_case {"LAYER Metal3" "LAYER Metal4" "END Metal3" "END Metal4"}]
} -returnCodes error -result {drives: the technology LEF has no LAYER Metal3}

test bench-6.11 {a layer without its END fails} -body {
    ::ectile::drives::cut_ohm [tech_case {"END Via2" ""}] Via2
} -returnCodes error -result {drives: LAYER Via2 has no END}

test bench-6.12 {a cell LEF without SIZE fails} -body {
    ::ectile::drives::cell_width "MACRO ectile_cmlbuf_2\n  CLASS CORE ;\nEND ectile_cmlbuf_2\n" ectile_cmlbuf_2
} -returnCodes error -result {drives: the LEF of ectile_cmlbuf_2 has no SIZE}

test bench-6.13 {a drive without a committed LEF fails} -body {
    ::ectile::drives::kit_wire 3
} -returnCodes error -match glob -result {drives: */lef/ectile_cmlbuf_3.lef is missing}

test bench-6.14 {without PDK_ROOT the generator fails} -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    catch {::ectile::drives::decks} result
    set ::env(PDK_ROOT) $saved
    set result
} -result {drives: PDK_ROOT is not set, so the kit's technology LEF cannot be read}

# Each DC deck on the schematic prints every figure its rows read, with
# the tail current near n times the X1's.  signoff runs them extracted.
foreach {n number} {2 15 4 16 8 17} {
    test bench-6.$number "x${n}_dc runs on the schematic and prints its figures" -body {
        set output [run_deck test_x${n}_dc [file join $root benches x${n}_dc.sp]]
        set found {}
        foreach name {swing_ratio steer_pct tail_ratio tail_ratio_balance} {
            lappend found $name [llength [all_values $output $name]]
        }
        foreach value [all_values $output tail_ratio] {
            lappend found [::ectile::bench::within $value 1 0.15]
        }
        set found
    } -result {swing_ratio 2 steer_pct 2 tail_ratio 2 tail_ratio_balance 1 1 1}
}

cleanupTests
