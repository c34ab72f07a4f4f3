package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases study]

# Every name = value pair of a report after its title and first paragraph,
# in order; an empty, failed or non-numeric value is an error.
proc report_values {path} {
    set f [open $path]
    set text [read $f]
    close $f
    set values {}
    set blanks 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            incr blanks
            continue
        }
        if {$blanks < 2 || [string first " = " $line] < 0} continue
        set rest $line
        while {[regexp {^\s*(.*?\S)\s+=\s*(\S*)(.*)$} $rest -> name value rest]} {
            set name [lindex $name end]
            if {![string is double -strict $value]} {
                error "$path: $name has no number (\"$value\")"
            }
            lappend values $name $value
        }
    }
    if {[llength $values] == 0} {
        error "$path: no values"
    }
    return $values
}

# Sizes typed as numbers on w= or l= outside comments.
proc typed_sizes {path} {
    set f [open $path]
    set lines [split [read $f] \n]
    close $f
    set found {}
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^\s*\*} $line]} continue
        foreach {match} [regexp -all -inline -nocase {\m[wl]\s*=\s*[-+.0-9][^\s]*} $line] {
            lappend found "$number: $match"
        }
    }
    return $found
}

proc decks {} {
    global root
    return [lsort [concat [glob -directory [file join $root study] *.sp] \
                       [glob -directory [file join $root study] *.cir]]]
}

# REPORT VALUES
set number 0
foreach deck [lsort [glob -directory [file join $root study] *.sp]] {
    set report [file rootname $deck].txt
    set name [file rootname [file tail $deck]]
    test study-1.[incr number] "$name.txt holds a number for every value" {
        expr {[llength [report_values $report]] > 0}
    } 1
}

test study-2.1 {a good case reads every pair} {
    report_values [file join $cases good.txt]
} {a_tt 0.5 steer_pct 98.2 swing_v 0.35}

test study-2.2 {a missing value fails} -body {
    report_values [file join $cases missing.txt]
} -returnCodes error -match glob -result {*b_tt has no number*}

test study-2.3 {a failed value fails} -body {
    report_values [file join $cases failed.txt]
} -returnCodes error -match glob -result {*a_tt has no number ("failed")*}

test study-2.4 {a missing report fails} -body {
    report_values [file join $cases nothing.txt]
} -returnCodes error -match glob -result {*no such file*}

# SIZES FROM THE PARAMS
test study-3.1 {no study deck types a size} {
    set found {}
    foreach deck [decks] {
        foreach hit [typed_sizes $deck] {
            lappend found "[file tail $deck]:$hit"
        }
    }
    set found
} {}

test study-3.2 {a typed length is found, a commented one is not} {
    typed_sizes [file join $cases typed.sp]
} {{4: l=0.13u}}

test study-3.3 {sizes from the params, scaled or not, pass} {
    typed_sizes [file join $cases clean.sp]
} {}

test study-3.4 {every study deck includes the X1 params} {
    set missing {}
    foreach deck [glob -directory [file join $root study] *.sp] {
        set f [open $deck]
        set text [read $f]
        close $f
        if {![regexp -line {^\.include \.\./sizing/x1_params\.spi$} $text]} {
            lappend missing [file tail $deck]
        }
    }
    set missing
} {}

# DECKS ON THE STUDY LINE
# The names on the Makefile's STUDY line; a file without the line is an error.
proc study_line {path} {
    set f [open $path]
    set text [read $f]
    close $f
    if {![regexp -line {^STUDY\s*:=(.*)$} $text -> names]} {
        error "$path: no STUDY line"
    }
    return [lsort [string trim $names]]
}

test study-5.1 {make study runs every study deck} {
    set missing {}
    set line [study_line [file join $root Makefile]]
    foreach deck [lsort [glob -directory [file join $root study] *.sp]] {
        set name [file rootname [file tail $deck]]
        if {$name ni $line} {
            lappend missing $name
        }
    }
    set missing
} {}

test study-5.2 {the STUDY line is read whole} {
    study_line [file join $cases study.mk]
} {ft x1_op x1_rate}

test study-5.3 {a Makefile without a STUDY line fails} -body {
    study_line [file join $cases nostudy.mk]
} -returnCodes error -match glob -result {*no STUDY line*}

# BIAS FROM THE BUILT CELL
# Lines outside comments that size a bias device themselves; every tail of
# a study deck takes its gate from ectile_bias, and only mirror.cir keeps a
# plain diode beside it for comparison.
proc bias_devices {path} {
    set f [open $path]
    set lines [split [read $f] \n]
    close $f
    set found {}
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^\s*\*} $line]} continue
        if {[regexp {\mx1_bias_w\M} $line]} {
            lappend found $number
        }
    }
    return $found
}

test study-6.1 {no study deck but mirror.cir sizes its own bias device} {
    set found {}
    foreach deck [decks] {
        if {[file tail $deck] eq "mirror.cir"} continue
        foreach number [bias_devices $deck] {
            lappend found "[file tail $deck]:$number"
        }
    }
    set found
} {}

test study-6.2 {mirror.cir keeps one plain diode beside ectile_bias} {
    llength [bias_devices [file join $root study mirror.cir]]
} 1

test study-6.3 {a sized bias device is found, a commented one is not} {
    bias_devices [file join $cases plainbias.sp]
} {4}

test study-6.4 {a missing deck fails} -body {
    bias_devices [file join $cases nothing.sp]
} -returnCodes error -match glob -result {*no such file*}

# FRESH RUNS
# make study runs every deck before the tests; each committed report must
# hold the values of that run, so a report never outlives its deck.
# The lines of a file that hold only name = value pairs, in order.
proc value_lines {path} {
    set f [open $path]
    set text [read $f]
    close $f
    set lines {}
    foreach line [split $text \n] {
        # The GDS hashes and the run time name the run, not the figures:
        # Magic stamps each GDS with the time it was written.
        if {[regexp {^\s*(gds_sha256_\w+|run_time_s)\s+=} $line]} continue
        if {[regexp {^\s*(\w+\s+)?[\w.]+\s+=\s+\S+(\s+[\w.]+\s+=\s+\S+)*\s*$} $line]} {
            lappend lines [string trim $line]
        }
    }
    return $lines
}

test study-4.1 {each committed report holds the values of the fresh run} {
    set stale {}
    foreach report [glob -directory [file join $root study] *.txt] {
        set name [file rootname [file tail $report]]
        set fresh [file join $root build study $name.out]
        if {$name eq "tap_reach"} {
            set fresh [file join $root build study tap_reach.txt]
        }
        if {![file exists $fresh]} {
            lappend stale "$name: no fresh run"
            continue
        }
        if {[value_lines $report] ne [value_lines $fresh]} {
            lappend stale "$name: differs from the fresh run"
        }
    }
    set stale
} {}

test study-4.2 {a fresh run with another value is told apart} -setup {
    set scratch [makeDirectory study_fresh]
    set f [open [file join $scratch good.out] w]
    puts $f "alpha = 1.5"
    close $f
} -body {
    expr {[value_lines [file join $cases good.txt]] eq [value_lines [file join $scratch good.out]]}
} -cleanup {
    removeDirectory study_fresh
} -result 0

cleanupTests
