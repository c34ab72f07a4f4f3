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

test template-2.24 {pin crossing one free Metal3 track only} {
    problems short_pin {} {"RECT 0.140 3.000 0.340 6.000" "RECT 0.140 3.000 0.340 3.780"}
} {{pin A crosses 1 free Metal3 tracks}}

test template-2.25 {pin crossing two free Metal3 tracks} {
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

# Metal edges: half of M1.e (0.22 um) and of M2.e and M3.e (0.24 um),
# 22 and 24 internal units of 5 nm.
test template-2.27 {Metal2 at its side edge passes} {
    problems m2side {"rect 28 600 68 1200" "rect 24 600 68 1200"} {}
} {}

test template-2.28 {Metal2 one grid step inside its side edge} {
    problems m2side_in {"rect 28 600 68 1200" "rect 23 600 68 1200"} {}
} {{metal2 lies 0.115 um from a side edge, under the metal2 edge of 0.120 um}}

test template-2.29 {Metal1 one grid step inside the right edge} {
    problems m1side_in {"<< metal2 >>" "<< metal1 >>\nrect 120 600 171 1200\n<< metal2 >>"} {}
} {{metal1 lies 0.105 um from a side edge, under the metal1 edge of 0.110 um}}

test template-2.30 {Metal3 one grid step inside the left edge} {
    problems m3side_in {"rect 0 148 192 188" "rect 0 148 192 188\nrect 23 400 80 1000"} {}
} {{metal3 lies 0.115 um from a side edge, under the metal3 edge of 0.120 um}}

test template-2.31 {VBN in two pieces on its track passes} {
    problems vbn_pieces {"rect 0 148 192 188\n<< labels >>" "rect 0 148 100 188\nrect 100 148 192 188\n<< labels >>"} {}
} {}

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
    problems m3vdd {"<< labels >>" "rect 24 1000 64 1311\n<< labels >>"} {}
} {{metal3 lies 1.005 um from a rail centre, inside the metal3 band of 1.010 um}}

