package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]
source [file join $root char compare.tcl]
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
# tests/cases/char/good.out is a whole run of the deck of ectile_cmlbuf_1
# at tt on a 3 x 3 grid (20, 40, 80 ps; 5, 10, 20 fF); failed.out is the
# same deck with the threshold of one measure at point s1_l1 set to 5 V.
# garbled.out and truncated.out are good.out with one figure garbled and
# cut off inside point s2_l1.
proc small_grid {script} {
    set slews $::ectile::char::slews
    set loads $::ectile::char::loads
    set ::ectile::char::slews {20 40 80}
    set ::ectile::char::loads {5 10 20}
    try {
        return [uplevel 1 $script]
    } finally {
        set ::ectile::char::slews $slews
        set ::ectile::char::loads $loads
    }
}

proc read_small {text} {
    return [small_grid [list read_output deck.sp $text]]
}

# good.out with the figure lines of one arc of one point changed.
proc good_with {point arc changes} {
    set text [read_case good.out]
    set start [string first "point $point\n" $text]
    set from [string first "arc $arc\n" $text $start]
    set to [string first "\narc " $text [expr {$from + 1}]]
    set next [string first "\npoint " $text [expr {$from + 1}]]
    if {$next >= 0 && ($to < 0 || $next < $to)} {
        set to $next
    }
    set block [string range $text $from $to]
    return [string replace $text $from $to [string map $changes $block]]
}

test char-1.1 {a whole output is read, every point and arc} {
    set values [read_small [read_case good.out]]
    list [dict size $values] [dict get $values A_Y_s1_l1 delay_rise] [dict get $values AN_YN_s2_l2 transition_fall]
} {18 1.94858E-11 7.23694E-11}

test char-1.2 {a failed measure fails and names the deck and the point} -body {
    small_grid {read_output build/run/char_tt_ectile_cmlbuf_1/deck.sp [read_case failed.out]}
} -returnCodes error -result {char: deck build/run/char_tt_ectile_cmlbuf_1/deck.sp point s1_l1: bench output holds an error: Error: measure  a_y_rise_cross  when(WHEN) : out of interval}

test char-1.3 {a garbled figure fails and names the deck, the point and the arc} -body {
    read_small [read_case garbled.out]
} -returnCodes error -result {char: deck deck.sp point s1_l2 arc AN_YN: bench figure transition_rise is not a number: transition_rise = 7.29541EE-11}

test char-1.4 {an output cut off before the run ended fails} -body {
    read_small [read_case truncated.out]
} -returnCodes error -result {char: deck deck.sp: the output is cut off before the run ended}

test char-1.5 {a figure missing from one arc fails and names it} -body {
    read_small [good_with s0_l2 A_Y {"swing_fall = 0.415763\n" ""}]
} -returnCodes error -result {char: deck deck.sp point s0_l2 arc A_Y: bench output has no figure swing_fall}

test char-1.6 {an ngspice error before any point fails and names the deck} -body {
    read_small [read_case error.out]
} -returnCodes error -result {char: deck deck.sp: bench output holds an error: Error: Could not find include file nokit_bias.spice}

test char-1.7 {a transition of zero fails, never read as a figure} -body {
    read_small [good_with s1_l1 AN_YN {"transition_fall = 3.48683E-11" "transition_fall = 0"}]
} -returnCodes error -result {char: deck deck.sp point s1_l1 arc AN_YN: transition_fall is 0, and it must be above zero}

test char-1.8 {a negative delay is kept} {
    dict get [read_small [good_with s1_l1 A_Y {"delay_fall = 2.50758E-11" "delay_fall = -5.1E-12"}]] A_Y_s1_l1 delay_fall
} -5.1E-12

test char-1.9 {a point missing from the output fails and names it} -body {
    set text [read_case good.out]
    set from [string first "point s2_l2\n" $text]
    set to [string first "points done" $text]
    read_small [string replace $text $from [expr {$to - 1}]]
} -returnCodes error -result {char: deck deck.sp: no figures of arc A_Y at point s2_l2}

test char-1.10 {a point printed twice fails} -body {
    read_small [string map {"point s2_l2\n" "point s2_l1\n"} [read_case good.out]]
} -returnCodes error -result {char: deck deck.sp: point s2_l1 is printed twice}

test char-1.11 {an arc printed twice in one point fails} -body {
    set text [read_case good.out]
    set at [string first "arc AN_YN\n" $text [string first "point s0_l1\n" $text]]
    read_small [string replace $text $at [expr {$at + 8}] "arc A_Y"]
} -returnCodes error -result {char: deck deck.sp: arc A_Y of point s0_l1 is printed twice}

