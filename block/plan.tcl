# Figures of the routed block that follow from the template.  Plain Tcl, so
# that tests/block.test runs them in tclsh and block/flow.tcl in OpenROAD.

namespace eval ::ectile::block {}

proc ::ectile::block::positive {what value} {
    if {![string is double -strict $value] || $value <= 0} {
        error "block: $what must be a positive number, not \"$value\""
    }
    return $value
}

# ROWS
# The block's cells left to right, taps left out, row 0 at the bottom.
# row_plan puts the netlist's taps where the reach asks for them.  Row 1
# holds the cells in the other order, so that the tap rule meets each
# neighbour on both sides.
namespace eval ::ectile::block {
    variable rows {
        {r0_bias r0_buf0 r0_buf1 r0_buf2 r0_buf3}
        {r1_buf7 r1_buf6 r1_bias r1_buf5 r1_buf4}
    }
}

# TAP REACH
# LU.b, read as worded, reaches this many X1 between two taps
# (study/tap_reach.txt), so the reach is that count of X1 widths.
proc ::ectile::block::tap_reach {cells x1_width} {
    if {![string is integer -strict $cells] || $cells < 1} {
        error "block: X1 count between taps must be a whole number above 0, not \"$cells\""
    }
    positive "X1 width" $x1_width
    return [expr {$cells * $x1_width}]
}

# REACH WIDTH
# The length of the tap reach that a cell uses up, in X1 widths where it
# is not the cell's own width.
# - ectile_bias: three X1.  Its N+ diffusion lies within 9.04 um of its
#   left edge and its right 15.44 um holds only rppd.  Two X1 fit beside
#   it between taps, as layout/array.py's SPAN and tests/array.test hold
#   on ectile_array_3, and a third leaves N+ beyond LU.b
#   (tests/faults/tap_reach.patch).  That holds with the diffusion on the
#   left, so only for rows in R0 or MX.
# - ectile_cmlbuf_8: the whole reach, so that it has a tap span of its
#   own.  At 44.16 um it is wider than the reach, and it ties itself under
#   VSS (layout/draw.tcl vss_ties), so LU.b holds across it; the taps
#   beside it only bound its neighbours' spans, which this count does not
#   credit to the X8's own ptap.
namespace eval ::ectile::block {
    variable reach_x1s {ectile_bias 3 ectile_cmlbuf_8 5}
}

proc ::ectile::block::reach_width {master width x1_width} {
    variable reach_x1s
    positive "cell width" $width
    positive "X1 width" $x1_width
    if {[dict exists $reach_x1s $master]} {
        return [expr {[dict get $reach_x1s $master] * $x1_width}]
    }
    return $width
}

# SPAN STARTS
# A cell whose N+ lies at its left edge only: its count of X1 holds with a
# tap right before it, so a tap goes there whatever the run.
namespace eval ::ectile::block {
    variable span_starts {ectile_bias}
}

# TAP SLOTS
# Reach widths of a row's cells in order, taps left out, and the indices of
# cells that start a span.  Returns the indices before which a tap goes:
# both ends, before each span start, and wherever the run since the last
# tap would pass the reach.
proc ::ectile::block::tap_slots {widths reach {starts {}}} {
    positive "tap reach" $reach
    if {[llength $widths] == 0} {
        error "block: a row with no cells"
    }
    set slots {0}
    set run 0.0
    set index 0
    foreach width $widths {
        positive "cell width" $width
        if {$width > $reach + 1e-9} {
            error "block: a cell of $width um is wider than the tap reach of $reach um"
        }
        if {$run > 0 && ($index in $starts || $run + $width > $reach + 1e-9)} {
            lappend slots $index
            set run 0.0
        }
        set run [expr {$run + $width}]
        incr index
    }
    lappend slots $index
    return $slots
}

