package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tech rules.tcl]
source [file join $root tech template.tcl]
source [file join $root sizing drives.tcl]
foreach part {draw nmos res} {
    source [file join $root layout $part.tcl]
}
source [file join $root layout cells ectile_cmlbuf.tcl]
source [file join $root tech invariants.tcl]
source [file join $root sizing cells.tcl]
::ectile::rules::load
::ectile::template::build
namespace path ::ectile::sizing

set scratch [makeDirectory family_scratch]

proc Near {expected actual} {
    if {![string is double -strict $expected] || ![string is double -strict $actual]} {
        return 0
    }
    return [expr {abs($actual - $expected) <= 0.01 * abs($expected)}]
}
customMatch near Near

proc Pick {choice} {
    return [list [dict get $choice fingers] [dict get $choice finger_width] [dict get $choice bound]]
}

# FINGER CHOICE
# The X1's side, 2.353 um at pitch 0.51 um, fits two fingers in 2.32 um.
test family-1.1 {the X1 side at its own budget takes two fingers, bound by width} -body {
    Pick [finger_choice 2.353 0.13 0.51 0.30 1.85 2.32]
} -result {2 1.18 width}

# 1.5 um: two fingers of 0.75 span 2.04 um.
test family-1.2 {a budget at the span of two fingers takes two} -body {
    Pick [finger_choice 1.5 0.13 0.51 0.30 1.85 2.04]
} -result {2 0.75 width}

test family-1.3 {a budget just under it takes one} -body {
    Pick [finger_choice 1.5 0.13 0.51 0.30 1.85 2.039]
} -result {1 1.50 width}

# 0.9 um: three fingers of 0.30 meet the least finger, four would not.
test family-1.4 {with room to spare the rules stop the count} -body {
    Pick [finger_choice 0.9 0.13 0.51 0.30 1.85 100]
} -result {3 0.30 rules}

test family-1.5 {a least finger just above the third's width takes two} -body {
    Pick [finger_choice 0.9 0.13 0.51 0.301 1.85 100]
} -result {2 0.45 rules}

# 2.0 um under a greatest finger of 1.0 needs two; just under it, three.
test family-1.6 {the height sets the least count} -body {
    dict get [finger_choice 2.0 0.13 0.51 0.30 1.0 100] least_fingers
} -result 2

test family-1.7 {a greatest finger just under half the width needs three} -body {
    dict get [finger_choice 2.0 0.13 0.51 0.30 0.999 100] least_fingers
} -result 3

test family-1.8 {height and width budget that leave no count fail} -body {
    finger_choice 2.0 0.13 0.51 0.30 0.5 3.5
} -returnCodes error -result {finger_choice: the height needs 4 fingers a side, and the width budget of 3.5 um holds fewer}

test family-1.9 {a least finger above the greatest fails} -body {
    finger_choice 2.0 0.13 0.51 0.30 0.29 100
} -returnCodes error -result {finger_choice: the least finger 0.30 um is above the greatest 0.29 um}

test family-1.10 {with no resistance every count ties and the fewest wins} -body {
    Pick [finger_choice 0.9 0.13 0.51 0.30 1.85 100 0 0]
} -result {1 0.90 resistance}

test family-1.11 {R_G is eq. 3 at the chosen fingers} -body {
    dict get [finger_choice 2.353 0.13 0.51 0.30 1.85 2.32 7.0 15.0] r_g
} -match near -result [gate_resistance 7.0 1.18 2 0.13 15.0 1]

test family-1.12 {a word for the width fails} -body {
    finger_choice wide 0.13 0.51 0.30 1.85 2.32
} -returnCodes error -result {finger_choice: width "wide" is not a number}

test family-1.13 {an empty budget fails} -body {
    finger_choice 2.353 0.13 0.51 0.30 1.85 {}
} -returnCodes error -result {finger_choice: budget "" is not a number}

test family-1.14 {a negative budget fails} -body {
    finger_choice 2.353 0.13 0.51 0.30 1.85 -2
} -returnCodes error -result {finger_choice: budget -2 must be above zero}

# DRIVES
test family-2.1 {drive 4 carries four unit currents on four times the tail} -body {
    list [drive 4 tail_current_ua] [drive 4 tail_fingers] [drive 4 load_width]
} -result {800 32 2.00}