test char-1.12 {an arc that is not one fails} -body {
    read_small [string map {"arc AN_YN\n" "arc A_YN\n"} [read_case good.out]]
} -returnCodes error -result {char: no arc A_YN; the arcs are A_Y AN_YN}

test char-1.13 {an arc before any point fails} -body {
    read_small "arc A_Y\n[read_case good.out]"
} -returnCodes error -result {char: deck deck.sp: arc A_Y stands before any point}

test char-1.14 {a point outside the grid fails} -body {
    small_grid {
        set ::ectile::char::loads {5 10}
        set ::ectile::char::slews {20 40}
        set ::ectile::char::least_points 2
        try {
            read_output deck.sp [read_case good.out]
        } finally {
            set ::ectile::char::least_points 3
        }
    }
} -returnCodes error -result {char: deck deck.sp: A_Y_s0_l2 is no point of the grid}

# The output must lie within most_residual (0.05) of its settled level at
# the end of each run.
test char-1.15 {a residual of 0.05 of the swing passes, just past it fails} -body {
    read_small [good_with s2_l2 A_Y {"residual_fall = 0.0026657" "residual_fall = 0.05"}]
    read_small [good_with s2_l2 A_Y {"residual_fall = 0.0026657" "residual_fall = 0.0501"}]
} -returnCodes error -result {char: deck deck.sp point s2_l2 arc A_Y: residual_fall is 0.0501 of the swing, outside 0 to 0.05; the output had not settled}

test char-1.16 {a negative residual fails} -body {
    read_small [good_with s0_l0 AN_YN {"residual_rise = 4.32939E-05" "residual_rise = -4.32939E-05"}]
} -returnCodes error -result {char: deck deck.sp point s0_l0 arc AN_YN: residual_rise is -4.32939E-05 of the swing, outside 0 to 0.05; the output had not settled}

test char-1.17 {the figures a job leaves read back as they were} {
    small_grid {
        set values [read_output deck.sp [read_case good.out]]
        expr {[read_output job.out [figures_text "tt ectile_cmlbuf_1" $values]] eq $values}
    }
} 1

test char-1.18 {a job's output that is missing fails and says what makes it} -body {
    job_figures tt nokit_cell
} -returnCodes error -match glob -result {char: */build/char/tt/nokit_cell.out is missing; run make char}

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
} -returnCodes error -result {char: the load axis of drive 1 starts at 1 X1 inputs, above 1}

test char-3.8 {a load axis to eight X1 inputs passes, to just short fails} -body {
    check_loads {5 10 20 40} 5
    check_loads {5 10 20 39.9} 5
} -returnCodes error -result {char: the load axis of drive 1 ends at 7.98 X1 inputs, short of 8}

test char-3.9 {the axis of drive 4 from four X1 inputs passes, from just above fails} -body {
    check_loads {20 40 80 160} 5 4
    check_loads {20.1 40 80 160} 5 4
} -returnCodes error -result {char: the load axis of drive 4 starts at 4.02 X1 inputs, above 4}

test char-3.10 {the axis of drive 4 to 32 X1 inputs passes, to just short fails} -body {
    check_loads {20 40 80 160} 5 4
    check_loads {20 40 80 159} 5 4
} -returnCodes error -result {char: the load axis of drive 4 ends at 31.8 X1 inputs, short of 32}

test char-3.11 {the load axis of drive n is n times the X1's} {
    list [grid load 1] [grid load 8]
} {{2.5 5 10 20 40 60} {20 40 80 160 320 480}}

test char-3.12 {the buffers come from the family, largest first} {
    list [buffers] [::ectile::sizing::family drives]
} {{ectile_cmlbuf_8 ectile_cmlbuf_4 ectile_cmlbuf_2 ectile_cmlbuf_1} {1 2 4 8}}

test char-3.13 {a drive outside the family fails} -body {
    drive_of ectile_cmlbuf_2
    drive_of ectile_cmlbuf_3
} -returnCodes error -result {char: ectile_cmlbuf_3 is no buffer of the family (ectile_cmlbuf_8, ectile_cmlbuf_4, ectile_cmlbuf_2, ectile_cmlbuf_1)}

test char-3.14 {a garbled buffer name fails} -body {
    drive_of ectile_cmlbuf_08
} -returnCodes error -match glob -result {char: ectile_cmlbuf_08 is no buffer of the family*}

# A run is lead_ps (100), the ramp (slew / 0.6) and settle_ps (800); the
# edge is at the middle of the ramp.  A 600 ps slew ramps for 1 ns.
test char-3.15 {the times of a run} {
    lmap value [edge_times 600e-12] {format %.4g [expr {$value * 1e12}]}
} {600 1900}

