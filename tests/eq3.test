package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases eq3]
source [file join $root study eq3.tcl]
namespace path ::ectile::eq3

file mkdir [file join $root build run eq3_test]
configure -tmpdir [file join $root build run eq3_test]
set scratch [makeDirectory eq3_scratch]

proc Near {expected actual} {
    if {![string is double -strict $expected] || ![string is double -strict $actual]} {
        return 0
    }
    return [expr {abs($actual - $expected) <= 1e-6 * abs($expected)}]
}
customMatch near Near

proc case {name} {
    global cases
    return [file join $cases $name]
}

proc write_case {name text} {
    set path [file join $::scratch $name]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

# A copy of a case with from replaced by to; from must be in the case.
proc variant {name from to} {
    set text [read_text [case $name]]
    if {[string first $from $text] < 0} {
        error "variant: \"$from\" is not in $name"
    }
    return [write_case variant_$name [string map [list $from $to] $text]]
}

# The check on the one-drive case; options as for check.
proc check_case {args} {
    set settings [dict create deck [case good.out] mag [case eq3_strap.mag] \
                      spice [case good.net] tech [case extract.tech] \
                      options {drives 1 sheet 7.0 contact 15.0}]
    foreach {key value} $args {
        dict set settings $key $value
    }
    dict with settings {
        return [check $deck [dict create 1 [list $mag $spice]] $tech $options]
    }
}

proc row {result name} {
    return [dict get [lindex $result 0] $name]
}

proc failures {result} {
    return [lindex $result 1]
}

# DECK REPORT
test eq3-1.1 {a deck report reads every pair} -body {
    set values [read_report [case good.out]]
    list [dict size $values] [dict get $values eq3_x1_model_poly_ohm_ss]
} -result {24 0.480769}

test eq3-1.2 {a garbled value fails} -body {
    read_report [case garbled.out]
} -returnCodes error -match glob -result {*garbled.out:2: unparsed line*}

test eq3-1.3 {a name given twice fails} -body {
    read_report [case twice.out]
} -returnCodes error -match glob -result {*eq3_rsh_rsil_tt given twice*}

test eq3-1.4 {a missing report fails} -body {
    read_report [case nothing.out]
} -returnCodes error -match glob -result {eq3: no file *nothing.out}

test eq3-1.5 {an empty report fails} -body {
    read_report [case empty.out]
} -returnCodes error -match glob -result {*holds no values}

test eq3-1.6 {a value the deck did not print fails} -body {
    value [read_report [case good.out]] eq3_x2_fingers_tt
} -returnCodes error -result {eq3: the deck printed no eq3_x2_fingers_tt}

test eq3-1.7 {an ngspice error line in the report fails} -body {
    read_report [write_case error.out "eq3_rshg_tt = 3\nError: no such device or model name n.xtt.x1w1\n"]
} -returnCodes error -match glob -result {*error.out:2: unparsed line*}

# KIT RESISTANCES
test eq3-2.1 {the nominal style's pc, via1 and Metal1, in ohm} -body {
    kit_resistances [case extract.tech]
} -result {pc 15.0 via1 9.0 m1 0.11 m2 0.088}

test eq3-2.2 {an extract section without via1 fails} -body {
    kit_resistances [variant extract.tech " contact via1           9000\n" ""]
} -returnCodes error -match glob -result {*no via1 resistance in the nominal extract style}

test eq3-2.3 {a garbled contact value fails} -body {
    kit_resistances [variant extract.tech "contact pc            15000" "contact pc            15k"]
} -returnCodes error -match glob -result {*pc resistance "15k" is not a positive number}

test eq3-2.4 {a missing tech file fails} -body {
    kit_resistances [case nothing.tech]
} -returnCodes error -match glob -result {eq3: no file *}

# MAGIC NETLIST
test eq3-3.1 {the gate net of A: gates and devices, continuation joined} -body {
    set net [gate_net [read_netlist [case good.net]] A_N]
    list [dict get $net gates] [llength [dict get $net resistors]] \
        [lmap d [dict get $net devices] {lrange $d 0 1}] [lindex [dict get $net devices] end 3]
} -match glob -result {{A_N.t1 A_N.t0} 4 {{X1 A_N.t1} {X3 A_N.t0}} 0.13*}

test eq3-3.2 {a pin without Magic's network fails} -body {
    gate_net [read_netlist [variant good.net "R0 A A.n0 9.62" "R0 A.n9 A.n0 9.62"]] A
} -returnCodes error -result {eq3: Magic's netlist has no resistance network at pin A}

test eq3-3.3 {a resistor from A to another net fails} -body {
    gate_net [read_netlist [variant good.net "R2 A.n0 A.n1 0.27" "R2 A.n0 A_N.n1 0.27"]] A
} -returnCodes error -result {eq3: resistor A.n0 A_N.n1 joins A to another net}

test eq3-3.4 {a garbled resistor fails} -body {
    read_netlist [variant good.net "R1 A.n0 A.t1 15.0" "R1 A.n0 A.t1 15.0x"]
} -returnCodes error -match glob -result {*unparsed resistor "R1 A.n0 A.t1 15.0x"}

test eq3-3.5 {a netlist without its .subckt line fails} -body {
    read_netlist [variant good.net ".subckt eq3_strap A A_N" ""]
} -returnCodes error -match glob -result {*holds no .subckt line}

test eq3-3.6 {a missing netlist fails} -body {
    read_netlist [case nothing.net]
} -returnCodes error -match glob -result {eq3: no file *}

test eq3-3.7 {a cell without the pin fails} -body {
    gate_net [read_netlist [case good.net]] B
} -returnCodes error -result {eq3: the cell has no pin B}

test eq3-3.8 {a device without its length fails} -body {
    read_netlist [variant good.net "ps=2u w=0.5u l=0.13u\nX1" "ps=2u w=0.5u\nX1"]
} -returnCodes error -match glob -result {*unparsed device "X0 *}

# NETWORK REDUCTION
test eq3-4.1 {pin to gates: the via, then 15 ohm beside 15.27 ohm} -body {
    set net [gate_net [read_netlist [case good.net]] A]
    two_terminal [dict get $net resistors] A [dict get $net gates]
} -match near -result [expr {9.62 + 15.0 * 15.27 / 30.27}]

test eq3-4.2 {a gate the pin does not reach fails} -body {
    set net [gate_net [read_netlist [variant good.net "R3 A.n1 A.t0 15.0" "R3 A.n5 A.t0 15.0"]] A]
    two_terminal [dict get $net resistors] A [dict get $net gates]
} -returnCodes error -result {eq3: gate node A.t0 is not reached from A}

test eq3-4.3 {a pin that reaches no gate fails} -body {
    two_terminal {{A A.n0 9.0} {A.n1 A.t0 15.0}} A {A.t0}
} -returnCodes error -result {eq3: no path from A to the gates}

test eq3-4.4 {the contacts in parallel} -body {
    set net [gate_net [read_netlist [case good.net]] A]
    contact_share [dict get $net resistors] [dict get $net gates]
} -match near -result 7.5

test eq3-4.5 {a gate without a contact resistor fails} -body {
    contact_share {{A A.n0 9.0} {A.n0 A.t0 15.0}} {A.t0 A.t1}
} -returnCodes error -result {eq3: gate node A.t1 has no contact resistor}

test eq3-4.6 {a resistor of no ohm fails} -body {
    read_netlist [variant good.net "R2 A.n0 A.n1 0.27" "R2 A.n0 A.n1 0"]
} -returnCodes error -match glob -result {*resistor of 0.0 ohm}

# DRAWN STRAP
test eq3-5.1 {the strap of A: pin run, one via, two pcs, lead and pitch at 0.21 um} -body {
    set strap [drawn_strap [read_mag [case eq3_strap.mag]] A A_N]
    list [lmap v [dict get $strap pin] {format %.3f $v}] [dict get $strap vias] \
        [lmap x [dict get $strap pcs] {format %.3f $x}] \
        [lmap s [dict get $strap steps] {lmap v $s {format %.3f $v}}]
} -result {{0.380 0.200} 1 {0.565 1.075} {{0.865 0.210} {0.510 0.210}}}

test eq3-5.11 {the necks from the channel to each pc} -body {
    set strap [drawn_strap [read_mag [case eq3_strap.mag]] A A_N]
    lmap neck [dict get $strap necks] {lmap v $neck {format %.3f $v}}
} -result {{0.300 0.130} {0.300 0.130}}

test eq3-5.12 {a pc without a channel under it fails} -body {
    drawn_strap [read_mag [variant eq3_strap.mag "rect 202 0 228 100\n" ""]] A A_N
} -returnCodes error -result {eq3: no channel under the pc at x 1.075 um}

test eq3-5.2 {the strap of A_N runs the other way} -body {
    set strap [drawn_strap [read_mag [case eq3_strap.mag]] A_N A]
    lmap x [dict get $strap pcs] {format %.3f $x}
} -result {4.085 3.575}

test eq3-5.3 {a via1 that Magic split into tiles is one cut} -body {
    set mag [variant eq3_strap.mag "rect -80 156 -40 196\n" \
                 "rect -80 186 -40 196\nrect -80 166 -40 186\nrect -80 156 -40 166\n"]
    dict get [drawn_strap [read_mag $mag] A A_N] vias
} -result 1

test eq3-5.4 {two via1 cuts under a wider pin count two} -body {
    set text [read_text [case eq3_strap.mag]]
    set text [string map [list "rect -80 156 -40 196\n" "rect -80 156 -40 196\nrect -140 156 -100 196\n" \
                              "rlabel metal2 -80 100 -40 250 0 A" "rlabel metal2 -140 100 -40 250 0 A"] $text]
    set strap [drawn_strap [read_mag [write_case two_vias.mag $text]] A A_N]
    list [dict get $strap vias] [format %.3f [lindex [dict get $strap steps] 0 0]]
} -result {2 1.015}

test eq3-5.5 {a via1 area larger than one cut fails} -body {
    set mag [variant eq3_strap.mag "rect -80 156 -40 196\n" "rect -80 156 -40 246\n"]
    drawn_strap [read_mag $mag] A A_N
} -returnCodes error -result {eq3: a via1 area under pin A is larger than one cut}

test eq3-5.6 {a cell without the pin's label fails} -body {
    set mag [variant eq3_strap.mag "rlabel metal2 -80 100 -40 250 0 A\n" ""]
    drawn_strap [read_mag $mag] A A_N
} -returnCodes error -result {eq3: the cell has no label A}

test eq3-5.7 {another scale fails} -body {
    read_mag [variant eq3_strap.mag "magscale 1 2" "magscale 1 1"]
} -returnCodes error -match glob -result {*magscale "1 1", not 1 2}

test eq3-5.8 {a garbled rect fails} -body {
    read_mag [variant eq3_strap.mag "rect 97 160 129 192" "rect 97 160 129 19.2"]
} -returnCodes error -match glob -result {*unparsed rect "rect 97 160 129 19.2"}

test eq3-5.9 {a pin without a via1 fails} -body {
    drawn_strap [read_mag [variant eq3_strap.mag "rect -80 156 -40 196\n" ""]] A A_N
} -returnCodes error -result {eq3: no via1 under pin A}

test eq3-5.10 {a strap broken in y fails} -body {
    set mag [variant eq3_strap.mag "rect 129 160 199 192\n" ""]
    drawn_strap [read_mag $mag] A A_N
} -returnCodes error -match glob -result {eq3: no Metal1 strap at x 0.820 um*}

# LADDER
# 9 ohm via, a lead of 0.865 um and a step of 0.51 um at 0.11 ohm/sq and
# 0.21 um, pcs of 15 ohm
test eq3-6.1 {the contact and metal term by hand} -body {
    set strap [dict create pin {0.38 0.2} vias 1 pcs {0.565 1.075} steps {{0.865 0.21} {0.51 0.21}}]
    lindex [strap_term $strap 0.088 9.0 0.11 15.0] 0
} -match near -result [expr {0.088 * 0.38 / 0.2 + 9.0 + 0.11 * 0.865 / 0.21 +
                             1.0 / (1.0 / 15.0 + 1.0 / (15.0 + 0.11 * 0.51 / 0.21))}]

test eq3-6.2 {two vias halve the via} -body {
    set strap [dict create pin {0.0 0.2} vias 2 pcs {0.565} steps {{0.0 0.21}}]
    strap_term $strap 0.088 9.0 0.11 15.0
} -result {19.5 0.0 4.5}

# COMPARISON
test eq3-7.1 {just inside the tolerance above and below} -body {
    list [lindex [compare 1.0199 1.0 0.02] 1] [lindex [compare 0.9801 1.0 0.02] 1]
} -result {1 1}

test eq3-7.2 {just past the tolerance above and below} -body {
    list [lindex [compare 1.0201 1.0 0.02] 1] [lindex [compare 0.9799 1.0 0.02] 1]
} -result {0 0}

test eq3-7.3 {a garbled value fails} -body {
    compare 1.0x 1.0 0.02
} -returnCodes error -result {eq3: value "1.0x" is not a number}

test eq3-7.4 {a zero reference fails} -body {
    compare 1.0 0 0.02
} -returnCodes error -match glob -result {eq3: cannot compare*}

# THE CHECK ON ONE DRIVE
test eq3-8.1 {the one-drive case passes every comparison} -body {
    set result [check_case]
    list [failures $result] [format %.4f [row $result eq3_x1_a_term_ohm]] \
        [format %.4f [row $result eq3_x1_a_gate_net_ratio]] [format %.4f [row $result eq3_x1_poly_ratio_ss]] \
        [format %.4f [row $result eq3_x1_a_neck_ohm]]
} -result [list {} 17.1865 1.0000 1.0000 [format %.4f [expr {7.0 * 0.3 / 0.13 / 2}]]]

# Magic's via made so that the gate net reads ratio times the term.
proc via_for {ratio} {
    set good [check_case]
    set rest [expr {[row $good eq3_x1_a_magic_ohm] - 9.62}]
    return [format %.9g [expr {$ratio * [row $good eq3_x1_a_term_ohm] - $rest}]]
}

test eq3-8.2 {a gate net just past the tolerance above fails} -body {
    failures [check_case spice [variant good.net "R0 A A.n0 9.62" "R0 A A.n0 [via_for 1.0201]"]]
} -match glob -result {{x1 A: Magic's gate net * ratio 1.0201 past 0.02}}

test eq3-8.3 {a gate net just past the tolerance below fails} -body {
    failures [check_case spice [variant good.net "R0 A A.n0 9.62" "R0 A A.n0 [via_for 0.9799]"]]
} -match glob -result {{x1 A: Magic's gate net * ratio 0.9799 past 0.02}}

test eq3-8.4 {a gate net just inside the tolerance passes} -body {
    list [failures [check_case spice [variant good.net "R0 A A.n0 9.62" "R0 A A.n0 [via_for 1.0199]"]]] \
        [failures [check_case spice [variant good.net "R0 A A.n0 9.62" "R0 A A.n0 [via_for 0.9801]"]]]
} -result {{} {}}

proc contacts_at {ratio} {
    set r [format %.9g [expr {15.0 * $ratio}]]
    set text [read_text [case good.net]]
    set text [string map [list "R1 A.n0 A.t1 15.0" "R1 A.n0 A.t1 $r" "R3 A.n1 A.t0 15.0" "R3 A.n1 A.t0 $r"] $text]
    return [write_case contacts.net $text]
}

test eq3-8.5 {contacts just past the tolerance above and below fail} -body {
    list [failures [check_case spice [contacts_at 1.0201]]] [failures [check_case spice [contacts_at 0.9799]]]
} -match glob -result {{{x1 A: Magic's contacts * ratio 1.0201 past 0.02}} {{x1 A: Magic's contacts * ratio 0.9799 past 0.02}}}

test eq3-8.6 {contacts just inside the tolerance pass} -body {
    list [failures [check_case spice [contacts_at 1.0199]]] [failures [check_case spice [contacts_at 0.9801]]]
} -result {{} {}}

# The model's poly part at tt made so that eq. 3 reads ratio times it.
proc poly_at {ratio} {
    set eq3_poly [::ectile::sizing::gate_resistance 7 0.5 2 0.13 0 1]
    set model [format %.9g [expr {$eq3_poly / $ratio / 4.0 / (7.0 / 3.0)}]]
    return [variant good.out "eq3_x1_model_poly_ohm_tt = 0.480769" "eq3_x1_model_poly_ohm_tt = $model"]
}

test eq3-8.7 {a poly term just past the tolerance above and below fails} -body {
    list [failures [check_case deck [poly_at 1.0201]]] [failures [check_case deck [poly_at 0.9799]]]
} -match glob -result {{{x1 tt: eq. 3's poly * ratio 1.0201 past 0.02}} {{x1 tt: eq. 3's poly * ratio 0.9799 past 0.02}}}

test eq3-8.8 {a poly term just inside the tolerance passes} -body {
    list [failures [check_case deck [poly_at 1.0199]]] [failures [check_case deck [poly_at 0.9801]]]
} -result {{} {}}

test eq3-8.9 {a sizing sheet just past rsh_rsil above and below fails} -body {
    list [failures [check_case options {drives 1 sheet 7.0357 contact 15.0}]] \
        [failures [check_case options {drives 1 sheet 6.9643 contact 15.0}]] \
        [failures [check_case options {drives 1 sheet 7.0343 contact 15.0}]]
} -match glob -result {{{sizing's gate sheet 7.0357 ohm/sq is not rsh_rsil*}} {{sizing's gate sheet 6.9643 ohm/sq*}} {}}

test eq3-8.10 {a finger Magic does not find fails} -body {
    set spice [variant good.net "X2 d3 A.t0 d1 sub sg13_lv_nmos" "X2 d3 B d1 sub sg13_lv_nmos"]
    failures [check_case spice $spice]
} -match glob -result {{x1 A: Magic finds 1 gates, the deck runs 2 fingers} {x1 A: Magic's contacts *}*}

test eq3-8.11 {a finger of another width fails} -body {
    set spice [variant good.net "pd=2.02u as=95f ps=0.88u w=0.5u l=0.13u\nX3" "pd=2.02u as=95f ps=0.88u w=0.6u l=0.13u\nX3"]
    failures [check_case spice $spice]
} -match glob -result {{x1 A: Magic's X2 is 0.6* x 0.13* um, the deck's finger 0.5 x 0.13 um}}

proc width_at {w} {
    variant good.net "pd=2.02u as=95f ps=0.88u w=0.5u l=0.13u\nX3" "pd=2.02u as=95f ps=0.88u w=${w}u l=0.13u\nX3"
}

test eq3-8.20 {a finger just past 0.1 nm wider or narrower fails, one within passes} -body {
    list [llength [failures [check_case spice [width_at 0.5002]]]] \
        [llength [failures [check_case spice [width_at 0.4998]]]] \
        [failures [check_case spice [width_at 0.50005]]]
} -result {1 1 {}}

test eq3-8.21 {a finger without its pc on the strap fails} -body {
    failures [check_case mag [variant eq3_strap.mag "rect 199 160 231 192\n" ""]]
} -match glob -result {{x1 A: 1 pcs drawn on the strap, 2 fingers} *}

test eq3-8.12 {a deck without the ss poly part fails} -body {
    check_case deck [variant good.out "eq3_x1_model_poly_ohm_ss = 0.480769\n" ""]
} -returnCodes error -result {eq3: the deck printed no eq3_x1_model_poly_ohm_ss}

test eq3-8.13 {a garbled deck fails} -body {
    check_case deck [variant good.out "eq3_x1_ngcon_tt = 2" "eq3_x1_ngcon_tt = two"]
} -returnCodes error -match glob -result {*unparsed line "eq3_x1_ngcon_tt = two"}

test eq3-8.14 {a missing netlist fails} -body {
    check_case spice [case nothing.net]
} -returnCodes error -match glob -result {eq3: no file *nothing.net}

test eq3-8.15 {a missing cell fails} -body {
    check_case mag [case nothing.mag]
} -returnCodes error -match glob -result {eq3: no file *nothing.mag}

test eq3-8.16 {a missing tech file fails} -body {
    check_case tech [case nothing.tech]
} -returnCodes error -match glob -result {eq3: no file *nothing.tech}

test eq3-8.17 {a drive without an extracted cell fails} -body {
    check_case options {drives {1 2} sheet 7.0 contact 15.0}
} -returnCodes error -result {eq3: no extracted cell of drive 2}

test eq3-8.18 {fingers that differ between the corners fail} -body {
    check_case deck [variant good.out "eq3_x1_fingers_ss = 2" "eq3_x1_fingers_ss = 3"]
} -returnCodes error -result {eq3: the deck's x1 fingers differs between tt and ss}

test eq3-8.19 {the report holds a number for every row and lists each miss} -body {
    set result [check_case deck [poly_at 1.0201]]
    set text [report_text {*}$result]
    list [regexp -all -line {^\w+ = [-+0-9.e]+$} $text] [regexp -all -line {^MISS } $text] \
        [regexp -line {^eq3_failures = 1$} $text]
} -result {49 1 1}

# COMMAND LINE
test eq3-9.1 {the check exits 1 on a missing deck report} -body {
    exec [info nameofexecutable] [file join $root study eq3.tcl] check \
        [case nothing.out] $scratch [file join $scratch out.txt]
} -returnCodes error -match glob -result {*no file*nothing.out*}

test eq3-9.2 {a wrong command fails} -body {
    exec [info nameofexecutable] [file join $root study eq3.tcl] chek
} -returnCodes error -match glob -result {usage: *}

# FINGERS FOR THE DECK
test eq3-10.1 {one side of the pair from the CDL} -body {
    cdl_fingers [case good.cdl]
} -result {2 1.1800 0.1300}

test eq3-10.2 {sides that differ fail} -body {
    cdl_fingers [variant good.cdl "XMAN Y A_N TAIL VSS sg13_lv_nmos w=2.36u l=0.13u ng=2" \
                     "XMAN Y A_N TAIL VSS sg13_lv_nmos w=2.36u l=0.13u ng=3"]
} -returnCodes error -match glob -result {*the two sides of the pair differ}

test eq3-10.3 {a pair device without ng fails} -body {
    cdl_fingers [variant good.cdl "XMA Y_N A TAIL VSS sg13_lv_nmos w=2.36u l=0.13u ng=2" \
                     "XMA Y_N A TAIL VSS sg13_lv_nmos w=2.36u l=0.13u"]
} -returnCodes error -match glob -result {*XMA has no ng}

test eq3-10.4 {a CDL without the A_N device fails} -body {
    cdl_fingers [variant good.cdl "XMAN Y A_N TAIL VSS sg13_lv_nmos w=2.36u l=0.13u ng=2\n" ""]
} -returnCodes error -match glob -result {*not one device on A and one on A_N}

test eq3-10.5 {study/eq3.spi is what study/eq3.tcl writes} -body {
    set fresh [file join $scratch eq3.spi]
    exec [info nameofexecutable] [file join $root study eq3.tcl] fingers $fresh
    expr {[read_text $fresh] eq [read_text [file join $root study eq3.spi]]}
} -result 1

# MAGIC'S NETWORK OF THE CASE CELL
# study/eq3_extract.tcl on the case cell, in a scratch folder.
proc extract_case {cell} {
    global root scratch
    set folder [file join $scratch magic_$cell]
    file delete -force $folder
    file mkdir $folder
    if {[file exists [case $cell.mag]]} {
        file copy [case $cell.mag] $folder
    }
    set rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set here [pwd]
    try {
        cd $folder
        exec env ECTILE_CELL=$cell magic -dnull -noconsole -rcfile $rcfile \
            [file join $root study eq3_extract.tcl] < /dev/null 2>@1
    } finally {
        cd $here
    }
    return [file join $folder gate.spice]
}

test eq3-11.1 {Magic's network of the case cell passes the check} -body {
    set spice [extract_case eq3_strap]
    set result [check_case spice $spice \
                    tech [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2-extract.tech]]
    list [failures $result] [expr {[row $result eq3_x1_a_magic_ohm] > 16.0}]
} -result {{} 1}

test eq3-11.2 {the extraction of a missing cell exits 1} -body {
    extract_case nocell
} -returnCodes error -match glob -result {*eq3: no nocell.mag in*}

cleanupTests
