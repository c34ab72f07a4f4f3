# Read the figures a bench prints as name = value.  A name that is missing
# or garbled, or any failed measure or ngspice error in the output, is an
# error, never a zero.

namespace eval ::ectile::bench {}

proc ::ectile::bench::figure {text name} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\M|failed} $line]} {
            error "bench output holds an error: [string trim $line]"
        }
        if {[regexp "^\\s*$name\\s*=\\s*(.*)\$" $line -> rest]} {
            set value [lindex [split [string trim $rest]] 0]
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                error "bench figure $name is not a number: [string trim $line]"
            }
            lappend found $value
        }
    }
    if {[llength $found] == 0} {
        error "bench output has no figure $name"
    }
    if {[llength [lsort -unique -real $found]] > 1} {
        error "bench figure $name is printed with different values: $found"
    }
    return [lindex $found 0]
}

# Relative difference within a share; a zero reference is an error.
proc ::ectile::bench::within {value reference share} {
    if {$reference == 0} {
        error "a zero reference cannot be compared"
    }
    return [expr {abs($value - $reference) <= $share * abs($reference)}]
}

# The whole text of a file a post step reads; a missing file is an error
# that names the step.
proc ::ectile::bench::slurp {step path} {
    if {![file isfile $path]} {
        error "$step: $path is missing"
    }
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}
