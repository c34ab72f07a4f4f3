# VSS RISE AT THE FARTHEST X1 (post step of bench array_dc)
# The rc netlist splits VSS into pieces named VSS__*, with no piece named
# after its place, so the pieces are found as terminals of the farthest X1's
# devices in the run's netlist and read from the vectors that array_dc wrote.
# Prints the greatest of them over both input states, in mV.  The farthest
# buffer is xbuf3 in both arrays (array_dc and array_drives).
# Run: tclsh benches/array_vss.tcl NETLIST RAW
# (as signoff's post step it takes the raw file's name alone, array_dc.raw
# unless given, and reads SIGNOFF_NETLIST and SIGNOFF_DIR)

source [file join [file dirname [file normalize [info script]]] figures.tcl]

namespace eval ::ectile::array_vss {
    variable cell xbuf3
    variable instance xdut
}

# VSS pieces on devices that touch a net of the cell (xbuf3_tail and its pieces).
proc ::ectile::array_vss::pieces {netlist cell} {
    set text [string map [list "\n+" " "] [::ectile::bench::slurp array_vss $netlist]]
    set found {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^[xm]} $line]} continue
        set nets {}
        foreach field [lrange [regexp -all -inline {\S+} $line] 1 end] {
            if {[string first = $field] >= 0} break
            lappend nets [string tolower $field]
        }
        # The last field before the parameters is the model.
        set nets [lrange $nets 0 end-1]
        if {[lsearch -glob $nets ${cell}_*] < 0} continue
        foreach net $nets {
            if {[string match vss__* $net]} {
                dict set found $net 1
            }
        }
    }
    if {[dict size $found] == 0} {
        error "array_vss: no VSS piece on a device of $cell in $netlist (an rc netlist is needed)"
    }
    return [dict keys $found]
}

# ngspice ASCII raw file: vector name to its list of values.
proc ::ectile::array_vss::vectors {raw} {
    set text [::ectile::bench::slurp array_vss $raw]
    if {![regexp {No\. Variables:\s*(\d+)} $text -> count] ||
        ![regexp {No\. Points:\s*(\d+)} $text -> points] ||
        ![regexp {\nVariables:\s*\n(.*)\nValues:\s*\n(.*)$} $text -> header body]} {
        error "array_vss: $raw is no ASCII raw file"
    }
    set names {}
    foreach line [split [string trim $header] \n] {
        if {[llength $line] < 3 || [lindex $line 0] != [llength $names]} {
            error "array_vss: $raw: garbled variable line '$line'"
        }
        lappend names [string tolower [lindex $line 1]]
    }
    if {[llength $names] != $count} {
        error "array_vss: $raw lists [llength $names] variables, not $count"
    }
    set tokens [regexp -all -inline {\S+} $body]
    if {[llength $tokens] != $points * ($count + 1)} {
        error "array_vss: $raw holds [llength $tokens] numbers, not $points points of $count"
    }
    set values [dict create]
    for {set p 0} {$p < $points} {incr p} {
        set block [lrange $tokens [expr {$p * ($count + 1)}] [expr {($p + 1) * ($count + 1) - 1}]]
        if {[lindex $block 0] != $p} {
            error "array_vss: $raw: point [lindex $block 0] where $p was due"
        }
        foreach name $names value [lrange $block 1 end] {
            if {![string is double -strict $value]} {
                error "array_vss: $raw: '$value' is no number"
            }
            dict lappend values $name $value
        }
    }
    return $values
}

proc ::ectile::array_vss::rise_mv {netlist raw} {
    variable cell
    variable instance
    set values [vectors $raw]
    set greatest {}
    foreach piece [pieces $netlist $cell] {
        set name "v($instance.$piece)"
        if {![dict exists $values $name]} {
            error "array_vss: $raw has no $name"
        }
        foreach value [dict get $values $name] {
            if {$greatest eq {} || $value > $greatest} {
                set greatest $value
            }
        }
    }
    return [expr {1000.0 * $greatest}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 2} {
        lassign $argv netlist raw
    } elseif {[llength $argv] <= 1 && [info exists env(SIGNOFF_NETLIST)] && [info exists env(SIGNOFF_DIR)]} {
        set netlist $env(SIGNOFF_NETLIST)
        set name [expr {[llength $argv] == 1 ? [lindex $argv 0] : "array_dc.raw"}]
        if {[file tail $name] ne $name} {
            puts stderr "array_vss: $name is a path, not a file name in SIGNOFF_DIR"
            exit 2
        }
        set raw [file join $env(SIGNOFF_DIR) $name]
    } else {
        puts stderr "usage: tclsh benches/array_vss.tcl NETLIST RAW, or RAW_NAME as signoff's post step"
        exit 2
    }
    if {[catch {::ectile::array_vss::rise_mv $netlist $raw} rise]} {
        puts stderr $rise
        exit 1
    }
    puts "vss_rise_mv = [format %.4f $rise]"
}
