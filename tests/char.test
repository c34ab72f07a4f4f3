package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]
source [file join $root sizing cells.tcl]
set cases [file join $root tests cases char]
namespace path ::ectile::char

proc read_case {name} {
    global cases
    set f [open [file join $cases $name]]
    set text [read $f]
    close $f
    return $text
}

# The venv that .ci/run makes, else the characteriser's own.
proc venv_python {} {
    global root
    foreach folder {venv venv_char} {
        set python [file join $root build $folder bin python]
        if {[file executable $python]} {
            return $python
        }
    }
    error "no venv with liberty-parser under build/; .ci/run makes build/venv"
}

# DECK OUTPUT
test char-1.1 {a whole output is read} {
    dict get [read_output deck.sp [read_case good.out]] delay_rise
} 1.12639E-11

test char-1.2 {a failed measure fails and names the deck} -body {
    read_output build/run/char_tt_A_Y_s2_l1/deck.sp [read_case failed.out]
} -returnCodes error -match glob -result {char: deck build/run/char_tt_A_Y_s2_l1/deck.sp: bench output holds an error: Error: measure  cross_rise*}

test char-1.3 {a garbled figure fails and names the deck} -body {
    read_output build/run/char_ss_AN_YN_s0_l0/deck.sp [read_case garbled.out]
} -returnCodes error -match glob -result {char: deck build/run/char_ss_AN_YN_s0_l0/deck.sp: bench figure transition_rise is not a number*}

test char-1.4 {an output cut off before the run ended fails and names the deck} -body {
    read_output build/run/char_tt_A_Y_s2_l1/deck.sp [read_case truncated.out]
} -returnCodes error -result {char: deck build/run/char_tt_A_Y_s2_l1/deck.sp: the output is cut off before the run ended}

test char-1.5 {a figure missing from a finished run fails and names the deck} -body {
    read_output deck.sp [string map {"swing_fall = 0.377763" ""} [read_case good.out]]
} -returnCodes error -result {char: deck deck.sp: bench output has no figure swing_fall}

test char-1.6 {an ngspice error fails and names the deck} -body {
    read_output deck.sp [read_case error.out]
} -returnCodes error -match glob -result {char: deck deck.sp: bench output holds an error*}

test char-1.7 {a transition of zero fails, never read as a figure} -body {
    read_output deck.sp [string map {"transition_fall = 1.7769E-11" "transition_fall = 0"} [read_case good.out]]
} -returnCodes error -result {char: deck deck.sp: transition_fall is 0, and it must be above zero}

test char-1.8 {a negative delay is kept} {
    dict get [read_output deck.sp [string map {"delay_fall = 1.60203E-11" "delay_fall = -5.1E-12"} [read_case good.out]]] delay_fall
} -5.1E-12

# GREATEST AND LEAST
test char-2.1 {the greatest of unequal values, in both orders} {
    list [greatest {rise 2.1 fall 2.2}] [greatest {fall 2.2 rise 2.1}]
} {fall fall}

test char-2.2 {the least of unequal values, in both orders} {
    list [least {rise 2.1 fall 2.2}] [least {fall 2.2 rise 2.1}]
} {rise rise}

test char-2.3 {nothing to pick from fails} -body {
    greatest {}
} -returnCodes error -result {char: nothing to take the greatest of}

test char-2.4 {a word among the values fails} -body {
    greatest {rise 2.1 fall none}
} -returnCodes error -result {char: fall is none, no number}

test char-2.5 {the larger leakage state is the cell's, in both orders} {
    set first [dict create "A&!A_N" 254.9 "!A&A_N" 254.7]
    set second [dict create "!A&A_N" 254.7 "A&!A_N" 254.9]
    list [greatest $first] [greatest $second]
} {A&!A_N A&!A_N}

test char-2.6 {the slower of two arcs, in both orders} {
    list [greatest {A_Y 16.02 AN_YN 16.10}] [greatest {AN_YN 16.10 A_Y 16.02}]
} {AN_YN AN_YN}

