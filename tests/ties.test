package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
file mkdir [file join $root build run ties_test]
configure -tmpdir [file join $root build run ties_test]
set scratch [makeDirectory ties_scratch]

# A layout of ptap and N+ boxes (tests/cases/ties/case.py).
proc layout_case {name boxes} {
    global scratch
    set path [file join $scratch $name.gds]
    exec klayout -zz -r tests/cases/ties/case.py -rd output=$path -rd boxes=$boxes 2>@1
    return $path
}

source [file join $root tests tie_reach.tcl]

# LU.B AS WORDED, 20 um: ptap 0.3 um square at the origin, N+ to its right
test ties-1.1 {N+ ending 19.99 um from the ptap passes} {
    tie_reach [layout_case inside "ptap 0 0 0.3 0.3;nact 10 0 20.29 0.3"]
} {0 0 {}}

test ties-1.2 {N+ ending 20.01 um from the ptap fails} {
    lrange [tie_reach [layout_case outside "ptap 0 0 0.3 0.3;nact 10 0 20.31 0.3"]] 0 1
} {1 1}

test ties-1.3 {a long N+ near the ptap at one end and far at the other fails} {
    tie_reach [layout_case long "ptap 0 0 0.3 0.3;nact 5.3 0 25.3 0.3"]
} {1 1 {{far = 22.800 0.150}}}

test ties-1.4 {N+ 20 um away across a corner, as a circle reads it} {
    # far corner 14.15 um each way from the ptap's is 20.01 um across the
    # diagonal; 14.13 um is 19.98 um
    list [lindex [tie_reach [layout_case diagonal_out "ptap 0 0 0.3 0.3;nact 10 10 14.45 14.45"]] 0] \
        [lindex [tie_reach [layout_case diagonal_in "ptap 0 0 0.3 0.3;nact 10 10 14.43 14.43"]] 0]
} {1 0}

test ties-1.5 {two far N+ are both flagged, in either order} {
    list [lindex [tie_reach [layout_case two_ab "ptap 0 0 0.3 0.3;nact 21 0 22 0.3;nact 30 0 31 0.3"]] 1] \
        [lindex [tie_reach [layout_case two_ba "ptap 0 0 0.3 0.3;nact 30 0 31 0.3;nact 21 0 22 0.3"]] 1]
} {2 2}

test ties-1.6 {N+ between two ptaps is reached by the nearer} {
    tie_reach [layout_case between "ptap 0 0 0.3 0.3;ptap 40 0 40.3 0.3;nact 10 0 30 0.3"]
} {0 0 {}}

# INPUTS THAT CANNOT BE READ
test ties-2.1 {a missing layout fails} {
    lindex [tie_reach [file join $scratch none.gds]] 0
} 2

test ties-2.2 {a garbled layout fails} {
    set path [file join $scratch garbled.gds]
    set f [open $path w]
    puts $f "not a layout"
    close $f
    lindex [tie_reach $path] 0
} 2

test ties-2.3 {a layout with no ptap fails} {
    lindex [tie_reach [layout_case no_ptap "nact 0 0 1 0.3"]] 0
} 2

test ties-2.4 {a layout with no N+ fails} {
    lindex [tie_reach [layout_case no_nact "ptap 0 0 0.3 0.3"]] 0
} 2

cleanupTests
