package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tech rules.tcl]
source [file join $root tech template.tcl]
source [file join $root tech invariants.tcl]
source [file join $root sizing cells.tcl]
::ectile::rules::load
::ectile::template::build

set cases [file join $root tests cases template]
set scratch [makeDirectory template_scratch]

# Copy the good case with one edit; return the mag and LEF paths.
proc variant {name mag_map lef_map} {
    global cases scratch
    foreach {kind map} [list mag $mag_map lef $lef_map] {
        set f [open [file join $cases good.$kind]]
        set text [read $f]
        close $f
        set edited [string map $map $text]
        if {[llength $map] > 0 && $edited eq $text} {
            error "variant $name: the edit $map matched nothing in good.$kind"
        }
        set f [open [file join $scratch $name.$kind] w]
        puts -nonewline $f $edited
        close $f
    }
    return [list [file join $scratch $name.mag] [file join $scratch $name.lef]]
}

proc problems {name mag_map lef_map} {
    return [::ectile::invariants::check {*}[variant $name $mag_map $lef_map]]
}

# TEMPLATE VALUES
test template-1.1 {pitch and track come from the kit's technology LEF} {
    list [::ectile::template::get pitch] [::ectile::template::get track]
} {0.48 0.42}

test template-1.2 {height is whole tracks} {
    ::ectile::invariants::whole [::ectile::template::get height] [::ectile::template::get track]
} 1

test template-1.3 {rail width carries the densest row budget at the LEF's DC density} {
    set t ::ectile::template::get
    expr {[$t rail_width] * [$t m1_dc_ma_per_um] >= [$t rail_current_ma] - 1e-9}
} 1

test template-1.4 {pSD edges are growth plus half the pSD spacing, from the tech file} {
    set t ::ectile::template::get
    list [$t rppd_edge] [$t ptap_edge]
} {0.335 0.185}

test template-1.5 {VBN track clears the VSS rail} {
    set t ::ectile::template::get
    expr {[$t vbn_y] - [$t vbn_width] / 2.0 > [$t rail_half]}
} 1

test template-1.6 {a technology LEF layer with no such statement fails} -body {
    ::ectile::template::lef_layer_value Metal1 NOKEYWORD
} -returnCodes error -match glob -result {*Metal1 has no NOKEYWORD*}

test template-1.7 {a missing KLayout rule fails} -body {
    ::ectile::template::deck_rule pSD.nothing
} -returnCodes error -match glob -result {*has no pSD_nothing*}

# INVARIANTS ON THE CASES
test template-2.1 {the good case is clean} {
    problems good {} {}
} {}

test template-2.2 {width one grid step past whole pitches} {
    problems width {"FIXED_BBOX 0 0 192 1512" "FIXED_BBOX 0 0 193 1512" "0 148 192 188" "0 148 193 188"} \
        {"SIZE 0.960" "SIZE 0.965" "RECT 0.000 0.740 0.960 0.940" "RECT 0.000 0.740 0.965 0.940"}
} {{width 0.965 um is not whole pitches of 0.48 um}}

test template-2.3 {height one grid step past whole tracks} {
    problems height {"FIXED_BBOX 0 0 192 1512" "FIXED_BBOX 0 0 192 1513"} {"BY 7.560" "BY 7.565"}
} {{height 7.565 um is not whole tracks of 0.42 um}}

test template-2.4 {height one track more than the row} {
    problems tall {"FIXED_BBOX 0 0 192 1512" "FIXED_BBOX 0 0 192 1596"} {"BY 7.560" "BY 7.980"}
} {{height 7.980 um is not the row height 7.560 um}}

test template-2.5 {VBN one grid step off its track in the layout} {
    problems vbn_mag {"rect 0 148 192 188\n<< labels" "rect 0 149 192 189\n<< labels" "metal3 0 148 192 188" "metal3 0 149 192 189"} {}
} {{VBN in the layout is off its track}}

test template-2.6 {VBN one grid step off its track in the LEF only} {
    problems vbn_lef {} {"RECT 0.000 0.740 0.960 0.940" "RECT 0.000 0.745 0.960 0.945"}
} {{VBN in the LEF is off its track}}

test template-2.7 {pin one grid step off the Metal2 grid} {
    problems pin {} {"RECT 0.140 3.000 0.340 6.000" "RECT 0.145 3.000 0.345 6.000"}
} {{pin A is off the Metal2 grid}}

test template-2.14 {pin crossing one free Metal3 track only} {
    problems short_pin {} {"RECT 0.140 3.000 0.340 6.000" "RECT 0.140 3.000 0.340 3.780"}
} {{pin A crosses 1 free Metal3 tracks}}

test template-2.15 {pin crossing two free Metal3 tracks} {
    problems two_tracks {} {"RECT 0.140 3.000 0.340 6.000" "RECT 0.140 3.000 0.340 4.200"}
} {}

test template-2.8 {NWell in a row cell} {
    problems nwell {"<< metal1 >>" "<< nwell >>\nrect 0 1000 192 1200\n<< metal1 >>"} {}
} {{row cell holds nwell}}

