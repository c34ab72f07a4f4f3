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
} {6 6}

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
    set table [group_body $body "cell_fall (delay_6x6)"]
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

cleanupTests