# GRID LIMITS
test char-3.1 {the committed grid keeps its limits} {
    list [llength [grid slew]] [llength [grid load]]
} {8 6}

test char-3.2 {an axis of three points passes, of two fails} -body {
    check_axis slew {5 10 20}
    check_axis slew {5 10}
} -returnCodes error -result {char: the slew axis has 2 points; it needs at least 3}

test char-3.3 {an axis of eight points passes, of nine fails} -body {
    check_axis slew {1 2 4 8 16 32 64 128}
    check_axis slew {1 2 4 8 16 32 64 128 256}
} -returnCodes error -result {char: the slew axis has 9 points; it may have at most 8}

test char-3.4 {a step of 2.5 times passes, just past it fails} -body {
    check_axis load {2 5 10}
    check_axis load {2 5.01 10}
} -returnCodes error -result {char: the load axis steps from 2 to 5.01, more than 2.5 times}

test char-3.5 {an axis that does not rise fails} -body {
    check_axis slew {5 10 10 20}
} -returnCodes error -result {char: the slew axis does not rise at 10}

test char-3.6 {a zero point fails} -body {
    check_axis slew {0 10 20}
} -returnCodes error -result {char: the slew axis holds 0; every point must be a number above zero}

test char-3.7 {a load axis from one X1 input passes, from just above fails} -body {
    check_loads {5 10 20 40} 5
    check_loads {5.01 10 20 40} 5
} -returnCodes error -result {char: the load axis starts at 1 X1 inputs, above 1}

test char-3.8 {a load axis to eight X1 inputs passes, to just short fails} -body {
    check_loads {5 10 20 40} 5
    check_loads {5 10 20 39.9} 5
} -returnCodes error -result {char: the load axis ends at 7.98 X1 inputs, short of 8}

test char-3.9 {an input ramp of half the deck's hold passes, just past it fails} -body {
    edge_times 900e-12
    edge_times 901e-12
} -returnCodes error -result {char: an input transition of 901 ps ramps for more than half the 3000 ps hold}

# HAND CHECKS ON THE COMMITTED LIBRARIES
# The X1 draws its tail current whatever its state, so its static power is
# VDD times the tail current of sizing: 1.2 V x 200 uA = 240 uW at tt and
# 1.08 V x 200 uA = 216 uW at ss.  The mirror holds the tail within 15 %
# (spec row x1_tail), so 15 % catches a factor of 2.
foreach {corner vdd} {tt 1.2 ss 1.08} {
    test char-4.1-$corner "static power at $corner is VDD times the tail current within 15 %" -body {
        set text [read_text [file join $root lib [corner $corner lib].lib]]
        set body [group_body $text "cell (ectile_cmlbuf_1)"]
        regexp {cell_leakage_power : ([\d.eE+-]+);} $body -> leakage
        set hand [expr {$vdd * [::ectile::sizing::cell_current_ua ectile_cmlbuf_1] * 1e3}]
        list [format %.0f $hand] [expr {abs($leakage - $hand) <= 0.15 * $hand}]
    } -result [list [format %.0f [expr {$vdd * 200e3}]] 1]
}

test char-4.2 {the hand check fails on twice the power} {
    set hand [expr {1.2 * 200 * 1e3}]
    expr {abs(2 * 254812 - $hand) <= 0.15 * $hand}
} 0

# VERILOG DELAYS AGAINST THEIR LIBERTY ENTRIES
set typical [file join $root lib [corner tt lib].lib]
set verilog [file join $root verilog ectile_cmlbuf_1.v]

test char-5.1 {every Verilog delay is the Liberty entry named beside it} -body {
    exec [venv_python] [file join $root char specify.py] $typical $verilog
} -match glob -result {4 delays read, 0 differ}