# The step is the greater of step_ps (2 ps) and 0.025 of the slew.
proc tran_step {slew_index} {
    set lines [point_lines tt ectile_cmlbuf_1 $slew_index 0]
    set line [lsearch -inline -glob $lines "tran *"]
    return [format %.3g [expr {[lindex $line 4] * 1e12}]]
}

test char-3.16 {the step is 2 ps at an 80 ps slew and 0.025 of the slew (2.025 ps) just past it} {
    set slews $::ectile::char::slews
    set ::ectile::char::slews {40 80 81}
    set found [lmap i {0 1 2} {tran_step $i}]
    set ::ectile::char::slews $slews
    list $found [lmap i {0 3 4 5 6 7} {tran_step $i}]
} {{2 2 2.03} {2 2 2 4 9 20}}

# HAND CHECKS ON THE COMMITTED LIBRARIES
# A buffer draws its tail current whatever its state, so the static power
# of drive n is VDD times n x 200 uA (sizing): 240 n uW at tt, 216 n uW at
# ss.  The mirror holds the tail within 15 % (spec row x1_tail), so 15 %
# catches a factor of 2.
foreach {corner vdd} {tt 1.2 ss 1.08} {
    foreach cell [buffers] {
        set drive [drive_of $cell]
        test char-4.1-$corner-$drive "static power of $cell at $corner is VDD times the tail current within 15 %" -body {
            set text [read_text [file join $root lib [corner $corner lib].lib]]
            set body [group_body $text "cell ($cell)"]
            regexp {cell_leakage_power : ([\d.eE+-]+);} $body -> leakage
            set hand [expr {$vdd * [::ectile::sizing::cell_current_ua $cell] * 1e3}]
            list [format %.0f $hand] [expr {abs($leakage - $hand) <= 0.15 * $hand}]
        } -result [list [format %.0f [expr {$vdd * $drive * 200e3}]] 1]
    }
}

test char-4.2 {the hand check fails on twice the power} {
    set hand [expr {1.2 * 200 * 1e3}]
    expr {abs(2 * 254812 - $hand) <= 0.15 * $hand}
} 0

# Drive n has n times the X1's pair, so its input capacitance is about n
# times the X1's; its max_capacitance is the end of its load axis.
foreach corner {tt ss} {
    test char-4.3-$corner "at $corner each drive's input capacitance is n times the X1's within 15 %, and its max_capacitance is n times" {
        set text [read_text [file join $root lib [corner $corner lib].lib]]
        set x1 [attribute [group_body [group_body $text "cell (ectile_cmlbuf_1)"] "pin (A)"] capacitance]
        set found {}
        foreach cell [lreverse [buffers]] {
            set drive [drive_of $cell]
            set body [group_body $text "cell ($cell)"]
            set ratio [expr {[attribute [group_body $body "pin (A_N)"] capacitance] / $x1 / $drive}]
            lappend found [expr {abs($ratio - 1) <= 0.15}] [attribute [group_body $body "pin (Y_N)"] max_capacitance]
        }
        set found
    } {1 0.06 1 0.12 1 0.24 1 0.48}
}

# VERILOG DELAYS AGAINST THEIR LIBERTY ENTRIES
set typical [file join $root lib [corner tt lib].lib]
set verilog [file join $root verilog ectile_cmlbuf_1.v]

test char-5.1 {every Verilog delay of every buffer is the Liberty entry named beside it} -body {
    exec [venv_python] [file join $root char specify.py] $typical {*}[lmap cell [buffers] {file join $root verilog $cell.v}]
} -match glob -result {16 delays read, 0 differ}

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
# signoff/models.toml writes the levels and IREF as numbers; for every
# buffer they must be the stated swing and x1_iref that the decks use.

