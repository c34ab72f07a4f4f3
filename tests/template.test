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
    problems width {"FIXED_BBOX 0 0 192 1512" "FIXED_BBOX 0 0 193 1512" "0 148 192 188" "0 148 193 188"
                    "0 -80 192 80" "0 -80 193 80" "0 1432 192 1592" "0 1432 193 1592" "0 1352 192 1672" "0 1352 193 1672"} \
        {"SIZE 0.960" "SIZE 0.965" "RECT 0.000 0.740 0.960 0.940" "RECT 0.000 0.740 0.965 0.940"}
} {{width 0.965 um is not whole pitches of 0.48 um}}

test template-2.3 {height one grid step past whole tracks} {
    problems height {"FIXED_BBOX 0 0 192 1512" "FIXED_BBOX 0 0 192 1513" "0 1432 192 1592" "0 1433 192 1593"
                     "0 1352 192 1672" "0 1353 192 1673"} \
        {"BY 7.560" "BY 7.565"}
} {{height 7.565 um is not whole tracks of 0.42 um}}

test template-2.4 {height one track more than the row} {
    problems tall {"FIXED_BBOX 0 0 192 1512" "FIXED_BBOX 0 0 192 1596" "0 1432 192 1592" "0 1516 192 1676"
                   "0 1352 192 1672" "0 1436 192 1756"} \
        {"BY 7.560" "BY 7.980"}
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

# VDD's Metal3 rail is 1.60 um wide, so its band is 0.80 + 0.21 um, 202
# internal units.
test template-2.17 {Metal3 one grid step inside the VDD rail band} {
    problems m3vdd {"<< labels >>" "rect 20 1000 60 1311\n<< labels >>"} {}
} {{metal3 lies 1.005 um from a rail centre, inside the metal3 band of 1.010 um}}

test template-2.23 {Metal3 at the VDD rail band passes} {
    problems m3edge {"<< labels >>" "rect 20 1000 60 1310\n<< labels >>"} {}
} {}

# Stacked rails (issue 18): metal of the rail's net may meet a rail from
# inside the cell; 0.40 um of half rail is 80 internal units.
test template-2.18 {Metal2 that meets the VDD rail from inside passes} {
    problems m2meets {"rect 28 600 68 1200" "rect 28 600 68 1432"} {}
} {}

test template-2.19 {Metal2 one grid step short of the VDD rail fails} {
    problems m2short {"rect 28 600 68 1200" "rect 28 600 68 1431"} {}
} {{metal2 lies 0.405 um from a rail centre, inside the metal2 band of 0.610 um}}

test template-2.20 {a VDD rail with no Metal3 fails} {
    problems nom3 {"rect 0 1352 192 1672\nrect 0 148 192 188" "rect 0 148 192 188"} {}
} {{the VDD rail has no Metal3 from edge to edge}}

test template-2.21 {a Metal2 VSS rail one grid step short of an edge fails} {
    problems m2gap {"<< metal2 >>\nrect 0 -80 192 80" "<< metal2 >>\nrect 1 -80 192 80"} {}
} {{the VSS rail has no Metal2 from edge to edge}}

test template-2.22 {a Metal2 rail cut into strips by vias is whole} {
    problems strips {"<< metal2 >>\nrect 0 -80 192 80" "<< metal2 >>\nrect 0 -80 192 21\nrect 0 21 76 61\nrect 116 21 192 61\nrect 0 61 192 80\n<< via1 >>\nrect 76 21 116 61"} {}
} {}

test template-2.11 {a garbled rect fails} -body {
    problems garbled {"rect 0 148 192 188\n<< labels" "rect 0 148 192 x\n<< labels"} {}
} -returnCodes error -match glob -result {*unreadable rect*}

test template-2.12 {a missing view fails} -body {
    ::ectile::invariants::check [file join $scratch none.mag] [file join $cases good.lef]
} -returnCodes error -match glob -result {*missing*}

test template-2.13 {a LEF with no SIZE fails} -body {
    problems nosize {} {"SIZE 0.960 BY 7.560 ;" ""}
} -returnCodes error -match glob -result {*no SIZE*}

test template-2.18 {a LEF pin with no END fails} -body {
    problems noend {} {"END VSS" "END"}
} -returnCodes error -match glob -result {*PIN VSS has no END*}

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

# FAR POINT OF THE TAP REACH REPORT
# tech/tap_reach.py's far_point on layouts of our own: ptap boxes 1 um wide
# on the VSS edge, N+ boxes from y = 1 to 3 um.  A point midway between two
# taps, 20 um from a tap edge and 2.78 um above the ptap, lies 20.192 um off.
set far_point_script {
import importlib.util, os, sys
import klayout.db as db
spec = importlib.util.spec_from_file_location("tap_reach", "tech/tap_reach.py")
tr = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tr)
LAYERS = {"activ_drw": (1, 0), "psd_drw": (14, 0), "nsd_block": (7, 21), "nwell_drw": (31, 0), "pwell_block": (46, 21)}

def layout(taps, nacts):
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("case")
    activ = ly.layer(1, 0)
    psd = ly.layer(14, 0)
    for x0, x1 in taps:
        box = db.DBox(x0, -0.22, x1, 0.22)
        top.shapes(activ).insert(box)
        top.shapes(psd).insert(box.enlarged(0.03, 0.03))
    for x0, y0, x1, y1 in nacts:
        top.shapes(activ).insert(db.DBox(x0, y0, x1, y1))
    return ly

cases = {
    "between": ([(0, 1), (41, 42)], [(2, 1, 40, 3)]),
    "order_ab": ([(0, 1), (61, 62)], [(2, 1, 20, 3), (22, 1, 60, 3)]),
    "order_ba": ([(0, 1), (61, 62)], [(22, 1, 60, 3), (2, 1, 20, 3)]),
    "notap": ([], [(2, 1, 40, 3)]),
}
try:
    print(f"{tr.far_point(layout(*cases[os.environ['FAR_POINT_CASE']]), LAYERS):.3f}")
except tr.Failure as error:
    print(f"failure: {error}")
}