test char-5.2 {one delay taken a grid step off its entry fails} -setup {
    set scratch [makeDirectory char_scratch]
    set text [read_text $verilog]
    # the rise delay of (A => Y) from entry [2][2] while it names [2][1]
    set lib [read_text $typical]
    set wrong [entry $lib ectile_cmlbuf_1 Y cell_rise 2 2]
    set right [entry $lib ectile_cmlbuf_1 Y cell_rise 2 1]
    set f [open [file join $scratch step.v] w]
    puts -nonewline $f [string map [list "(A => Y) = ($right," "(A => Y) = ($wrong,"] $text]
    close $f
} -body {
    list [catch {exec [venv_python] [file join $root char specify.py] $typical [file join $scratch step.v]} output] \
        [regexp {cell_rise is \S+, and the Liberty entry \[2\]\[1\]} $output]
} -cleanup {
    removeDirectory char_scratch
} -result {1 1}

test char-5.3 {a Liberty copy whose entry moved by one in its last digit fails} -setup {
    set scratch [makeDirectory char_scratch]
    set lib [read_text $typical]
    set right [entry $lib ectile_cmlbuf_1 Y cell_fall 2 1]
    regexp {^(.*?)(\d)((?:[eE][-+]?\d+)?)$} $right -> head digit tail
    set moved $head[expr {($digit + 1) % 10}]$tail
    set body [group_body [group_body [group_body $lib "cell (ectile_cmlbuf_1)"] "pin (Y)"] "timing ()"]
    regexp {cell_fall \((\w+)\) \{} $body -> template
    set table [group_body $body "cell_fall ($template)"]
    set rows [regexp -all -inline {"[^"]*"} [lindex [regexp -inline {values\s*\((.*)\)} $table] 1]]
    set row [lindex $rows 2]
    set cells [split [string trim $row \"] ,]
    lset cells 1 " $moved"
    set changed "\"[join $cells ,]\""
    set f [open [file join $scratch step.lib] w]
    puts -nonewline $f [string map [list $table [string map [list $row $changed] $table]] $lib]
    close $f
} -body {
    list [catch {exec [venv_python] [file join $root char specify.py] [file join $scratch step.lib] $verilog} output] \
        [regexp {cell_fall is \S+, and the Liberty entry \[2\]\[1\]} $output]
} -cleanup {
    removeDirectory char_scratch
} -result {1 1}

test char-5.4 {a missing Liberty file fails} -body {
    list [catch {exec [venv_python] [file join $root char specify.py] [file join $root lib nokit.lib] $verilog} output] $output
} -match glob -result {1 *missing: */lib/nokit.lib*}

test char-5.5 {the Tcl reader finds the entries the Verilog names} {
    set lib [read_text $typical]
    set text [read_text $verilog]
    regexp {\(A => Y\) = \(([^,]+), ([^)]+)\)} $text -> rise fall
    list [expr {$rise == [entry $lib ectile_cmlbuf_1 Y cell_rise 2 1]}] [expr {$fall == [entry $lib ectile_cmlbuf_1 Y cell_fall 2 1]}]
} {1 1}

# SIGNOFF SETTINGS AGAINST SIZING
# signoff/models.toml writes the levels and IREF as numbers; they must be
# the stated swing and x1_iref that the decks use.
test char-6.1 {models.toml drives the stated swing and feeds x1_iref} {
    set text [read_text [file join $root signoff models.toml]]
    set swing [::ectile::sizing::x1 stated_swing_v]
    set iref [format %g [::ectile::sizing::x1 iref_ua]]
    list [regexp "A = \\\[\"vdd - $swing\", \"vdd\"\\\]" $text] [regexp "\niref 0 iref ${iref}u\n" $text]
} {1 1}

# An output reads 0 at most 80 % of the swing below VDD and 1 at least 20 %
# below, the Liberty's slew thresholds.
test char-6.2 {models.toml reads the outputs at 20 and 80 % of the stated swing} {
    set text [read_text [file join $root signoff models.toml]]
    set swing [::ectile::sizing::x1 stated_swing_v]
    set low [format %g [expr {0.8 * $swing}]]
    set high [format %g [expr {0.2 * $swing}]]
    set found {}
    foreach pin {Y Y_N} {
        lappend found [regexp "\\m$pin = \\\[\"vdd - $low\", \"vdd - $high\"\\\]" $text]
    }
    set found
} {1 1}

# TRANSITION COVERAGE
# tests/cases/char/coverage.lib: axis end and default_max_transition 0.04,
# greatest transition 0.0399 at Y_N fall_transition [2][1].
proc coverage {{changes {}}} {
    return [check_transitions [string map $changes [read_case coverage.lib]]]
}

# The case with one table group of one pin taken out.
proc coverage_without {pin kind} {
    set text [read_case coverage.lib]
    set body [group_body $text "pin ($pin)"]
    regsub "\\s*$kind \\(delay_3x2\\) \\{\[^\}\]*\\}" $body {} changed
    return [string map [list $body $changed] $text]
}

set coverage_place "char: transition check: library case_coverage cell case_buf"

test char-7.1 {a greatest transition just inside the axis passes and is named} {
    coverage
} {case_coverage 0.0399 {cell case_buf pin Y_N from A_N fall_transition [2][1]} 0.04 0.04 4}

test char-7.2 {a greatest transition on the axis end passes} {
    lrange [coverage {0.0399 0.04}] 0 1
} {case_coverage 0.04}

test char-7.3 {a greatest transition just past the axis end fails, naming library, cell, pin and value} -body {
    coverage {0.0399 0.0401}
} -returnCodes error -result "$coverage_place pin Y_N from A_N: fall_transition reaches 0.0401 at \[2\]\[1\], past the end of its input-transition axis, 0.04"

test char-7.4 {the greatest is found first or last, in both orders} {
    list [lindex [coverage] 2] [lindex [coverage {0.01101 0.0399 0.0399 0.01101}] 2]
} {{cell case_buf pin Y_N from A_N fall_transition [2][1]} {cell case_buf pin Y from A rise_transition [0][0]}}

test char-7.5 {a transition past the axis fails at the first and last entry of every table} {
    set found {}
    foreach {entry pin kind place} {
        0.01101 {Y from A} rise_transition {[0][0]}       0.03201 {Y from A} rise_transition {[2][1]}
        0.01102 {Y from A} fall_transition {[0][0]}       0.03202 {Y from A} fall_transition {[2][1]}
        0.01103 {Y_N from A_N} rise_transition {[0][0]}   0.03203 {Y_N from A_N} rise_transition {[2][1]}
        0.01104 {Y_N from A_N} fall_transition {[0][0]}   0.0399 {Y_N from A_N} fall_transition {[2][1]}
    } {
        catch {coverage [list $entry 0.0401]} message
        lappend found [expr {$message eq "$coverage_place pin $pin: $kind reaches 0.0401 at $place, past the end of its input-transition axis, 0.04"}]
    }
    set found
} {1 1 1 1 1 1 1 1}

test char-7.6 {a word among the values fails} -body {
    coverage {0.02202 0.02x02}
} -returnCodes error -result "$coverage_place pin Y from A: fall_transition: row 1 holds \"0.02x02\", no number"

test char-7.7 {a NaN among the values fails, never compared as covered} -body {
    coverage {0.0399 NaN}
} -returnCodes error -result "$coverage_place pin Y_N from A_N: fall_transition: row 2 holds \"NaN\", no number"

test char-7.8 {a row short of a value fails} -body {
    coverage {"0.03102, 0.03202" "0.03102"}
} -returnCodes error -result "$coverage_place pin Y from A: fall_transition: row 2 has 1 values for 2"

test char-7.9 {a table short of a row fails} -body {
    coverage [list "\"0.02103, 0.02203\", \\" ""]
} -returnCodes error -result "$coverage_place pin Y_N from A_N: rise_transition: it has 2 rows of values for 3"

test char-7.10 {a library cut off in a table fails} -body {
    set text [read_case coverage.lib]
    check_transitions [string range $text 0 [string last "0.0399" $text]]
} -returnCodes error -result {char: transition check: the text does not read as Liberty: a group is not closed}

test char-7.11 {a missing fall_transition fails} -body {
    check_transitions [coverage_without Y_N fall_transition]
} -returnCodes error -result "$coverage_place pin Y_N from A_N: cell_fall has no fall_transition"

test char-7.12 {a missing rise_transition fails} -body {
    check_transitions [coverage_without Y rise_transition]
} -returnCodes error -result "$coverage_place pin Y from A: cell_rise has no rise_transition"

test char-7.13 {a library with no transition table fails} -body {
    check_transitions "library (case_empty) {\n  default_max_transition : 0.04;\n  cell (case_tap) {\n    pin (VBN) { direction : inout; }\n  }\n}\n"
} -returnCodes error -result {char: transition check: library case_empty: no rise_transition or fall_transition table}

test char-7.14 {a text with no library fails} -body {
    check_transitions ""
} -returnCodes error -result {char: transition check: 0 library groups, not one}

test char-7.15 {a missing default_max_transition fails} -body {
    coverage {"default_max_transition : 0.04;" ""}
} -returnCodes error -result {char: transition check: library case_coverage: 0 default_max_transition attributes, not one}

test char-7.16 {a garbled default_max_transition fails} -body {
    coverage {"default_max_transition : 0.04;" "default_max_transition : 0.O4;"}
} -returnCodes error -result {char: transition check: library case_coverage: default_max_transition is "0.O4", no transition}

test char-7.17 {a default_max_transition past the axis end fails} -body {
    coverage {"default_max_transition : 0.04;" "default_max_transition : 0.0401;"}
} -returnCodes error -match glob -result "$coverage_place pin Y from A: rise_transition: default_max_transition 0.0401 lies past the end of its input-transition axis, 0.04*"

test char-7.18 {a default_max_transition below the greatest transition fails} -body {
    coverage {"default_max_transition : 0.04;" "default_max_transition : 0.0398;"}
} -returnCodes error -result "$coverage_place pin Y_N from A_N: fall_transition reaches 0.0399 at \[2\]\[1\], past default_max_transition, 0.0398"

test char-7.19 {a template indexed on load first fails} -body {
    coverage {"variable_1 : input_net_transition;" "variable_1 : total_output_net_capacitance;"}
} -returnCodes error -result "$coverage_place pin Y from A: rise_transition: its template's variable_1 is not input_net_transition"

# The case with no index_1 in the tables of pin Y.
proc coverage_bare_y {} {
    set text [read_case coverage.lib]
    set body [group_body $text "pin (Y)"]
    set bare [string map {"index_1 (\"0.01, 0.02, 0.04\");" ""} $body]
    return [string map [list $body $bare] $text]
}

test char-7.20 {a table without its own index_1 reads its template's} {
    lrange [check_transitions [coverage_bare_y]] 0 1
} {case_coverage 0.0399}

test char-7.21 {a table with no index_1 in it or its template fails} -body {
    check_transitions [string map {"index_1 (\"0.01, 0.02, 0.04\");\n    index_2" "index_2"} [coverage_bare_y]]
} -returnCodes error -result "$coverage_place pin Y from A: rise_transition: it has no index_1"

test char-7.22 {an axis that does not rise fails} -body {
    coverage {"index_1 (\"0.01, 0.02, 0.04\");\n    index_2" "index_1 (\"0.01, 0.02, 0.02\");\n    index_2"
              "index_1 (\"0.01, 0.02, 0.04\");\n          index_2" "index_1 (\"0.01, 0.02, 0.02\");\n          index_2"}
} -returnCodes error -result "$coverage_place pin Y from A: rise_transition: its index_1 does not rise from above zero at 0.02"

# The committed libraries fail until lib/ is made again from the new grid.
foreach corner {tt ss} {
    test char-8.1-$corner "the committed library at $corner keeps its transitions inside its axis" -body {
        coverage_line [check_transitions [read_text [file join $root lib [corner $corner lib].lib]]]
    } -match glob -result "[corner $corner lib]: greatest output transition *"
}

cleanupTests
