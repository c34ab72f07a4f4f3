# RUN EVERY SUITE
# Each tests/*.test file runs in its own tclsh.  A failure whose test name
# is in tests/misses.txt is counted as a listed miss and does not fail the
# run; a listed miss that passes, a skipped test or a suite that stops
# early fails the run, because the list must stay true.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root

proc read_misses {path} {
    set misses [dict create]
    set f [open $path]
    set number 0
    while {[gets $f line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            error "$path:$number: a listed miss needs a test name and a reason"
        }
        dict set misses $name $reason
    }
    close $f
    return $misses
}

set misses [read_misses [file join $here misses.txt]]
set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $argv] > 0} {
    set files [lmap name $argv {file join $here $name}]
}
if {[llength $files] == 0} {
    puts "no test files found"
    puts "0 passed, 1 failed"
    exit 1
}

set passed 0
set failed 0
set listed 0
set seen [dict create]
foreach path $files {
    set name [file tail $path]
    set start [clock milliseconds]
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    set seconds [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]
    set failures {}
    foreach line [split $output \n] {
        if {[regexp {^==== (\S+) .*FAILED$} $line -> test]} {
            lappend failures $test
        }
    }
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
              $output -> total pass skip fail]} {
        puts $output
        puts "$name: suite stopped before its summary ($seconds s)"
        incr failed
        continue
    }
    # Every failure tcltest counts must be one we read by name.
    if {$fail != [llength [lsort -unique $failures]]} {
        puts $output
        puts "$name: tcltest counts $fail failed but [llength [lsort -unique $failures]] were read by name"
        incr failed
        continue
    }
    if {$status && $fail == 0} {
        puts $output
        puts "$name: exited non-zero with no failed test"
        incr failed
        continue
    }
    if {$skip > 0} {
        puts $output
        puts "$name: $skip skipped; nothing may be skipped"
        incr failed $skip
    }
    incr passed $pass
    set shown 0
    foreach test [lsort -unique $failures] {
        dict set seen $test 1
        if {[dict exists $misses $test]} {
            incr listed
            puts "listed miss: $test ([dict get $misses $test])"
        } else {
            incr failed
            if {!$shown} {
                puts [string trim $output]
                set shown 1
            }
        }
    }
    puts "$name: $pass of $total passed in $seconds s"
}

# A listed miss that ran and passed means the list is stale.  Test
# names start with their file's stem, as in rules-2.1.
set stems [lmap path $files {file rootname [file tail $path]}]
foreach test [dict keys $misses] {
    set stem [lindex [split $test -] 0]
    if {$stem in $stems && ![dict exists $seen $test]} {
        puts "listed miss $test did not fail in this run; mend tests/misses.txt"
        incr failed
    }
}
puts "listed misses: $listed"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