# Run in KLayout itself, as the Makefile runs tech/tap_reach.py, since CI's
# bare environment has no PYTHON_EXE.
proc far_point {case} {
    global root far_point_script scratch
    set script [file join $scratch far_point.py]
    set f [open $script w]
    puts -nonewline $f $far_point_script
    close $f
    set here [pwd]
    cd $root
    set status [catch {exec env FAR_POINT_CASE=$case klayout -zz -r $script 2>@1} output]
    cd $here
    if {$status} {
        error "far_point: $output"
    }
    return $output
}

test template-4.5 {the far point of an N+ box is midway between two taps} {
    far_point between
} 20.192

test template-4.6 {the greater of two N+ boxes' far points, in both orders} {
    list [far_point order_ab] [far_point order_ba]
} {30.129 30.129}

test template-4.7 {a layout with no ptap fails} {
    far_point notap
} {failure: case: no ptap}

# INVARIANTS ON THE DRAWN CELLS
foreach cell {ectile_tap ectile_bias ectile_cmlbuf_1 ectile_cmlbuf_2 ectile_cmlbuf_4 ectile_cmlbuf_8} {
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

foreach cell {ectile_tap ectile_bias ectile_cmlbuf_1 ectile_cmlbuf_2 ectile_cmlbuf_4 ectile_cmlbuf_8} {
    test template-5.$cell "$cell keeps the row budget" {
        ::ectile::invariants::cell_current $cell [file join $root build mag $cell.mag]
    } {}
}

# RAIL CURRENT AND DROP BETWEEN STRAPS
# Two flipped rows share each rail, so every figure is twice the row's.
# The rail is 0.80 um of Metal1 at 1 mA/um (0.800 mA) and 0.135 ohm/sq,
# 0.16875 ohm/um; straps 20 um apart, a row end fed half a pitch in.
proc drawn {cell} {
    global root
    return [::ectile::invariants::rail_cell $cell [file join $root build mag $cell.mag]]
}

# A cell of our own: width, current in uA and one feed a rail at x.
proc point_cell {name width current x} {
    return [dict create name $name width $width current_ua $current vdd [list $x] vss [list $x]]
}

proc gap_cell {width} {
    return [dict create name gap width $width current_ua 0 vdd {} vss {}]
}

test template-6.1 {feeds are read where Metal1 meets a rail, touching pieces merged} {
    set map {"<< metal2 >>" "rect 20 60 40 200\nrect 40 70 60 200\nrect 150 1300 170 1440\n<< metal2 >>"}
    lassign [variant feeds $map {}] mag
    set feeds [::ectile::invariants::rail_feeds $mag]
    list [dict get $feeds width] [dict get $feeds vdd] [dict get $feeds vss]
} {0.960 0.800 0.200}

test template-6.2 {a piece that stops short of a rail is no feed} {
    lassign [variant short_feed {"<< metal2 >>" "rect 20 81 40 200\n<< metal2 >>"} {}] mag
    dict get [::ectile::invariants::rail_feeds $mag] vss
} {}

test template-6.3 {the X8 takes VDD at its two edges and VSS at its tail's 33 straps} {
    set feeds [drawn ectile_cmlbuf_8]
    list [dict get $feeds vdd] [llength [dict get $feeds vss]]
} {{0.490 43.670} 33}

# 400 uA at one feed, doubled, is the 0.800 mA limit.
test template-6.4 {a feed just inside the rail's limit passes} {
    ::ectile::invariants::rail_check [list [point_cell a 0.96 399.9 0.48]]
} {}

test template-6.5 {a feed just past the rail's limit fails on both rails} {
    ::ectile::invariants::rail_check [list [point_cell a 0.96 400.1 0.48]]
} {{VDD rail carries 0.8002 mA into a strap, over its 0.800 mA} {VSS rail carries 0.8002 mA into a strap, over its 0.800 mA}}

# With straps 80 um apart the row end's strap is 40 um in: a feed at
# 0.48 um rises 2 x I x 0.16875 x 39.52 mV, 5 mV at I = 374.9 uA.
test template-6.6 {a VSS rise just inside the budget passes} {
    ::ectile::invariants::rail_check [list [point_cell a 0.96 374.8 0.48]] 80
} {}

test template-6.7 {a VSS rise just past the budget fails} {
    ::ectile::invariants::rail_check [list [point_cell a 0.96 375.1 0.48]] 80
} {{VSS rises 5.003 mV between straps, over the 5.0 mV budget}}

test template-6.8 {the greater of two unequal feeds 30.96 um apart, in both orders} {
    set big [point_cell big 0.96 300 0.48]
    set small [point_cell small 0.96 100 0.48]
    list [dict get [::ectile::invariants::rail_figures [list $big [gap_cell 30] $small]] vdd_ma] \
        [dict get [::ectile::invariants::rail_figures [list $small [gap_cell 30] $big]] vdd_ma]
} {0.600 0.600}

# Two feeds 1 um apart near a strap, the second 1 um further in.
test template-6.9 {feeds in one span add by their distance to the strap} {
    dict get [::ectile::invariants::rail_figures [list [gap_cell 30] [point_cell a 1 100 0.5] \
        [point_cell b 1 100 0.5] [gap_cell 30]]] vdd_ma
} {0.390}

test template-6.10 {a cell that draws current with no feed fails} -body {
    ::ectile::invariants::rail_check [list [dict create name nofeed width 1 current_ua 10 vdd {} vss {0.5}]]
} -returnCodes error -result {rail: nofeed draws 10 uA and has no feed on VDD}

test template-6.11 {a garbled feed fails} -body {
    ::ectile::invariants::rail_check [list [point_cell garbled 1 10 0.5x]]
} -returnCodes error -result {rail: garbled has a VDD feed at "0.5x"}

test template-6.12 {a feed outside its cell fails} -body {
    ::ectile::invariants::rail_check [list [point_cell outside 1 10 1.5]]
} -returnCodes error -result {rail: outside has a VDD feed at "1.5"}

test template-6.13 {a cell with no current key fails} -body {
    ::ectile::invariants::rail_check [list [dict create name bare width 1 vdd {} vss {}]]
} -returnCodes error -result {rail: a cell has no current_ua}

test template-6.14 {a missing view fails} -body {
    ::ectile::invariants::rail_cell ectile_cmlbuf_1 [file join $scratch none.mag]
} -returnCodes error -match glob -result {*missing*}

# DENSEST ROWS
# The block's row keeps the rails.  A row of X8, each between taps, is the
# densest with an X8; X2 and X4 fill the six-X1 reach.
test template-7.1 {the block's row, tap, bias, three X1 and tap, keeps the rails} {
    set tap [drawn ectile_tap]
    set x1 [drawn ectile_cmlbuf_1]
    ::ectile::invariants::rail_check [list $tap [drawn ectile_bias] $x1 $x1 $x1 $tap]
} {}

test template-7.2 {six X1 between taps, twice over, keep the rails} {
    set tap [drawn ectile_tap]
    set x1 [drawn ectile_cmlbuf_1]
    ::ectile::invariants::rail_check [list $tap {*}[lrepeat 6 $x1] $tap {*}[lrepeat 6 $x1] $tap]
} {}

test template-7.3 {the densest row with an X8, X8 between taps, keeps the rails} {
    set tap [drawn ectile_tap]
    set x8 [drawn ectile_cmlbuf_8]
    ::ectile::invariants::rail_check [list $tap $x8 $tap $x8 $tap $x8 $tap]
} {}

test template-7.4 {X2 and X4 between taps, twice over, keep the rails} {
    set tap [drawn ectile_tap]
    set x2 [drawn ectile_cmlbuf_2]
    set x4 [drawn ectile_cmlbuf_4]
    ::ectile::invariants::rail_check [list $tap $x2 $x4 $tap $x2 $x4 $tap]
} {}

# RAIL CURRENT AT GIVEN STRAPS
# No figure is doubled here: each rail takes the rows on either side of
# it.  A strap covers 0.80 um of its rail.  A point feed beyond a row's
# one strap reaches it whole; between two straps it is shared by distance
# from the covers' edges.
proc straps {vdd vss} {
    return [dict create VDD $vdd VSS $vss]
}

proc at_straps {rows vdd vss} {
    ::ectile::invariants::rail_straps_check $rows [straps $vdd $vss] 0.80
}

proc figures_at {rows vdd vss} {
    ::ectile::invariants::rail_straps_figures $rows [straps $vdd $vss] 0.80
}

# Some keys of one rail's figures.
proc pick {figures args} {
    lmap key $args {dict get $figures $key}
}

test template-8.1 {feeds are read as spans too} {
    set map {"<< metal2 >>" "rect 20 60 40 200\nrect 40 70 60 200\nrect 150 1300 170 1440\n<< metal2 >>"}
    lassign [variant spans $map {}] mag
    set feeds [::ectile::invariants::rail_feeds $mag]
    list [dict get $feeds vdd_spans] [dict get $feeds vss_spans]
} {{{0.750 0.850}} {{0.100 0.300}}}

test template-8.2 {a row's rails each take its feeds, VSS under and VDD over} {
    lmap figures [figures_at [list [list [list [point_cell a 20 300 10] 0 R0]]] 0 0] {
        pick $figures rail net current_ma at
    }
} {{0 VSS 0.300 0.000} {1 VDD 0.300 0.000}}

test template-8.3 {a feed just inside the rail's limit passes} {
    at_straps [list [list [list [point_cell a 20 799.9 10] 0 R0]]] 0 0
} {}

test template-8.4 {a feed just past the rail's limit fails on both rails} {
    at_straps [list [list [list [point_cell a 20 800.1 10] 0 R0]]] 0 0
} {{rail 0 (VSS) carries 0.8001 mA into the strap at 0.000 um, over its 0.800 mA} {rail 1 (VDD) carries 0.8001 mA into the strap at 0.000 um, over its 0.800 mA}}

test template-8.5 {a feed under a strap goes up it; one track off, along the rail} {
    set row [list [list [list [point_cell a 20 1600 10] 0 R0]]]
    lmap vdd {10 10.48} {
        pick [lindex [figures_at $row $vdd 0] 1] current_ma strap_ma
    }
} {{0.000 1.600} {1.600 1.600}}

# A span of 0.80 um from 9.6 um, with the strap's cover from 9.84 um:
# 0.24 um of it, 30 %, reaches the strap along the rail.
test template-8.6 {a feed partly under a strap sends the rest along the rail} {
    set cell [dict create name a width 20 current_ua 800 vdd {10} vss {10} vdd_spans {{9.6 10.4}} vss_spans {{9.6 10.4}}]
    pick [lindex [figures_at [list [list [list $cell 0 R0]]] 10.24 0] 1] current_ma strap_ma
} {0.240 0.800}

# Straps at 0 and 20 um cover to 0.4 and from 19.6 um: a feed at 5 um
# sends 14.6 / 19.2 of its current to the strap at 0, one at 15 um 4.6 / 19.2.
test template-8.7 {the greater current of two unequal feeds, in both orders} {
    set big [point_cell big 10 300 5]
    set small [point_cell small 10 100 5]
    lmap row [list [list [list $big 0 R0] [list $small 10 R0]] [list [list $small 0 R0] [list $big 10 R0]]] {
        pick [lindex [figures_at [list $row] {0 20} {0 20}] 1] current_ma at
    }
} {{0.252 0.000} {0.252 20.000}}

test template-8.8 {the greater current up one of two straps, in both orders} {
    set big [point_cell big 20 300 0]
    set small [point_cell small 20 100 0]
    lmap row [list [list [list $big 0 R0] [list $small 20 R0]] [list [list $small 0 R0] [list $big 20 R0]]] {
        pick [lindex [figures_at [list $row] {0 20} {0 20}] 1] strap_ma strap_at
    }
} {{0.300 0.000} {0.300 20.000}}

test template-8.9 {two rows share the rail between them} {
    set cell [point_cell a 20 300 10]
    lmap figures [figures_at [list [list [list $cell 0 R0]] [list [list $cell 0 MX]]] 0 0] {
        pick $figures net current_ma
    }
} {{VSS 0.300} {VDD 0.600} {VSS 0.300}}

test template-8.10 {a mirrored cell's feed is taken from its other edge} {
    dict get [lindex [figures_at [list [list [list [point_cell a 10 300 2] 0 MY]]] 8 8] 1] current_ma
} 0.000

# One strap at 0 covers to 0.4 um; a feed at 40.4 um rises
# I x 0.16875 x 40 mV, 5 mV at I = 740.74 uA.
test template-8.11 {a VSS rise just inside the budget passes} {
    at_straps [list [list [list [point_cell a 50 740.7 40.4] 0 R0]]] 0 0
} {}

test template-8.12 {a VSS rise just past the budget fails} {
    at_straps [list [list [list [point_cell a 50 740.8 40.4] 0 R0]]] 0 0
} {{rail 0 (VSS) rises 5.000 mV between straps, over the 5.0 mV budget}}

test template-8.13 {a net with no strap fails} -body {
    at_straps [list [list [list [point_cell a 20 300 10] 0 R0]]] {} 0
} -returnCodes error -result {rail: VDD has no strap}

test template-8.14 {a garbled strap fails} -body {
    at_straps [list [list [list [point_cell a 20 300 10] 0 R0]]] 0 0x
} -returnCodes error -result {rail: VSS strap at "0x"}

test template-8.15 {overlapping straps fail} -body {
    at_straps [list [list [list [point_cell a 20 300 10] 0 R0]]] {0 0.7} 0
} -returnCodes error -result {rail: VDD straps at 0 and 0.7 um overlap}

test template-8.16 {a garbled placement fails} -body {
    at_straps [list [list [list [point_cell a 20 300 10] x R0]]] 0 0
} -returnCodes error -result {rail: a in row 0 placed at "x"}

test template-8.17 {a garbled orientation fails} -body {
    at_straps [list [list [list [point_cell a 20 300 10] 0 R90]]] 0 0
} -returnCodes error -result {rail: a in row 0 has orientation "R90"}

test template-8.18 {two upright rows that would share a rail of two nets fail} -body {
    set cell [point_cell a 20 300 10]
    at_straps [list [list [list $cell 0 R0]] [list [list $cell 0 R0]]] 0 0
} -returnCodes error -result {rail: rail 1 is VDD over row 0 and VSS under row 1}

test template-8.19 {a row with cells of two orientations fails} -body {
    set cell [point_cell a 20 300 10]
    at_straps [list [list [list $cell 0 R0] [list $cell 20 MX]]] 0 0
} -returnCodes error -result {rail: row 0 has VSS at the bottom of one cell and VDD of another}

test template-8.20 {a feed span outside its cell fails} -body {
    set cell [dict create name a width 20 current_ua 800 vdd {10} vss {10} vdd_spans {{19.6 20.4}} vss_spans {{9.6 10.4}}]
    at_straps [list [list [list $cell 0 R0]]] 0 0
} -returnCodes error -result {rail: a has a VDD feed at "19.6 20.4"}

test template-8.21 {a cell with no current key fails} -body {
    at_straps [list [list [list [dict create name bare width 1 vdd {} vss {}] 0 R0]]] 0 0
} -returnCodes error -result {rail: row 0: a cell has no current_ua}

test template-8.22 {no rows fail} -body {
    at_straps {} 0 0
} -returnCodes error -result {rail: no rows}

test template-8.23 {a garbled strap width fails} -body {
    ::ectile::invariants::rail_straps_check [list [list [list [point_cell a 20 300 10] 0 R0]]] [straps 0 0] 0.8x
} -returnCodes error -result {rail: strap width "0.8x" is not a width}

cleanupTests