# The [[cell]] table of one cell in a TOML text.
proc cell_table {text cell} {
    set found {}
    foreach table [split [regsub -all {\n(?=\[\[)} $text "\x01"] "\x01"] {
        if {[regexp "^\\\[\\\[cell\\\]\\\]\nname = \"$cell\"\n" $table]} {
            lappend found $table
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] \[\[cell\]\] tables name $cell, not one"
    }
    return [lindex $found 0]
}

test char-6.1 {models.toml drives every buffer with the stated swing and feeds x1_iref} {
    set text [read_text [file join $root signoff models.toml]]
    set swing [::ectile::sizing::x1 stated_swing_v]
    set iref [format %g [::ectile::sizing::x1 iref_ua]]
    lmap cell [lreverse [buffers]] {
        set table [cell_table $text $cell]
        list [regexp "A = \\\[\"vdd - $swing\", \"vdd\"\\\]" $table] [regexp "\niref 0 iref ${iref}u\n" $table] \
            [regexp "\nverilog = \"verilog/$cell.v\"\n" $table] [regexp "\nlegal = \"A \\^ A_N\"\n" $table]
    }
} {{1 1 1 1} {1 1 1 1} {1 1 1 1} {1 1 1 1}}

# An output reads 0 at most 80 % of the swing below VDD and 1 at least 20 %
# below, the Liberty's slew thresholds.
test char-6.2 {models.toml reads every buffer's outputs at 20 and 80 % of the stated swing} {
    set text [read_text [file join $root signoff models.toml]]
    set swing [::ectile::sizing::x1 stated_swing_v]
    set low [format %g [expr {0.8 * $swing}]]
    set high [format %g [expr {0.2 * $swing}]]
    set found {}
    foreach cell [lreverse [buffers]] {
        set table [cell_table $text $cell]
        foreach pin {Y Y_N} {
            lappend found [regexp "\\m$pin = \\\[\"vdd - $low\", \"vdd - $high\"\\\]" $table]
        }
    }
    set found
} {1 1 1 1 1 1 1 1}

test char-6.3 {a buffer with no [[cell]] table fails} -body {
    set text [read_text [file join $root signoff models.toml]]
    cell_table [string map {{name = "ectile_cmlbuf_4"} {name = "ectile_cmlbuf_40"}} $text] ectile_cmlbuf_4
} -returnCodes error -result {0 [[cell]] tables name ectile_cmlbuf_4, not one}

test char-6.4 {a buffer with two [[cell]] tables fails} -body {
    set text [read_text [file join $root signoff models.toml]]
    cell_table [string map {{name = "ectile_cmlbuf_4"} {name = "ectile_cmlbuf_2"}} $text] ectile_cmlbuf_2
} -returnCodes error -result {2 [[cell]] tables name ectile_cmlbuf_2, not one}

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

# THE BUFFERS BESIDE THE KIT'S (char/compare.tcl)
test char-9.1 {a point on the end of an axis is read, just past it fails} -body {
    place {1 2 4} 4
    place {1 2 4} 4.001
} -returnCodes error -result {char: 4.001 lies outside the axis 1 to 4}

test char-9.2 {a point just below the start of an axis fails} -body {
    place {1 2 4} 1
    place {1 2 4} 0.999
} -returnCodes error -result {char: 0.999 lies outside the axis 1 to 4}

test char-9.3 {bilinear interpolation, by hand} {
    list [interpolate {{1 2} {10 20} {{0 10} {100 110}}} 1.5 15] [interpolate {{1 2 4} {10 20} {{0 10} {100 110} {300 310}}} 3 20]
} {55.0 210.0}

test char-9.4 {the leakage unit of each library is read, a garbled one fails} -body {
    list [leakage_unit {leakage_power_unit : "1pW";}] [leakage_unit {leakage_power_unit : "1nW";}]
    leakage_unit {leakage_power_unit : "1mW";}
} -returnCodes error -result {char: leakage_power_unit 1mW is not read here}

test char-9.5 {a library with no leakage unit fails} -body {
    leakage_unit {time_unit : "1ns";}
} -returnCodes error -result {char: no leakage_power_unit}

test char-9.6 {each drive stands beside the kit's buffer of the same drive} {
    lmap row [lindex [compare 20] 1] {lindex $row 0}
} {ectile_cmlbuf_1 sg13g2_buf_1 ectile_cmlbuf_2 sg13g2_buf_2 ectile_cmlbuf_4 sg13g2_buf_4 ectile_cmlbuf_8 sg13g2_buf_8}

test char-9.7 {a kit cell that is not in its Liberty fails} -body {
    compare_row [read_text [dict get $::ectile::char::kit_libs tt]] nokit_buf_1 X A 20 4.9 1.2
} -returnCodes error -result {char: no group cell (nokit_buf_1)}

test char-9.8 {a pin with no internal power fails} -body {
    edge_energy [read_text $typical] ectile_cmlbuf_1 VBN 0.02 0.005
} -returnCodes error -result {char: no group internal_power ()}

test char-9.9 {an input transition off the kit's axis fails, never extrapolated} -body {
    compare 10
} -returnCodes error -result {char: 0.01 lies outside the axis 0.0186 to 2.5074}

# Our power at any rate is the static power, since the energy tables give
# back the C VDD^2 / 2 a power tool books for each output edge.
test char-9.10 {our power at 10 Gb/s is the static power within 1 %} {
    lmap row [lindex [compare 20] 1] {
        if {![string match ectile_* [lindex $row 0]]} continue
        expr {abs([lindex $row 8] - [lindex $row 6]) <= 0.01 * [lindex $row 6]}
    }
} {1 1 1 1}

test char-9.11 {a corner that is not one fails} -body {
    compare 20 nokit
} -returnCodes error -result {char: no corner nokit; the corners are tt ss}

cleanupTests