test template-2.9 {rppd one grid step inside its pSD edge} {
    problems rppd {"rect 67 500 125 1300" "rect 66 500 125 1300"} {}
} {{ppolyres lies 0.330 um from a side edge, under 0.335 um}}

test template-2.10 {ptap one grid step inside its pSD edge} {
    problems ptap {"rect 37 -44 155 44" "rect 36 -44 155 44"} {}
} {{ptapdiff lies 0.180 um from a side edge, under 0.185 um}}

# Rail bands of review 3, S3: 0.40 um half rail plus 0.21 um spacing is
# 0.61 um, 122 internal units of 5 nm.
test template-2.14 {Metal2 at the VSS rail band passes} {
    problems m2edge {"rect 28 600 68 1200" "rect 28 122 68 1200"} {}
} {}

test template-2.15 {Metal2 one grid step inside the VSS rail band} {
    problems m2vss {"rect 28 600 68 1200" "rect 28 121 68 1200"} {}
} {{metal2 lies 0.605 um from a rail centre, inside the metal2 band of 0.610 um}}

test template-2.16 {Metal2 one grid step inside the VDD rail band} {
    problems m2vdd {"rect 28 600 68 1200" "rect 28 600 68 1391"} {}
} {{metal2 lies 0.605 um from a rail centre, inside the metal2 band of 0.610 um}}

test template-2.17 {Metal3 one grid step inside the VDD rail band} {
    problems m3vdd {"<< labels >>" "rect 20 1000 60 1391\n<< labels >>"} {}
} {{metal3 lies 0.605 um from a rail centre, inside the metal3 band of 0.610 um}}

test template-2.11 {a garbled rect fails} -body {
    problems garbled {"rect 0 148 192 188\n<< labels" "rect 0 148 192 x\n<< labels"} {}
} -returnCodes error -match glob -result {*unreadable rect*}

test template-2.12 {a missing view fails} -body {
    ::ectile::invariants::check [file join $scratch none.mag] [file join $cases good.lef]
} -returnCodes error -match glob -result {*missing*}

test template-2.13 {a LEF with no SIZE fails} -body {
    problems nosize {} {"SIZE 0.960 BY 7.560 ;" ""}
} -returnCodes error -match glob -result {*no SIZE*}

# TAP REACH
# The template's counts must equal a fresh run of the kit's LU.b deck.
proc tap_reach {path} {
    if {![file readable $path]} {
        error "tap reach report $path is missing"
    }
    set f [open $path]
    set text [read $f]
    close $f
    set found [dict create]
    foreach key {m_between m_end lu_b_um} {
        if {![regexp -line "^$key = (\\d+(\\.\\d+)?)\$" $text -> number]} {
            error "tap reach report $path has no $key"
        }
        dict set found $key $number
    }
    return $found
}

test template-4.1 {cells between taps as the kit's deck measures LU.b} {
    set reach [tap_reach [file join $root build study tap_reach.txt]]
    list [dict get $reach m_between] [dict get $reach m_end] [dict get $reach lu_b_um]
} [list [::ectile::template::get max_cells_between_taps] [::ectile::template::get max_cells_row_end] [::ectile::template::get lu_reach]]

test template-4.2 {the committed report agrees with the template} {
    set reach [tap_reach [file join $root study tap_reach.txt]]
    list [dict get $reach m_between] [dict get $reach m_end]
} [list [::ectile::template::get max_cells_between_taps] [::ectile::template::get max_cells_row_end]]

test template-4.3 {a report with no m_between fails} -body {
    set path [makeFile "m_end = 4\nlu_b_um = 20\n" reach_missing.txt]
    tap_reach $path
} -returnCodes error -match glob -result {*has no m_between*}

test template-4.4 {a missing report fails} -body {
    tap_reach [file join $scratch none.txt]
} -returnCodes error -match glob -result {*missing*}

# INVARIANTS ON THE DRAWN CELLS
foreach cell {ectile_tap ectile_bias ectile_cmlbuf_1} {
    test template-3.$cell "$cell keeps the template" {
        ::ectile::invariants::check [file join $root build mag $cell.mag] [file join $root build lef $cell.lef]
    } {}
}

# ROW CURRENT BUDGET
# 0.04 mA/um over 8.16 um is 326.4 uA.
test template-5.1 {a cell just inside the row budget passes} {
    ::ectile::invariants::row_current 8.16 326.3
} {}

test template-5.2 {a cell just past the row budget fails} {
    ::ectile::invariants::row_current 8.16 326.5
} {{draws 0.04001 mA/um, over the row budget of 0.04 mA/um}}

test template-5.3 {a cell with no stated current fails} -body {
    ::ectile::invariants::cell_current nokit_cell [file join $cases good.mag]
} -returnCodes error -result {sizing: no current is stated for nokit_cell}

test template-5.4 {a garbled current fails} -body {
    ::ectile::invariants::row_current 8.16 lots
} -returnCodes error -result {cell current "lots" is not a current}

foreach cell {ectile_tap ectile_bias ectile_cmlbuf_1} {
    test template-5.$cell "$cell keeps the row budget" {
        ::ectile::invariants::cell_current $cell [file join $root build mag $cell.mag]
    } {}
}

cleanupTests
