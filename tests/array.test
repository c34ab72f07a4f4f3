package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root benches array_vss.tcl]

set cases [file join $root tests cases array]
file mkdir [file join $root build run array_test]
configure -tmpdir [file join $root build run array_test]
set scratch [makeDirectory array_scratch]

# layout/array.py in KLayout; returns its output, or "failed: ..." on an error.
proc array_py {args} {
    set options [dict merge {name ectile_array_3} $args]
    set command [list klayout -zz -r layout/array.py]
    dict for {key value} $options {
        lappend command -rd $key=$value
    }
    if {[catch {exec {*}$command 2>@1} output]} {
        return "failed: $output"
    }
    return $output
}

proc write_case {name text} {
    global scratch
    set path [file join $scratch $name]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

proc edited {name map} {
    global cases
    set text [::ectile::bench::slurp array_vss [file join $cases $name]]
    set changed [string map $map $text]
    if {$changed eq $text} {
        error "edit $map matched nothing in $name"
    }
    return $changed
}

# PLACEMENT
test array-1.1 {ectile_array_3 is tap, bias, two X1, tap, X1 and tap, abutted on whole pitches} {
    set lines [split [string trim [array_py gds build/gds describe 1]] \n]
    set names {}
    set x_next 0.0
    set bad {}
    foreach line [lrange $lines 0 end-1] {
        lassign $line kind name x width
        lappend names $name
        if {abs($x - $x_next) > 1e-6} { lappend bad "$name at $x, due at $x_next" }
        foreach v [list $x $width] {
            if {abs($v / 0.48 - round($v / 0.48)) > 1e-6} { lappend bad "$name $v off pitch" }
        }
        set x_next [expr {$x + $width}]
    }
    lassign [lindex $lines end] kind total
    list $names [format %.3f $x_next] $total $bad
} {{ectile_tap ectile_bias ectile_cmlbuf_1 ectile_cmlbuf_1 ectile_tap ectile_cmlbuf_1 ectile_tap} 48.960 48.960 {}}

test array-1.2 {a 5 nm gap between the bias cell and the first X1 fails} {
    string match "failed:*gap of 0.005 um before ectile_cmlbuf_1 at index 2*" \
        [array_py gds build/gds describe 1 placement [file join $cases gap.txt]]
} 1

test array-1.3 {an X1 5 nm into the bias cell fails} {
    string match "failed:*overlap of 0.005 um at ectile_cmlbuf_1, index 2*" \
        [array_py gds build/gds describe 1 placement [file join $cases overlap.txt]]
} 1

test array-1.4 {a missing cell GDS fails and writes no array} {
    set folder [file join $scratch two_cells]
    file mkdir $folder
    foreach cell {ectile_tap ectile_bias} {
        file copy -force build/gds/$cell.gds $folder
    }
    set out [file join $scratch ectile_array_3.gds]
    set result [array_py gds $folder output $out]
    list [string match "failed:*ectile_cmlbuf_1.gds*" $result] [file exists $out]
} {1 0}

# Cells and their x from describe's output, the width last; each cell
# must start where the one before it ends, on whole pitches.
proc described {output} {
    set lines [split [string trim $output] \n]
    set names {}
    set x_next 0.0
    set bad {}
    foreach line [lrange $lines 0 end-1] {
        lassign $line kind name x width
        lappend names $name
        if {abs($x - $x_next) > 1e-6} { lappend bad "$name at $x, due at $x_next" }
        foreach v [list $x $width] {
            if {abs($v / 0.48 - round($v / 0.48)) > 1e-6} { lappend bad "$name $v off pitch" }
        }
        set x_next [expr {$x + $width}]
    }
    lassign [lindex $lines end] kind total
    return [list $names [format %.3f $x_next] $total $bad]
}

test array-1.5 {ectile_array_2_4_8 is tap, X2, tap, X4, tap, bias, tap, X8, tap, abutted on whole pitches} {
    described [array_py name ectile_array_2_4_8 gds build/gds describe 1]
} {{ectile_tap ectile_cmlbuf_2 ectile_tap ectile_cmlbuf_4 ectile_tap ectile_bias ectile_tap ectile_cmlbuf_8 ectile_tap} 116.160 116.160 {}}

test array-1.6 {a row with two bias cells fails} {
    string match "failed:*one bias cell, where it is fed, not 2*" \
        [array_py name ectile_array_2_4_8 gds build/gds describe 1 placement [file join $cases two_biases.txt]]
} 1

test array-1.7 {a row with no bias cell fails} {
    string match "failed:*one bias cell, where it is fed, not 0*" \
        [array_py name ectile_array_2_4_8 gds build/gds describe 1 placement [file join $cases no_bias.txt]]
} 1

test array-1.8 {a placement naming no cell of ours fails} {
    string match "failed:*unknown_cell.txt:8: expected CELL X_UM*" \
        [array_py name ectile_array_2_4_8 gds build/gds describe 1 placement [file join $cases unknown_cell.txt]]
} 1

test array-1.9 {an array of no such name fails} {
    string match "failed:*unknown array ectile_array_nokit; known: ectile_array_2_4_8 ectile_array_3*" \
        [array_py name ectile_array_nokit gds build/gds describe 1]
} 1

test array-1.10 {a missing X8 GDS fails and writes no array} {
    set folder [file join $scratch no_x8]
    file mkdir $folder
    foreach cell {ectile_tap ectile_bias ectile_cmlbuf_2 ectile_cmlbuf_4} {
        file copy -force build/gds/$cell.gds $folder
    }
    set out [file join $scratch ectile_array_2_4_8.gds]
    set result [array_py name ectile_array_2_4_8 gds $folder output $out]
    list [string match "failed:*ectile_cmlbuf_8.gds*" $result] [file exists $out]
} {1 0}

# LU.B AS WORDED (tech/tie_reach.py) ON THE BUILT ARRAYS
# The exit code and the far_portions count.
source [file join $root tests tie_reach.tcl]

test array-3.1 {every N+ of ectile_array_3 lies within LU.b of a ptap} {
    lrange [tie_reach build/gds/ectile_array_3.gds] 0 1
} {0 0}

test array-3.2 {every N+ of ectile_array_2_4_8 lies within LU.b of a ptap} {
    lrange [tie_reach build/gds/ectile_array_2_4_8.gds] 0 1
} {0 0}

test array-3.3 {three X1 in the bias cell's span leave N+ beyond LU.b} {
    set out [file join $scratch span3.gds]
    array_py gds build/gds placement [file join $cases span3.txt] output $out
    lrange [tie_reach $out] 0 1
} {1 2}

# VSS RISE (post step of array_dc)
test array-2.1 {the greatest VSS piece of the farthest X1, its neighbour's ignored} {
    ::ectile::array_vss::rise_mv [file join $cases far.spice] [file join $cases rise.raw]
} 3.0

test array-2.2 {the greatest is found with the two pieces' values in the other order} {
    set raw [write_case swapped.raw [edited rise.raw [list "\t1.5e-03\n\t3.0e-03" "\t3.0e-03\n\t1.5e-03"]]]
    ::ectile::array_vss::rise_mv [file join $cases far.spice] $raw
} 3.0

test array-2.3 {a raw file with a point missing fails} {
    set raw [write_case short.raw [edited rise.raw {"No. Points: 2" "No. Points: 3"}]]
    list [catch {::ectile::array_vss::rise_mv [file join $cases far.spice] $raw} message] \
        [string match "*short.raw holds 10 numbers, not 3 points of 4" $message]
} {1 1}

test array-2.4 {a missing raw file fails} {
    catch {::ectile::array_vss::rise_mv [file join $cases far.spice] [file join $scratch none.raw]}
} 1

test array-2.5 {a netlist with no piece on the farthest X1 fails} {
    set netlist [write_case near.spice [edited far.spice {xbuf3_ xbuf1_}]]
    list [catch {::ectile::array_vss::rise_mv $netlist [file join $cases rise.raw]} message] \
        [string match "*no VSS piece on a device of xbuf3*" $message]
} {1 1}

# The post step as signoff runs it: the raw file's name in SIGNOFF_DIR.
proc post_step {args} {
    global cases
    set command [list env SIGNOFF_NETLIST=[file join $cases far.spice] SIGNOFF_DIR=$cases \
                     tclsh benches/array_vss.tcl {*}$args]
    if {[catch {exec {*}$command 2>@1} output]} {
        return "failed: $output"
    }
    return $output
}

test array-2.6 {the post step reads the raw file it is named} {
    post_step rise.raw
} {vss_rise_mv = 3.0000}

test array-2.7 {the post step with no name reads array_dc.raw, missing here, and fails} {
    string match "failed:*array_dc.raw*" [post_step]
} 1

test array-2.8 {the post step refuses a path for the raw file's name} {
    string match "failed:*is a path, not a file name in SIGNOFF_DIR*" [post_step ../rise.raw]
} 1

cleanupTests