test family-2.2 {drive 8 load is an eighth of the unit's} -body {
    drive 8 load_ohm
} -match near -result [expr {[x1 load_ohm] / 8.0}]

test family-2.3 {drive 8 load segment is rppd_length at its width} -body {
    set exact [rppd_length [expr {[drive 8 load_ohm] / 2.0}] [drive 8 load_width] \
                   [x1 load_sheet_ohm] [x1 load_head_ohm_um] [x1 load_width_offset_um]]
    expr {abs([drive 8 load_length] - $exact) <= 0.005 + 1e-9}
} -result 1

test family-2.4 {the width budget grows with the drive up to its cap} -body {
    lmap n {1 2 4 8} {drive $n width_budget_pitches}
} -result {15 30 60 90}

test family-2.5 {a drive outside the family fails} -body {
    drive 3 tail_current_ua
} -returnCodes error -result {sizing: no drive 3 in the family (1 2 4 8)}

test family-2.6 {a key a drive lacks fails} -body {
    drive 2 colour
} -returnCodes error -result {sizing: drive 2 has no colour}

# PLANS OF THE DRAWN CELLS
test family-3.1 {the X1 plan keeps the unit's fingers, width and cell} -body {
    set p [::ectile::buffer::plan 1]
    list [dict get $p pair_fingers] [dict get $p pair_finger_width] [dict get $p width] \
        [expr {[dict get $p pair_fingers] == [x1 pair_fingers]}] \
        [expr {[dict get $p pair_finger_width] == [x1 pair_finger_width]}]
} -result {2 1.18 7.20 1 1}

test family-3.2 {every drive's pair holds the unit's density within one step a finger} -body {
    set bad {}
    foreach n [family drives] {
        set p [::ectile::buffer::plan $n]
        set exact [drive $n pair_width]
        set drawn [dict get $p pair_width]
        if {$drawn < $exact - 1e-9 || $drawn > $exact + 0.01 * [dict get $p pair_fingers] + 1e-9} {
            lappend bad $n
        }
    }
    set bad
} -result {}

test family-3.3 {a pair and its loads stay within the drive's budget} -body {
    set bad {}
    foreach n [family drives] {
        set p [::ectile::buffer::plan $n]
        set need [expr {2 * [dict get $p pair_diff0] + [dict get $p pair_span] + 2 * [dict get $p contact_edge]}]
        if {$need > [dict get $p width_budget] + 1e-9} {
            lappend bad $n
        }
    }
    set bad
} -result {}

test family-3.4 {the widest finger fits the row and one step more does not} -body {
    set bad {}
    foreach n [family drives] {
        set w [::ectile::buffer::greatest_finger $n]
        if {![dict get [::ectile::buffer::stack $n $w] fits] ||
            [dict get [::ectile::buffer::stack $n [expr {$w + 0.01}]] fits]} {
            lappend bad $n
        }
    }
    set bad
} -result {}

test family-3.5 {each drive's finger choice reports a bound} -body {
    lmap n [family drives] {dict get [::ectile::buffer::plan $n] finger_bound}
} -result {width width width width}

# METAL1 FOR A CURRENT
# 1 mA/um in the technology LEF: 800 uA takes 0.80 um; 160 uA is M1.a.
test family-5.1 {a current takes its width at the LEF's density} -body {
    list [::ectile::buffer::m1_width 800] [::ectile::buffer::m1_width 160] [::ectile::buffer::m1_width 100]
} -result {0.8 0.16 0.16}

test family-5.2 {just past M1.a the width rounds up to the next 10 nm} -body {
    ::ectile::buffer::m1_width 160.5
} -result 0.17

test family-5.3 {a word for the current fails} -body {
    ::ectile::buffer::m1_width lots
} -returnCodes error -result {m1_width: current "lots" is not a number}

test family-5.4 {a zero current fails} -body {
    ::ectile::buffer::m1_width 0
} -returnCodes error -result {m1_width: current 0 must be above zero}