test template-2.23 {Metal3 at the VDD rail band passes} {
    problems m3edge {"<< labels >>" "rect 24 1000 64 1310\n<< labels >>"} {}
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

test template-2.26 {a LEF pin with no END fails} -body {
    problems noend {} {"END VSS" "END"}
} -returnCodes error -match glob -result {*PIN VSS has no END*}

# TAP REACH
# The template's counts must equal a fresh run of tech/tap_reach.py, which
# reads LU.b as worded (tech/tie_reach.py).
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

test template-4.1 {cells between taps as LU.b's wording reads} {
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

# WORDED COUNT OF THE TAP REACH REPORT
# tech/tap_reach.py's worded on runs of our own: count and far portions,
# the last run being the deck's first error.
set worded_script {
import importlib.util, os
spec = importlib.util.spec_from_file_location("tap_reach", "tech/tap_reach.py")
tr = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tr)
cases = {
    "two": [(1, 0), (2, 0), (3, 2)],
    "gap": [(1, 0), (2, 1), (3, 0), (4, 2)],
    "none": [(1, 1), (2, 3)],
    "deck_passes": [(1, 0), (2, 0)],
}
runs = [{"count": count, "far": far} for count, far in cases[os.environ["WORDED_CASE"]]]
try:
    print(tr.worded("case", runs))
except tr.Failure as error:
    print(f"failure: {error}")
}

proc worded {case} {
    global root worded_script scratch
    set script [file join $scratch worded.py]
    set f [open $script w]
    puts -nonewline $f $worded_script
    close $f
    set here [pwd]
    cd $root
    set status [catch {exec env WORDED_CASE=$case klayout -zz -r $script 2>@1} output]
    cd $here
    if {$status} {
        error "worded: $output"
    }
    return $output
}

test template-4.8 {the wording's count is the last run with no far portion} {
    worded two
} 2

test template-4.9 {a count that passes after a smaller one failed fails} {
    worded gap
} {failure: case: 3 buffers pass LU.b's wording after a smaller count failed}

test template-4.10 {one buffer past the wording fails} {
    worded none
} {failure: case: one buffer already breaks LU.b's wording}

test template-4.11 {a deck error that the wording passes fails} {
    worded deck_passes
} {failure: case: the deck's first error passes LU.b's wording}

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

# SUPPLY RAILS
# The rails are solved as a network (tech/rails.tcl, tests/rails.test);
# these cases hold how a cell's feeds, held states and vias reach it.  A
# row and its flipped twin share both rails.
proc drawn {cell} {
    global root
    return [::ectile::invariants::rail_cell $cell [file join $root build mag $cell.mag]]
}

# A cell of our own: width, current in uA and one feed a rail at x.
proc point_cell {name width current x {layer Metal1}} {
    set rail [dict create feeds [list [list $x $x $layer ""]] vias {}]
    return [dict create name $name width $width current_ua $current vdd $rail vss $rail]
}

# A buffer of our own: its current on VDD through one of two feeds,
# Y_N's at xa and Y's at xb, and on VSS through a feed at the middle.
proc held_cell {name width current xa xb} {
    set vdd [dict create feeds [list [list $xa $xa Metal1 Y_N] [list $xb $xb Metal1 Y]] vias {}]
    set mid [expr {$width / 2.0}]
    set vss [dict create feeds [list [list $mid $mid Metal1 ""]] vias {}]
    return [dict create name $name width $width current_ua $current vdd $vdd vss $vss]
}

proc gap_cell {width} {
    set rail [dict create feeds {} vias {}]
    return [dict create name gap width $width current_ua 0 vdd $rail vss $rail]
}

# The current at which one figure of a row meets its limit: the network is
# linear, so a figure scales with every cell's current.
proc at_limit {make figure} {
    set raw [::ectile::invariants::rail_raw [{*}$make 100.0] ""]
    return [expr {100.0 / [dict get $raw {*}$figure ratio]}]
}

test template-6.1 {feeds are read where a rail layer meets its rail, touching pieces merged} {
    set map {"<< metal2 >>\nrect 0 -80 192 80" "<< metal2 >>\nrect 0 -80 192 80\nrect 20 1200 40 1432\nrect 40 1300 60 1432" "<< metal1 >>" "<< metal1 >>\nrect 20 80 40 200\nrect 40 80 60 200"}
    lassign [variant feeds $map {}] mag
    set feeds [::ectile::invariants::rail_feeds $mag]
    list [dict get $feeds width] [dict get $feeds vdd feeds] [dict get $feeds vss feeds]
} {0.960 {{0.100 0.300 Metal2 {}}} {{0.100 0.300 Metal1 {}}}}

test template-6.2 {a piece one grid step short of its rail is no feed} {
    lassign [variant short_feed {"<< metal1 >>" "<< metal1 >>\nrect 20 81 40 200"} {}] mag
    dict get [::ectile::invariants::rail_feeds $mag] vss feeds
} {}

test template-6.3 {the X8 takes VDD by a strap a side, each its own output's, and VSS at its tail's 33 straps} {
    set feeds [drawn ectile_cmlbuf_8]
    list [lmap feed [dict get $feeds vdd feeds] {lrange $feed 2 3}] [llength [dict get $feeds vss feeds]]
} {{{Metal2 Y_N} {Metal2 Y}} 33}

# Each strap's field of via2 (sizing/drives.tcl, 12 a mA) joins the rails'
# Metal2 and Metal3 at the middle of its Metal2 feed.
test template-6.4 {the X8's straps join Metal2 and Metal3 by their via2 at their middles} {
    set feeds [drawn ectile_cmlbuf_8]
    lmap feed [dict get $feeds vdd feeds] {
        lassign $feed a b
        set middle [expr {($a + $b) / 2.0}]
        set count 0
        foreach via [dict get $feeds vdd vias] {
            lassign $via x level cuts
            # the joins go to the half-pitch node nearest the middle
            if {abs($x - $middle) <= 0.12 + 1e-9 && $level == 1} {
                incr count $cuts
            }
        }
        expr {$count >= 20}
    }
} {1 1}

# One Metal1 feed at the middle of a 20 um row, doubled by the twin.
proc lone {current} {
    list [gap_cell 9.6] [point_cell a 0.96 $current 0.48] [gap_cell 9.6]
}

test template-6.5 {a feed just inside its Metal1 limit passes, and just past it fails} {
    set limit [at_limit lone {vdd segments Metal1}]
    list [::ectile::invariants::rail_check [lone [expr {$limit * 0.999}]]] \
        [llength [::ectile::invariants::rail_check [lone [expr {$limit * 1.001}]]]]
} {{} 2}

test template-6.6 {just past its limit, a feed fails on Metal1 of both rails} {
    set limit [at_limit lone {vdd segments Metal1}]
    lmap problem [::ectile::invariants::rail_check [lone [expr {$limit * 1.001}]]] {
        lindex [regexp -inline {^\S+ Metal1 carries} $problem] 0
    }
} {{VDD Metal1 carries} {VSS Metal1 carries}}

# With straps 80 um apart a rail's end lies 40 um from its strap.
proc far {current} {
    list [point_cell a 0.96 $current 0.48] [gap_cell 59.04]
}

test template-6.7 {a VSS rise just inside the budget passes, and just past it fails} {
    set raw [::ectile::invariants::rail_raw [far 100.0] 80]
    set limit [expr {100.0 * 5.0 / [dict get $raw vss spread_mv mv]}]
    set below [::ectile::invariants::rail_check [far [expr {$limit * 0.999}]] 80]
    set above [::ectile::invariants::rail_check [far [expr {$limit * 1.001}]] 80]
    list [lsearch -all -inline -glob $below {VSS rises*}] [llength [lsearch -all -inline -glob $above {VSS rises*}]]
} {{} 1}

test template-6.8 {the greater of two unequal feeds 30.96 um apart, in both orders} {
    set big [point_cell big 0.96 300 0.48]
    set small [point_cell small 0.96 100 0.48]
    list [dict get [::ectile::invariants::rail_figures [list $big [gap_cell 30] $small]] vdd Metal1] \
        [dict get [::ectile::invariants::rail_figures [list $small [gap_cell 30] $big]] vdd Metal1]
} {0.600 0.600}

# A held buffer's worst is the worse of its two states, which a network
# solve of each state alone gives again.
test template-6.9 {a held cell's figures are the worse of its states, each solved alone} {
    set cell [held_cell b 4.8 400 0.48 4.32]
    set row [list [gap_cell 9.6] $cell [gap_cell 9.6]]
    set held [dict get [::ectile::invariants::rail_raw $row ""] vdd segments Metal1 current_ma]
    set alone {}
    foreach x {0.48 4.32} {
        set one [dict replace $cell vdd [dict create feeds [list [list $x $x Metal1 ""]] vias {}]]
        lappend alone [dict get [::ectile::invariants::rail_raw [list [gap_cell 9.6] $one [gap_cell 9.6]] ""] vdd segments Metal1 current_ma]
    }
    expr {abs($held - max([lindex $alone 0], [lindex $alone 1])) < 1e-9 ? "equal" : "$held against $alone"}
} equal

test template-6.10 {a cell that draws current with no feed fails} -body {
    ::ectile::invariants::rail_check [list [dict replace [point_cell nofeed 1 10 0.5] vdd {feeds {} vias {}}]]
} -returnCodes error -result {rail: nofeed draws 10 uA and has no feed on VDD}

test template-6.11 {a garbled feed fails} -body {
    ::ectile::invariants::rail_check [list [point_cell garbled 1 10 0.5x]]
} -returnCodes error -result {rail: garbled has a VDD feed at "0.5x 0.5x"}

test template-6.12 {a feed outside its cell fails} -body {
    ::ectile::invariants::rail_check [list [point_cell outside 1 10 1.5]]
} -returnCodes error -result {rail: outside has a VDD feed at "1.5 1.5"}

test template-6.13 {a cell with no current key fails} -body {
    ::ectile::invariants::rail_check [list [dict remove [point_cell bare 1 10 0.5] current_ua]]
} -returnCodes error -result {rail: a cell has no current_ua}

test template-6.14 {a missing view fails} -body {
    ::ectile::invariants::rail_cell ectile_cmlbuf_1 [file join $scratch none.mag]
} -returnCodes error -match glob -result {*missing*}

test template-6.15 {a feed on a layer of no rail fails} -body {
    ::ectile::invariants::rail_check [list [point_cell odd 1 10 0.5 Metal4]]
} -returnCodes error -result {rail: odd has a VDD feed on "Metal4"}

test template-6.16 {a cell that feeds VDD from one output's load alone fails} -body {
    set cell [held_cell lame 4.8 400 0.48 4.32]
    dict set cell vdd feeds [lrange [dict get $cell vdd feeds] 0 0]
    ::ectile::invariants::rail_check [list $cell]
} -returnCodes error -result {rail: lame feeds VDD from the load of Y_N alone}

test template-6.17 {a garbled via fails} -body {
    set cell [point_cell via 0.96 10 0.48]
    dict set cell vss vias {{0.5x 0 1}}
    ::ectile::invariants::rail_check [list $cell]
} -returnCodes error -result {rail: via has a VSS via at "0.5x"}

# DENSEST ROWS
# Rows denser than the taps now allow: the bias with three X1, six X1, and
# X2 with X4 in one span, where LU.b as worded takes two, five and a tap
# between them.  A row of X8, each between taps, is the densest with an X8.
test template-7.1 {tap, bias, three X1 and tap keeps the rails} {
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
# No feed is doubled here: each rail takes the rows on either side of it.
proc straps {vdd vss} {
    return [dict create VDD $vdd VSS $vss]
}

proc at_straps {rows vdd vss} {
    ::ectile::invariants::rail_straps_check $rows [straps $vdd $vss] 0.80
}

proc summary_at {rows vdd vss} {
    lmap rail [::ectile::invariants::rail_straps_figures $rows [straps $vdd $vss] 0.80] {
        list [dict get $rail rail] [dict get $rail net] [dict get $rail summary Metal1]
    }
}

test template-8.1 {a row's rails each take its feeds, VSS under and VDD over} {
    summary_at [list [list [list [point_cell a 20 300 10] 0 R0]]] 0.24 0.24
} {{0 VSS 0.300} {1 VDD 0.300}}

test template-8.2 {two rows share the rail between them} {
    set cell [point_cell a 20 300 10]
    lmap rail [summary_at [list [list [list $cell 0 R0]] [list [list $cell 0 MX]]] 0.24 0.24] {lrange $rail 1 2}
} {{VSS 0.300} {VDD 0.600} {VSS 0.300}}

test template-8.3 {a feed just inside its Metal1 limit passes, and just past it fails} {
    set row [list [list [list [point_cell a 20 100 10] 0 R0]]]
    set ratio [dict get [lindex [::ectile::invariants::rail_straps_raw $row [straps 0.24 0.24] 0.80] 0] figures segments Metal1 ratio]
    set limit [expr {100.0 / $ratio}]
    list [at_straps [list [list [list [point_cell a 20 [expr {$limit * 0.999}] 10] 0 R0]]] 0.24 0.24] \
        [llength [at_straps [list [list [list [point_cell a 20 [expr {$limit * 1.001}] 10] 0 R0]]] 0.24 0.24]]
} {{} 2}

test template-8.4 {a mirrored cell's feed is taken from its other edge} {
    set mirrored [summary_at [list [list [list [point_cell a 10 300 2] 0 MY]]] 8.16 8.16]
    set moved [summary_at [list [list [list [point_cell a 10 300 8] 0 R0]]] 8.16 8.16]
    list [expr {$mirrored eq $moved}] [expr {$mirrored ne [summary_at [list [list [list [point_cell a 10 300 2] 0 R0]]] 8.16 8.16]}]
} {1 1}

test template-8.5 {the greater of two unequal cells, in both orders} {
    set big [point_cell big 10 300 5]
    set small [point_cell small 10 100 5]
    lmap row [list [list [list $big 0 R0] [list $small 10 R0]] [list [list $small 0 R0] [list $big 10 R0]]] {
        lindex [summary_at [list $row] {0.24 19.92} {0.24 19.92}] 1 2
    }
} {0.211 0.211}

test template-8.13 {a net with no strap fails} -body {
    at_straps [list [list [list [point_cell a 20 300 10] 0 R0]]] {} 0.24
} -returnCodes error -result {rail: VDD has no strap}

test template-8.14 {a garbled strap fails} -body {
    at_straps [list [list [list [point_cell a 20 300 10] 0 R0]]] 0.24 0x
} -returnCodes error -result {rail: VSS strap at "0x"}

test template-8.15 {overlapping straps fail} -body {
    at_straps [list [list [list [point_cell a 20 300 10] 0 R0]]] {0.24 0.72} 0.24
} -returnCodes error -result {rail: VDD straps at 0.24 and 0.72 um overlap}

test template-8.16 {a garbled placement fails} -body {
    at_straps [list [list [list [point_cell a 20 300 10] x R0]]] 0.24 0.24
} -returnCodes error -result {rail: a in row 0 placed at "x"}

test template-8.17 {a garbled orientation fails} -body {
    at_straps [list [list [list [point_cell a 20 300 10] 0 R90]]] 0.24 0.24
} -returnCodes error -result {rail: a in row 0 has orientation "R90"}

test template-8.18 {two upright rows that would share a rail of two nets fail} -body {
    set cell [point_cell a 20 300 10]
    at_straps [list [list [list $cell 0 R0]] [list [list $cell 0 R0]]] 0.24 0.24
} -returnCodes error -result {rail: rail 1 is VDD over row 0 and VSS under row 1}

test template-8.19 {a row with cells of two orientations fails} -body {
    set cell [point_cell a 20 300 10]
    at_straps [list [list [list $cell 0 R0] [list $cell 20 MX]]] 0.24 0.24
} -returnCodes error -result {rail: row 0 has VSS at the bottom of one cell and VDD of another}

test template-8.21 {a cell with no current key fails} -body {
    at_straps [list [list [list [dict remove [point_cell bare 1 10 0.5] current_ua] 0 R0]]] 0.24 0.24
} -returnCodes error -result {rail: row 0: a cell has no current_ua}

test template-8.22 {no rows fail} -body {
    at_straps {} 0.24 0.24
} -returnCodes error -result {rail: no rows}

test template-8.23 {a garbled strap width fails} -body {
    ::ectile::invariants::rail_straps_check [list [list [list [point_cell a 20 300 10] 0 R0]]] [straps 0.24 0.24] 0.8x
} -returnCodes error -result {rail: strap width "0.8x" is not a width}

cleanupTests