# ROW PLAN
# Each row's members left to right with the taps that the reach asks for,
# slot k of row r taking the tap instance r<r>_tap<k>.  masters maps every
# instance of the netlist to its master and widths every master to its
# drawn width in um.  Every instance must sit in a row and every tap the
# rows name must be a tap_master, so the netlist carries every tap the
# reach asks for and no other.
proc ::ectile::block::row_plan {rows masters widths tap_master reach x1_width} {
    if {[llength $rows] == 0} {
        error "block: no rows"
    }
    set sequences {}
    set index 0
    foreach members $rows {
        variable span_starts
        set reach_widths {}
        set starts {}
        foreach name $members {
            if {![dict exists $masters $name]} {
                error "block: the netlist has no instance $name"
            }
            set master [dict get $masters $name]
            if {$master eq $tap_master} {
                error "block: $name is a $tap_master in row $index, where the reach places taps"
            }
            if {![dict exists $widths $master]} {
                error "block: no width for $master"
            }
            if {$master in $span_starts} {
                lappend starts [llength $reach_widths]
            }
            lappend reach_widths [reach_width $master [dict get $widths $master] $x1_width]
        }
        set slots [tap_slots $reach_widths $reach $starts]
        set sequence {}
        set slot 0
        for {set i 0} {$i <= [llength $members]} {incr i} {
            if {$i in $slots} {
                set tap r${index}_tap$slot
                if {![dict exists $masters $tap]} {
                    error "block: the netlist has no instance $tap"
                }
                if {[dict get $masters $tap] ne $tap_master} {
                    error "block: $tap is no $tap_master"
                }
                lappend sequence $tap
                incr slot
            }
            if {$i < [llength $members]} {
                lappend sequence [lindex $members $i]
            }
        }
        lappend sequences $sequence
        incr index
    }
    set placed [concat {*}$sequences]
    if {[llength [lsort -unique $placed]] != [llength $placed]} {
        error "block: an instance sits in two places"
    }
    foreach name [lsort [dict keys $masters]] {
        if {$name ni $placed} {
            error "block: $name is in no row; a [dict get $masters $name] the reach does not ask for?"
        }
    }
    return $sequences
}