# COMMITTED CDL
proc ReadText {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

test family-4.1 {each committed cdl/ectile_cmlbuf_N.cdl is what cdl/cmlbuf.tcl writes} -body {
    set stale {}
    foreach n [family drives] {
        set fresh [file join $scratch ectile_cmlbuf_$n.cdl]
        exec [info nameofexecutable] [file join $root cdl cmlbuf.tcl] $n $fresh
        if {[ReadText $fresh] ne [ReadText [file join $root cdl ectile_cmlbuf_$n.cdl]]} {
            lappend stale $n
        }
    }
    set stale
} -result {}

test family-4.2 {the CDL generator refuses a drive outside the family} -body {
    catch {exec [info nameofexecutable] [file join $root cdl cmlbuf.tcl] 3 [file join $scratch x3.cdl]} message
    string match "*no drive 3 in the family*" $message
} -result 1

# HELD INPUT (finding G2, issue 18)
# Every piece that carries load or tail current, read back from each
# drive's .mag at the places its probe list names, in both held states.
foreach drive [::ectile::sizing::family drives] {
    test family-6.$drive "the X$drive's straps, bars, plates and vias carry its current with either input held" {
        set cell ectile_cmlbuf_$drive
        ::ectile::invariants::held_check $cell [file join $root build mag $cell.mag] \
            [file join $root build mag $cell.probes]
    } {}
}

# Our own case (tests/cases/held): a Metal2 bar of 160 internal units,
# 0.80 um, carries the X8's 1.6 mA at 2 mA/um, and four via1 at 0.4 mA.
set held [file join $root tests cases held]

proc held_variant {name map} {
    global held scratch
    set f [open [file join $held bar.mag]]
    set text [read $f]
    close $f
    set edited [string map $map $text]
    if {$edited eq $text} {
        error "held_variant $name: the edit matched nothing"
    }
    set path [file join $scratch $name.mag]
    set f [open $path w]
    puts -nonewline $f $edited
    close $f
    return $path
}

test family-6.10 {a bar and vias at the held current pass} {
    ::ectile::invariants::held_check ectile_cmlbuf_8 [file join $held bar.mag] [file join $held bar.probes]
} {}

test family-6.11 {a bar one grid step too narrow fails} {
    ::ectile::invariants::held_check ectile_cmlbuf_8 [held_variant narrow {"rect 0 600 400 760" "rect 0 600 400 759"}] \
        [file join $held bar.probes]
} {{bar carries 1.6000 mA with Y_N's load on, over its 1.5900 mA (0.795 um of metal2)}}

test family-6.12 {one via too few fails} {
    ::ectile::invariants::held_check ectile_cmlbuf_8 [held_variant three {"rect 240 0 280 40\n" ""}] \
        [file join $held bar.probes]
} {{vias carry 1.6000 mA with Y_N's load on, over their 1.2000 mA (3 cuts)}}

test family-6.13 {a probe on no metal fails} {
    ::ectile::invariants::held_check ectile_cmlbuf_8 [held_variant gone {"rect 0 600 400 760" "rect 0 600 400 640"}] \
        [file join $held bar.probes]
} {{bar: no metal2 at 1.000 3.400 um}}

test family-6.14 {a cell with no stated current fails} -body {
    ::ectile::invariants::held_check nokit_cell [file join $held bar.mag] [file join $held bar.probes]
} -returnCodes error -result {sizing: no current is stated for nokit_cell}

test family-6.15 {a missing probe list fails} -body {
    ::ectile::invariants::held_check ectile_cmlbuf_8 [file join $held bar.mag] [file join $held none.probes]
} -returnCodes error -match glob -result {*probe list*missing*}

test family-6.16 {a garbled probe fails} -body {
    set path [file join $scratch garbled.probes]
    set f [open $path w]
    puts $f "metal {bar} metal2 1.0x 3.4 x 1.0 0.0"
    close $f
    ::ectile::invariants::held_check ectile_cmlbuf_8 [file join $held bar.mag] $path
} -returnCodes error -match glob -result {*garbled.probes:1: unreadable probe}

test family-6.17 {the greater of the two held states counts, in both orders} {
    set path [file join $scratch swapped.probes]
    set f [open $path w]
    puts $f "metal {bar} metal2 1.0 3.4 x 0.0 1.0"
    close $f
    list [::ectile::invariants::held_check ectile_cmlbuf_8 [held_variant narrow2 {"rect 0 600 400 760" "rect 0 600 400 759"}] $path] \
        [::ectile::invariants::held_check ectile_cmlbuf_8 [file join $held bar.mag] $path]
} {{{bar carries 1.6000 mA with Y's load on, over its 1.5900 mA (0.795 um of metal2)}} {}}

cleanupTests