# NETLIST CELLS
# Instance to master of a structural Verilog netlist as block/ectile_block.v
# is written, one instance a line, so that the tests read it without
# OpenROAD.
proc ::ectile::block::netlist_cells {path} {
    if {[catch {open $path} f]} {
        error "block: cannot read $path"
    }
    set text [read $f]
    close $f
    set masters [dict create]
    set modules 0
    foreach line [split $text \n] {
        set line [string trim [regsub {//.*$} $line ""]]
        if {$line eq ""} continue
        if {[regexp {^module\s} $line]} {
            incr modules
            continue
        }
        if {[regexp {^(input|output|inout|wire|endmodule)\M} $line]} continue
        if {![regexp {^([A-Za-z_]\w*)\s+([A-Za-z_]\w*)\s*\(.*\);$} $line -> master name]} {
            error "block: $path: unread line \"$line\""
        }
        if {[dict exists $masters $name]} {
            error "block: $path: instance $name twice"
        }
        dict set masters $name $master
    }
    if {$modules != 1 || [dict size $masters] == 0} {
        error "block: $path holds no module with instances"
    }
    return $masters
}

# ROW ORIENTATION
# Row 0 stands upright and each row above is flipped about the rail it
# shares with the row below.
proc ::ectile::block::row_orient {index} {
    return [expr {$index % 2 ? "MX" : "R0"}]
}

# PLACED ROWS
# Each row's members as {master x orient}, abutted from x = 0 in the row's
# orientation, as block/tap.tcl places them.
proc ::ectile::block::placed_rows {sequences masters widths} {
    set rows {}
    set index 0
    foreach sequence $sequences {
        set x 0.0
        set row {}
        foreach name $sequence {
            if {![dict exists $masters $name]} {
                error "block: the netlist has no instance $name"
            }
            set master [dict get $masters $name]
            if {![dict exists $widths $master]} {
                error "block: no width for $master"
            }
            lappend row [list $master [format %.3f $x] [row_orient $index]]
            set x [expr {$x + [positive "cell width" [dict get $widths $master]]}]
        }
        lappend rows $row
        incr index
    }
    return $rows
}

# STRAP PLAN
# Metal4 straps of VDD and VSS that run the block's height, so every row
# shares them.  Each net takes straps so that no two of its straps lie
# more than budget apart and neither row end lies more than half the
# budget from one; a gap that needs n straps takes them on the free tracks
# nearest to even spacing, or one more where the free tracks do not allow
# n.  No strap answers to any cell: the rails carry every cell's current
# to straps at any position (tests/template.test 7.*).  Every strap lies
# on a track offset + k pitch, inside the row, and its centre keeps the
# separation from every other: strap plus gap in whole pitches.  Returns a
# dict: VDD and VSS (centres, um) and separation (um).
proc ::ectile::block::strap_plan {width budget pitch offset strap gap} {
    positive "row width" $width
    positive "strap budget" $budget
    positive "track pitch" $pitch
    positive "strap width" $strap
    positive "strap gap" $gap
    if {![string is double -strict $offset] || $offset < 0 || $offset >= $pitch} {
        error "block: track offset must lie in \[0, $pitch), not \"$offset\""
    }
    set separation [expr {int(ceil(($strap + $gap) / $pitch - 1e-9))}]
    set half [expr {$budget / 2.0}]
    set first [expr {int(ceil(($strap / 2.0 - $offset) / $pitch - 1e-9))}]
    set last [expr {int(floor(($width - $strap / 2.0 - $offset) / $pitch + 1e-9))}]
    if {$last < $first} {
        error "block: a row of $width um holds no strap of $strap um"
    }

    # fill each net's gaps
    set taken {}
    set plan [dict create VDD {} VSS {}]
    foreach net {VDD VSS} {
        set anchors [list [expr {-$half}] [expr {$width + $half}]]
        foreach a [lrange $anchors 0 end-1] b [lrange $anchors 1 end] {
            if {$b - $a <= $budget + 1e-9} continue
            set need [expr {int(ceil(($b - $a) / $budget - 1e-9)) - 1}]
            set found ""
            for {set n $need} {$n <= $need + 3 && $found eq ""} {incr n} {
                set prev $a
                set placed {}
                for {set i 1} {$i <= $n} {incr i} {
                    set target [expr {$prev + ($b - $prev) / ($n - $i + 2)}]
                    set best ""
                    set k0 [expr {max($first, int(ceil(($prev - $offset) / $pitch + 1e-9)))}]
                    set k1 [expr {min($last, int(floor(($prev + $budget - $offset) / $pitch + 1e-9)))}]
                    for {set k $k0} {$k <= $k1} {incr k} {
                        set x [expr {$offset + $k * $pitch}]
                        if {$x <= $prev + 1e-9 || $x >= $b - 1e-9} continue
                        set clear 1
                        foreach other [concat $taken $placed] {
                            if {abs($k - $other) < $separation} {
                                set clear 0
                                break
                            }
                        }
                        if {!$clear} continue
                        if {$best eq "" || abs($x - $target) < abs($offset + $best * $pitch - $target) - 1e-9} {
                            set best $k
                        }
                    }
                    if {$best eq ""} break
                    lappend placed $best
                    set prev [expr {$offset + $best * $pitch}]
                }
                if {[llength $placed] == $n && $b - $prev <= $budget + 1e-9} {
                    set found $placed
                }
            }
            if {$found eq ""} {
                error "block: no $net strap plan within $budget um between $a and $b um"
            }
            lappend taken {*}$found
            dict set plan $net [lsort -integer [concat [dict get $plan $net] $found]]
        }
    }

    set result [dict create]
    foreach net {VDD VSS} {
        set centres [lmap k [dict get $plan $net] {format %.3f [expr {$offset + $k * $pitch}]}]
        strap_check $net $centres $width $budget
        dict set result $net $centres
    }
    set all [lsort -integer $taken]
    foreach a [lrange $all 0 end-1] b [lrange $all 1 end] {
        if {$b - $a < $separation} {
            error "block: straps on tracks $a and $b lie closer than $separation tracks"
        }
    }
    dict set result separation [format %.3f [expr {$separation * $pitch}]]
    return $result
}

# STRAP CHECK
# One net's strap centres, read back from the database, against the budget.
proc ::ectile::block::strap_check {net centres width budget} {
    positive "row width" $width
    positive "strap budget" $budget
    if {[llength $centres] == 0} {
        error "block: $net has no strap"
    }
    set centres [lsort -real $centres]
    set half [expr {$budget / 2.0}]
    set last [lindex $centres end]
    if {[lindex $centres 0] > $half + 1e-9 || $width - $last > $half + 1e-9} {
        error "block: the end of a $net rail lies more than $half um from a strap"
    }
    foreach a [lrange $centres 0 end-1] b [lrange $centres 1 end] {
        if {$b - $a > $budget + 1e-9} {
            error "block: $net straps at $a and $b um lie more than $budget um apart"
        }
    }
    return [llength $centres]
}

# STRAP WIDTH
# At its feed a strap carries the budget current of every row over the
# largest strap pitch the budget allows.  It is never narrower than the
# template's strap, whose stack has the cut columns the rails need.
proc ::ectile::block::strap_width {rows row_budget budget density least} {
    if {![string is integer -strict $rows] || $rows < 1} {
        error "block: row count must be a whole number above 0, not \"$rows\""
    }
    positive "row budget" $row_budget
    positive "strap budget" $budget
    positive "Metal4 current density" $density
    positive "least strap width" $least
    set width [expr {$rows * $row_budget * $budget / double($density)}]
    set width [expr {ceil(max($width, $least) / 0.01 - 1e-9) * 0.01}]
    return [format %.2f $width]
}

# VIA STACKS
# The current up each strap's via stack from each rail against the cuts
# of each level there.  currents holds {rail x current_ma} of each
# crossing, as ::ectile::invariants::rail_straps_raw gives them (straps);
# cuts maps "rail x" to a dict of cut layer to cut count, read back from
# the database; per_cut maps each cut layer of the stack to the current
# one cut may carry (mA).  Returns each crossing as {rail x current_ma
# cuts capacity_ma}, the cuts and capacity of its weakest level.
proc ::ectile::block::via_stacks {currents cuts per_cut} {
    if {[dict size $per_cut] == 0} {
        error "block: no cut layer for the via stacks"
    }
    dict for {layer limit} $per_cut {
        positive "current a cut of $layer" $limit
    }
    set stacks {}
    foreach crossing $currents {
        if {[llength $crossing] != 3} {
            error "block: \"$crossing\" is no {rail x current}"
        }
        lassign $crossing rail x current
        if {![string is double -strict $current] || $current < 0} {
            error "block: current \"$current\" up the strap at $x um"
        }
        set least ""
        dict for {layer limit} $per_cut {
            set count 0
            if {[dict exists $cuts "$rail $x" $layer]} {
                set count [dict get $cuts "$rail $x" $layer]
            }
            set capacity [expr {$count * $limit}]
            if {$least eq "" || $capacity < [lindex $least 1]} {
                set least [list $count $capacity]
            }
        }
        lappend stacks [list $rail $x $current {*}$least]
    }
    return $stacks
}

# Crossings whose weakest level carries less than its current.  A strap
# over a rail of its net with no via there fails too, whatever its
# current, since the plan puts a stack at every crossing.
proc ::ectile::block::via_check {currents cuts per_cut} {
    set problems {}
    foreach stack [via_stacks $currents $cuts $per_cut] {
        lassign $stack rail x current count capacity
        if {$count == 0} {
            lappend problems "the strap at $x um has no via stack on rail $rail"
        } elseif {$current > $capacity + 1e-9} {
            lappend problems "the via stack at $x um on rail $rail carries [format %.3f $current] mA on $count cuts a level, over their [format %.3f $capacity] mA"
        }
    }
    return $problems
}
