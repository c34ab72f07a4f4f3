# Resistor-network model of a stacked supply rail: Metal1, Metal2 and
# Metal3 lines on one cell edge, joined by the cells' via1 and via2 cuts
# and by the PDN's via stacks under the Metal4 straps.  Plain Tcl 8.6.
#
# A line is a dict:
#   length_um, step_um   nodes at 0, step, ... length
#   layers               {name width_um ohm_sq ma_per_um} each, lowest first
#   vias                 {x_um level cuts} each; level k joins layer k and k+1
#   via_ohm_cut          ohm of one cut, one a level; the last level joins
#   via_ma_cut           the top layer to the strap
#   straps               {x_um width_um} each (solve)
#   strap_width_um       strap width (any_position)
#   strap_cuts           cuts of a strap's stack, one count a level
#   feeds                {x0_um x1_um layer current_ma} each; layer is a
#                        name or an index
#   states               a list of feed lists, in place of feeds (any_position)
# Feeds are read as current into the rail, as on VSS; on VDD the same
# figures hold with every sign turned.

namespace eval ::ectile::rails {}

# READING
proc ::ectile::rails::number {value what} {
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
        error "rails: $what \"$value\" is not a number"
    }
    scan $value %g x
    if {abs($x) > 1e300} {
        error "rails: $what \"$value\" is not a number"
    }
    return $x
}

proc ::ectile::rails::positive {value what} {
    set x [number $value $what]
    if {$x <= 0} {
        error "rails: $what \"$value\" is not above zero"
    }
    return $x
}

proc ::ectile::rails::cuts {value what} {
    if {![regexp {^\d+$} $value] || [scan $value %d] <= 0} {
        error "rails: $what \"$value\" is not a positive whole number of cuts"
    }
    return [scan $value %d]
}

proc ::ectile::rails::key {dict key where} {
    if {[catch {dict size $dict}]} {
        error "rails: $where \"$dict\" is not a dict"
    }
    if {![dict exists $dict $key]} {
        error "rails: $where has no $key"
    }
    return [dict get $dict $key]
}

# One value a level, levels counted from the layers.
proc ::ectile::rails::per_level {line key levels kind} {
    set values [key $line $key line]
    if {[llength $values] != $levels} {
        error "rails: $key \"$values\" has [llength $values] values for $levels via levels"
    }
    set result {}
    set k 0
    foreach value $values {
        lappend result [$kind $value "$key level $k"]
        incr k
    }
    return $result
}

# Layer index of a name or an index.
proc ::ectile::rails::layer_index {net layer} {
    set index [lsearch -exact [dict get $net names] $layer]
    if {$index >= 0} {
        return $index
    }
    if {[regexp {^\d+$} $layer] && [scan $layer %d] < [dict get $net layers]} {
        return [scan $layer %d]
    }
    error "rails: unknown layer \"$layer\""
}

# Greater by more than rounding, so that of equal figures the first stays.
proc ::ectile::rails::greater {a b} {
    return [expr {$a > $b + 1e-9 * abs($b) + 1e-15}]
}

proc ::ectile::rails::node {net x} {
    set i [expr {round($x / [dict get $net step])}]
    return [expr {max(0, min([dict get $net nodes] - 1, $i))}]
}

# FEEDS
# Returns a vector of current into each unknown, node by node then layer.
proc ::ectile::rails::feed_vector {net feeds} {
    if {[llength $feeds] == 0} {
        error "rails: a line with no feeds"
    }
    set L [dict get $net layers]
    set step [dict get $net step]
    set length [dict get $net length]
    set rhs [lrepeat [expr {[dict get $net nodes] * $L}] 0.0]
    foreach feed $feeds {
        if {[llength $feed] != 4} {
            error "rails: feed \"$feed\" is no {x0_um x1_um layer current_ma}"
        }
        lassign $feed a b layer current
        set a [number $a "feed x0_um"]
        set b [number $b "feed x1_um"]
        set current [number $current "feed current_ma"]
        if {$current < 0} {
            error "rails: feed \"$feed\" has a negative current"
        }
        if {$a > $b} {
            error "rails: feed \"$feed\" starts past its end"
        }
        if {$a < -1e-9 || $b > $length + 1e-9} {
            error "rails: feed \"$feed\" lies outside the line of $length um"
        }
        set l [layer_index $net $layer]
        set first [expr {int(ceil(($a - 1e-9) / $step))}]
        set last [expr {int(floor(($b + 1e-9) / $step))}]
        # a point, or a span between two nodes: the nearest node
        if {$b - $a < 1e-9 || $first > $last} {
            set first [node $net [expr {($a + $b) / 2.0}]]
            set last $first
        }
        set first [expr {max(0, $first)}]
        set last [expr {min([dict get $net nodes] - 1, $last)}]
        set share [expr {$current / ($last - $first + 1)}]
        for {set i $first} {$i <= $last} {incr i} {
            set u [expr {$i * $L + $l}]
            lset rhs $u [expr {[lindex $rhs $u] + $share}]
        }
    }
    return $rhs
}

# NETWORK
# The line's layers and cell vias as a banded conductance matrix: row u
# holds entries (u, u) .. (u, u + L) at u * (L + 1).  Straps come later.
proc ::ectile::rails::network {line} {
    set step [positive [key $line step_um line] step_um]
    set length [positive [key $line length_um line] length_um]
    set steps [expr {$length / $step}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "rails: length_um $length is not a whole number of $step um steps"
    }
    set nodes [expr {int(round($steps)) + 1}]
    set layers [key $line layers line]
    set L [llength $layers]
    if {$L == 0} {
        error "rails: a line with no layers"
    }
    set names {}
    set seg_g {}
    set limit {}
    set l 0
    foreach layer $layers {
        set name [key $layer name "layer $l"]
        if {$name in $names} {
            error "rails: layer $name is named twice"
        }
        set width [positive [key $layer width_um "layer $name"] "layer $name width_um"]
        set ohm [positive [key $layer ohm_sq "layer $name"] "layer $name ohm_sq"]
        set density [positive [key $layer ma_per_um "layer $name"] "layer $name ma_per_um"]
        lappend names $name
        lappend seg_g [expr {$width / ($ohm * $step)}]
        lappend limit [expr {$width * $density}]
        incr l
    }
    set via_r [per_level $line via_ohm_cut $L positive]
    set via_ma [per_level $line via_ma_cut $L positive]
    set strap_cuts [per_level $line strap_cuts $L cuts]
    set net [dict create step $step length $length nodes $nodes layers $L names $names \
        seg_g $seg_g limit $limit via_r $via_r via_ma $via_ma strap_cuts $strap_cuts]
    if {[dict exists $line strap_columns_um]} {
        set columns [lmap dx [dict get $line strap_columns_um] {number $dx "strap_columns_um"}]
        if {[llength $columns] == 0} {
            error "rails: strap_columns_um is empty"
        }
        dict set net columns $columns
    }

    set w [expr {$L + 1}]
    set A [lrepeat [expr {$nodes * $L * $w}] 0.0]
    # line segments
    for {set i 0} {$i < $nodes - 1} {incr i} {
        for {set l 0} {$l < $L} {incr l} {
            set g [lindex $seg_g $l]
            set u [expr {$i * $L + $l}]
            set v [expr {$u + $L}]
            lset A [expr {$u * $w}] [expr {[lindex $A [expr {$u * $w}]] + $g}]
            lset A [expr {$v * $w}] [expr {[lindex $A [expr {$v * $w}]] + $g}]
            lset A [expr {$u * $w + $L}] [expr {-$g}]
        }
    }
    # cell vias, cuts at one node added
    set cell [dict create]
    foreach via [key $line vias line] {
        if {[llength $via] != 3} {
            error "rails: via \"$via\" is no {x_um level cuts}"
        }
        lassign $via x level count
        set x [number $x "via x_um"]
        if {![regexp {^\d+$} $level] || [scan $level %d] > $L - 2} {
            error "rails: via \"$via\" has unknown level \"$level\"; cell vias join layers 0 to [expr {$L - 1}]"
        }
        set level [scan $level %d]
        set count [cuts $count "via at $x um cuts"]
        if {$x < -1e-6 || $x > $length + 1e-6} {
            error "rails: via \"$via\" lies outside the line of $length um"
        }
        set i [node $net $x]
        if {abs($x - $i * $step) > 1e-6} {
            error "rails: via \"$via\" lies off the $step um node grid"
        }
        dict incr cell "$i $level" $count
    }
    set cell_nodes [lrepeat [expr {max(1, $L - 1)}] {}]
    dict for {at count} $cell {
        lassign $at i k
        set g [expr {$count / [lindex $via_r $k]}]
        set u [expr {$i * $L + $k}]
        lset A [expr {$u * $w}] [expr {[lindex $A [expr {$u * $w}]] + $g}]
        lset A [expr {($u + 1) * $w}] [expr {[lindex $A [expr {($u + 1) * $w}]] + $g}]
        lset A [expr {$u * $w + 1}] [expr {[lindex $A [expr {$u * $w + 1}]] - $g}]
        set nodes_k [lindex $cell_nodes $k]
        lappend nodes_k $i
        lset cell_nodes $k [lsort -integer $nodes_k]
    }
    dict set net cell_nodes $cell_nodes
    dict set net matrix $A
    return $net
}

# Adds the straps' stacks to the matrix.  A stack's cuts spread evenly
# over the nodes its strap covers.  Returns {matrix stacks}, each stack
# {x_um first last share}: share is the stack's fraction at one node.
proc ::ectile::rails::stamp {net straps} {
    if {[llength $straps] == 0} {
        error "rails: no strap reaches the line"
    }
    set L [dict get $net layers]
    set w [expr {$L + 1}]
    set step [dict get $net step]
    set A [dict get $net matrix]
    set g_stack [lmap count [dict get $net strap_cuts] r [dict get $net via_r] {expr {$count / $r}}]
    set stacks {}
    foreach strap $straps {
        if {[llength $strap] != 2} {
            error "rails: strap \"$strap\" is no {x_um width_um}"
        }
        lassign $strap x width
        set x [number $x "strap x_um"]
        set half [expr {[positive $width "strap width_um"] / 2.0}]
        set first [expr {max(0, int(ceil(($x - $half - 1e-9) / $step)))}]
        set last [expr {min([dict get $net nodes] - 1, int(floor(($x + $half + 1e-9) / $step)))}]
        if {$first > $last} {
            error "rails: strap \"$strap\" covers no node of the line"
        }
        set share [expr {1.0 / ($last - $first + 1)}]
        # A stack whose cut columns are known takes them at their nodes,
        # each an equal share; columns past a line end stay off the line.
        set at {}
        if {[dict exists $net columns]} {
            set columns [dict get $net columns]
            set share [expr {1.0 / [llength $columns]}]
            foreach dx $columns {
                set i [expr {round(($x + $dx) / $step)}]
                if {abs($x + $dx - $i * $step) > 1e-6} {
                    error "rails: strap \"$strap\" has a cut column off the $step um node grid"
                }
                if {$i >= 0 && $i < [dict get $net nodes]} {
                    lappend at $i
                }
            }
            if {[llength $at] == 0} {
                error "rails: strap \"$strap\" has no cut column on the line"
            }
            set first [tcl::mathfunc::min {*}$at]
            set last [tcl::mathfunc::max {*}$at]
        } else {
            for {set i $first} {$i <= $last} {incr i} {
                lappend at $i
            }
        }
        foreach i $at {
            for {set k 0} {$k < $L} {incr k} {
                set g [expr {$share * [lindex $g_stack $k]}]
                set u [expr {$i * $L + $k}]
                lset A [expr {$u * $w}] [expr {[lindex $A [expr {$u * $w}]] + $g}]
                if {$k < $L - 1} {
                    lset A [expr {($u + 1) * $w}] [expr {[lindex $A [expr {($u + 1) * $w}]] + $g}]
                    lset A [expr {$u * $w + 1}] [expr {[lindex $A [expr {$u * $w + 1}]] - $g}]
                }
            }
        }
        lappend stacks [list $x $first $last $share $at]
    }
    return [list $A $stacks]
}

# BANDED CHOLESKY
# In place on the band: row i of U at i * (b + 1).  A pivot that falls to
# nothing marks a part of the network with no path to a strap.
proc ::ectile::rails::factor {net A} {
    set b [dict get $net layers]
    set w [expr {$b + 1}]
    set n [expr {[llength $A] / $w}]
    for {set i 0} {$i < $n} {incr i} {
        set kmin [expr {max(0, $i - $b)}]
        set d [lindex $A [expr {$i * $w}]]
        set s $d
        for {set k $kmin} {$k < $i} {incr k} {
            set x [lindex $A [expr {$k * $w + $i - $k}]]
            set s [expr {$s - $x * $x}]
        }
        if {$s <= 1e-12 * $d} {
            set l [expr {$i % $b}]
            error "rails: no strap reaches [lindex [dict get $net names] $l] at [format %.3f [expr {($i / $b) * [dict get $net step]}]] um"
        }
        set p [expr {sqrt($s)}]
        lset A [expr {$i * $w}] $p
        set jmax [expr {min($i + $b, $n - 1)}]
        for {set j [expr {$i + 1}]} {$j <= $jmax} {incr j} {
            set s [lindex $A [expr {$i * $w + $j - $i}]]
            for {set k [expr {max(0, $j - $b)}]} {$k < $i} {incr k} {
                set s [expr {$s - [lindex $A [expr {$k * $w + $i - $k}]] * [lindex $A [expr {$k * $w + $j - $k}]]}]
            }
            lset A [expr {$i * $w + $j - $i}] [expr {$s / $p}]
        }
    }
    return $A
}

proc ::ectile::rails::substitute {b U rhs} {
    set w [expr {$b + 1}]
    set n [llength $rhs]
    set y $rhs
    for {set i 0} {$i < $n} {incr i} {
        set s [lindex $y $i]
        for {set k [expr {max(0, $i - $b)}]} {$k < $i} {incr k} {
            set s [expr {$s - [lindex $U [expr {$k * $w + $i - $k}]] * [lindex $y $k]}]
        }
        lset y $i [expr {$s / [lindex $U [expr {$i * $w}]]}]
    }
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set s [lindex $y $i]
        set jmax [expr {min($i + $b, $n - 1)}]
        for {set j [expr {$i + 1}]} {$j <= $jmax} {incr j} {
            set s [expr {$s - [lindex $U [expr {$i * $w + $j - $i}]] * [lindex $y $j]}]
        }
        lset y $i [expr {$s / [lindex $U [expr {$i * $w}]]}]
    }
    return $y
}

# FIGURES
# From the node voltages: the sizes of the solution's quantities, read as
# sized_figures reads the worst sizes of a switched line, and the spread
# of the lowest layer's nodes.
proc ::ectile::rails::figures {net stacks v} {
    set q [quantities $net $stacks $v]
    set figures [sized_figures $net $stacks [lmap value $q {expr {abs($value)}}]]
    set nodes [dict get $net nodes]
    set first [expr {[llength $q] - [llength $stacks] - $nodes}]
    set sizes [lmap value [lrange $q $first [expr {$first + $nodes - 1}]] {expr {abs($value)}}]
    set spread [expr {[tcl::mathfunc::max {*}$sizes] - [tcl::mathfunc::min {*}$sizes]}]
    dict set figures spread_mv [dict create mv $spread]
    return $figures
}

# SOLVE AT GIVEN STRAPS
# Returns a dict, currents in mA and unrounded:
#   segments  layer name -> current_ma x_um limit_ma ratio, the greatest
#             |current| of one segment, at the segment's middle
#   vias      level -> cell and strap, each current_ma x_um limit_ma
#             ratio, the greatest current a cut; x_um is empty for a level
#             with no cell via.  A strap stack is read node by node, so a
#             stack's figure is that of its most loaded share
#   rise_mv   mv x_um, the greatest |voltage| of the lowest layer
#   straps    x_um current_ma of each strap, the current up its stack
#   worst     ratio what x_um, the greatest ratio of all
# Of equal figures the first along the line is kept.
proc ::ectile::rails::solve {line} {
    set net [network $line]
    set rhs [feed_vector $net [key $line feeds line]]
    lassign [stamp $net [key $line straps line]] A stacks
    set U [factor $net $A]
    return [figures $net $stacks [substitute [dict get $net layers] $U $rhs]]
}

# Currents of every segment (mA, positive towards greater x) and voltages
# of every node (mV), per layer name, at the line's straps.
proc ::ectile::rails::profile {line} {
    set net [network $line]
    set rhs [feed_vector $net [key $line feeds line]]
    lassign [stamp $net [key $line straps line]] A stacks
    set L [dict get $net layers]
    set v [substitute $L [factor $net $A] $rhs]
    set step [dict get $net step]
    set nodes [dict get $net nodes]
    set result [dict create x_um {} segments {} nodes_mv {}]
    for {set i 0} {$i < $nodes - 1} {incr i} {
        dict lappend result x_um [expr {($i + 0.5) * $step}]
    }
    for {set l 0} {$l < $L} {incr l} {
        set g [lindex [dict get $net seg_g] $l]
        set currents {}
        set volts {}
        for {set i 0; set u $l} {$i < $nodes} {incr i; incr u $L} {
            lappend volts [lindex $v $u]
            if {$i < $nodes - 1} {
                lappend currents [expr {([lindex $v $u] - [lindex $v [expr {$u + $L}]]) * $g}]
            }
        }
        set name [lindex [dict get $net names] $l]
        dict set result segments $name $currents
        dict set result nodes_mv $name $volts
    }
    return $result
}

# STRAPS AT ANY POSITION
# Strap centres pitch apart from offset, and a strap end_reach in from a
# line end that no strap reaches within end_reach, as block/plan.tcl keeps
# every strap inside the row.
proc ::ectile::rails::positions {length pitch offset end_reach} {
    set xs {}
    for {set k 0} {1} {incr k} {
        set x [expr {$offset + $k * $pitch}]
        if {$x > $length + 1e-9} break
        if {$x >= -1e-9} {
            lappend xs $x
        }
    }
    # a line shorter than the reach takes its strap at the far end
    if {[llength $xs] == 0 || [tcl::mathfunc::min {*}$xs] > $end_reach + 1e-9} {
        lappend xs [expr {min($end_reach, $length)}]
    }
    if {$length - [tcl::mathfunc::max {*}$xs] > $end_reach + 1e-9} {
        lappend xs [expr {max(0.0, $length - $end_reach)}]
    }
    return [lsort -real [lmap x $xs {expr {round($x * 1e6) / 1e6}}]]
}

# Keeps the greater of two figures; each gets the offset and state.
proc ::ectile::rails::keep {old new key offset state} {
    dict set new offset_um $offset
    dict set new state $state
    if {$old eq "" || [greater [dict get $new $key] [dict get $old $key]]} {
        return $new
    }
    return $old
}

# The figures of solve at straps pitch apart at every offset_step, each
# the worst over offsets and states with offset_um and state (an index of
# states, 0 for feeds); straps holds the one strap that carries most.
proc ::ectile::rails::any_position {line pitch offset_step {end_reach ""}} {
    set pitch [positive $pitch pitch_um]
    set offset_step [positive $offset_step offset_step_um]
    if {$end_reach eq ""} {
        set end_reach [expr {$pitch / 2.0}]
    }
    set end_reach [number $end_reach end_reach_um]
    if {$end_reach < 0} {
        error "rails: end_reach_um \"$end_reach\" is below zero"
    }
    set width [positive [key $line strap_width_um line] strap_width_um]
    if {[dict exists $line states] && [dict exists $line feeds]} {
        error "rails: a line with both feeds and states"
    }
    if {[dict exists $line states]} {
        set states [dict get $line states]
        if {[llength $states] == 0} {
            error "rails: a line with no states"
        }
    } else {
        set states [list [key $line feeds line]]
    }
    set net [network $line]
    set vectors [lmap feeds $states {feed_vector $net $feeds}]
    set L [dict get $net layers]
    set length [dict get $net length]

    set worst [dict create segments {} vias {} rise_mv {} straps {} worst {}]
    for {set o 0} {$o * $offset_step < $pitch - 1e-9} {incr o} {
        set offset [expr {round($o * $offset_step * 1e6) / 1e6}]
        set straps [lmap x [positions $length $pitch $offset $end_reach] {list $x $width}]
        lassign [stamp $net $straps] A stacks
        set U [factor $net $A]
        set s 0
        foreach rhs $vectors {
            set figures [figures $net $stacks [substitute $L $U $rhs]]
            dict for {name figure} [dict get $figures segments] {
                set old [expr {[dict exists $worst segments $name] ? [dict get $worst segments $name] : ""}]
                dict set worst segments $name [keep $old $figure current_ma $offset $s]
            }
            dict for {k both} [dict get $figures vias] {
                foreach kind {cell strap} {
                    set old [expr {[dict exists $worst vias $k $kind] ? [dict get $worst vias $k $kind] : ""}]
                    dict set worst vias $k $kind [keep $old [dict get $both $kind] current_ma $offset $s]
                }
            }
            dict set worst rise_mv [keep [dict get $worst rise_mv] [dict get $figures rise_mv] mv $offset $s]
            dict set worst spread_mv [keep [expr {[dict exists $worst spread_mv] ? [dict get $worst spread_mv] : ""}] \
                [dict get $figures spread_mv] mv $offset $s]
            foreach strap [dict get $figures straps] {
                dict set worst straps [keep [dict get $worst straps] $strap current_ma $offset $s]
            }
            dict set worst worst [keep [dict get $worst worst] [dict get $figures worst] ratio $offset $s]
            incr s
        }
    }
    return $worst
}

# CHECK
# Each figure over its limit as a message; an empty list holds every
# limit.  Takes the figures of solve or of any_position.
proc ::ectile::rails::problems {figures} {
    set problems {}
    foreach key {segments vias worst} {
        if {![dict exists $figures $key]} {
            error "rails: figures have no $key"
        }
    }
    dict for {name figure} [dict get $figures segments] {
        if {[dict get $figure ratio] > 1 + 1e-9} {
            lappend problems "$name carries [format %.4f [dict get $figure current_ma]] mA at [format %.3f [dict get $figure x_um]] um[where $figure], over its [format %.3f [dict get $figure limit_ma]] mA"
        }
    }
    dict for {k both} [dict get $figures vias] {
        foreach kind {cell strap} noun {"cell vias" "strap stacks"} {
            set figure [dict get $both $kind]
            if {[dict get $figure ratio] > 1 + 1e-9} {
                lappend problems "level $k $noun carry [format %.4f [dict get $figure current_ma]] mA a cut at [format %.3f [dict get $figure x_um]] um[where $figure], over [format %.3f [dict get $figure limit_ma]] mA"
            }
        }
    }
    return $problems
}

proc ::ectile::rails::where {figure} {
    if {![dict exists $figure offset_um]} {
        return ""
    }
    return " (straps at offset [format %.3f [dict get $figure offset_um]] um, state [dict get $figure state])"
}

# HELD INPUTS
# A cell with an input held sends its current through one load or the
# other.  A switched line has feeds (fixed, in every state) and switched,
# a list of {feeds_a feeds_b}, one a cell: the network is linear, so each
# figure's worst over every choice of a or b in every cell is its value
# with all cells at a plus, for each cell, the change to b where it adds
# to the figure's size.  That takes one solve a cell, not one a choice.

# Signed quantities of one solution, each a flat list in a fixed order:
# segment currents layer by layer, cell via currents a cut level by
# level, strap stack currents a cut, layer-0 node voltages, strap currents.
proc ::ectile::rails::quantities {net stacks v} {
    set L [dict get $net layers]
    set nodes [dict get $net nodes]
    set via_r [dict get $net via_r]
    set q {}
    for {set l 0} {$l < $L} {incr l} {
        set g [lindex [dict get $net seg_g] $l]
        for {set i 0; set u $l} {$i < $nodes - 1} {incr i; incr u $L} {
            lappend q [expr {([lindex $v $u] - [lindex $v [expr {$u + $L}]]) * $g}]
        }
    }
    for {set k 0} {$k < $L - 1} {incr k} {
        set r [lindex $via_r $k]
        foreach i [lindex [dict get $net cell_nodes] $k] {
            set u [expr {$i * $L + $k}]
            lappend q [expr {([lindex $v $u] - [lindex $v [expr {$u + 1}]]) / $r}]
        }
    }
    for {set k 0} {$k < $L} {incr k} {
        set r [lindex $via_r $k]
        foreach stack $stacks {
            lassign $stack sx first last share cols
            foreach i $cols {
                set u [expr {$i * $L + $k}]
                set above [expr {$k < $L - 1 ? [lindex $v [expr {$u + 1}]] : 0.0}]
                lappend q [expr {([lindex $v $u] - $above) / $r}]
            }
        }
    }
    for {set i 0; set u 0} {$i < $nodes} {incr i; incr u $L} {
        lappend q [lindex $v $u]
    }
    set top [expr {$L - 1}]
    set g_top [expr {[lindex [dict get $net strap_cuts] $top] / [lindex $via_r $top]}]
    foreach stack $stacks {
        lassign $stack sx first last share cols
        set total 0.0
        foreach i $cols {
            set total [expr {$total + [lindex $v [expr {$i * $L + $top}]] * $share * $g_top}]
        }
        lappend q $total
    }
    return $q
}

# The figures of solve, each the worst size over the cells' choices.
proc ::ectile::rails::switched_figures {net stacks base deltas} {
    set high [quantities $net $stacks $base]
    set low $high
    foreach delta $deltas {
        set j 0
        foreach d [quantities $net $stacks $delta] {
            if {$d > 0} {
                lset high $j [expr {[lindex $high $j] + $d}]
            } else {
                lset low $j [expr {[lindex $low $j] + $d}]
            }
            incr j
        }
    }
    # the worst size of each quantity, as a vector figures can read: a
    # quantity's size is kept by a voltage pattern that gives it back
    set size [lmap h $high l $low {expr {max(abs($h), abs($l))}}]
    set figures [sized_figures $net $stacks $size]
    # The spread's worst is bounded by the highest node of any choice less
    # the lowest of any choice, as the two may come from different choices.
    set nodes [dict get $net nodes]
    set first [expr {[llength $high] - [llength $stacks] - $nodes}]
    set top ""
    set bottom ""
    for {set i 0} {$i < $nodes} {incr i} {
        set h [lindex $high [expr {$first + $i}]]
        set l [lindex $low [expr {$first + $i}]]
        foreach value [list [expr {abs($h)}] [expr {abs($l)}]] {
            if {$top eq "" || $value > $top} { set top $value }
        }
        # the least size a node can take over the choices
        set least [expr {$h * $l <= 0 ? 0.0 : min(abs($h), abs($l))}]
        if {$bottom eq "" || $least < $bottom} { set bottom $least }
    }
    dict set figures spread_mv [dict create mv [expr {$top - $bottom}]]
    return $figures
}

# figures from the sizes of the quantities, in quantities' order.
proc ::ectile::rails::sized_figures {net stacks size} {
    set L [dict get $net layers]
    set nodes [dict get $net nodes]
    set step [dict get $net step]
    set names [dict get $net names]
    set via_ma [dict get $net via_ma]
    set worst [dict create ratio -1.0 what {} x_um {}]
    set j 0
    set segments [dict create]
    for {set l 0} {$l < $L} {incr l} {
        set best 0.0
        set at 0
        for {set i 0} {$i < $nodes - 1} {incr i} {
            set current [lindex $size $j]
            incr j
            if {[greater $current $best]} {
                set best $current
                set at $i
            }
        }
        set x [expr {($at + 0.5) * $step}]
        set limit [lindex [dict get $net limit] $l]
        set ratio [expr {$best / $limit}]
        dict set segments [lindex $names $l] [dict create current_ma $best x_um $x limit_ma $limit ratio $ratio]
        if {[greater $ratio [dict get $worst ratio]]} {
            set worst [dict create ratio $ratio what [lindex $names $l] x_um $x]
        }
    }
    set vias [dict create]
    for {set k 0} {$k < $L - 1} {incr k} {
        set best 0.0
        set x {}
        foreach i [lindex [dict get $net cell_nodes] $k] {
            set current [lindex $size $j]
            incr j
            if {$x eq "" || [greater $current $best]} {
                set best $current
                set x [expr {$i * $step}]
            }
        }
        set ratio [expr {$best / [lindex $via_ma $k]}]
        dict set vias $k cell [dict create current_ma $best x_um $x limit_ma [lindex $via_ma $k] ratio $ratio]
        if {$x ne "" && [greater $ratio [dict get $worst ratio]]} {
            set worst [dict create ratio $ratio what "level $k cell vias" x_um $x]
        }
    }
    dict set vias [expr {$L - 1}] cell [dict create current_ma 0.0 x_um {} limit_ma [lindex $via_ma end] ratio 0.0]
    for {set k 0} {$k < $L} {incr k} {
        set best 0.0
        set x {}
        foreach stack $stacks {
            lassign $stack sx first last share cols
            foreach i $cols {
                set current [lindex $size $j]
                incr j
                if {$x eq "" || [greater $current $best]} {
                    set best $current
                    set x $sx
                }
            }
        }
        set ratio [expr {$best / [lindex $via_ma $k]}]
        dict set vias $k strap [dict create current_ma $best x_um $x limit_ma [lindex $via_ma $k] ratio $ratio]
        if {[greater $ratio [dict get $worst ratio]]} {
            set worst [dict create ratio $ratio what "level $k strap stacks" x_um $x]
        }
    }
    set rise 0.0
    set at 0
    for {set i 0} {$i < $nodes} {incr i} {
        set value [lindex $size $j]
        incr j
        if {[greater $value $rise]} {
            set rise $value
            set at $i
        }
    }
    set straps {}
    foreach stack $stacks {
        lappend straps [dict create x_um [lindex $stack 0] current_ma [lindex $size $j]]
        incr j
    }
    return [dict create segments $segments vias $vias \
        rise_mv [dict create mv $rise x_um [expr {$at * $step}]] straps $straps worst $worst]
}

# Vectors of a switched line: the base (fixed feeds and every cell at a)
# and each cell's change from a to b.
proc ::ectile::rails::switched_vectors {net line} {
    set fixed [expr {[dict exists $line feeds] ? [dict get $line feeds] : {}}]
    set cells [expr {[dict exists $line switched] ? [dict get $line switched] : {}}]
    set all $fixed
    foreach cell $cells {
        if {[llength $cell] != 2} {
            error "rails: switched cell \"$cell\" is no {feeds_a feeds_b}"
        }
        lappend all {*}[lindex $cell 0]
    }
    if {[llength $all] == 0} {
        error "rails: a line with no feeds"
    }
    set base [feed_vector $net $all]
    set deltas {}
    foreach cell $cells {
        lassign $cell a b
        set va [expr {[llength $a] ? [feed_vector $net $a] : [lrepeat [llength $base] 0.0]}]
        set vb [expr {[llength $b] ? [feed_vector $net $b] : [lrepeat [llength $base] 0.0]}]
        lappend deltas [lmap x $vb y $va {expr {$x - $y}}]
    }
    return [list $base $deltas]
}

# SOLVE A SWITCHED LINE
# At the line's straps, or at any position as any_position tries them.
proc ::ectile::rails::solve_switched {line} {
    set net [network $line]
    lassign [switched_vectors $net $line] base deltas
    lassign [stamp $net [key $line straps line]] A stacks
    set L [dict get $net layers]
    set U [factor $net $A]
    return [switched_figures $net $stacks [substitute $L $U $base] \
        [lmap d $deltas {substitute $L $U $d}]]
}

proc ::ectile::rails::any_position_switched {line pitch offset_step {end_reach ""} {first 0.0}} {
    set first [number $first first_offset_um]
    set pitch [positive $pitch pitch_um]
    set offset_step [positive $offset_step offset_step_um]
    if {$end_reach eq ""} {
        set end_reach [expr {$pitch / 2.0}]
    }
    set end_reach [number $end_reach end_reach_um]
    if {$end_reach < 0} {
        error "rails: end_reach_um \"$end_reach\" is below zero"
    }
    set width [positive [key $line strap_width_um line] strap_width_um]
    set net [network $line]
    lassign [switched_vectors $net $line] base deltas
    set L [dict get $net layers]
    set length [dict get $net length]
    set worst [dict create segments {} vias {} rise_mv {} straps {} worst {}]
    for {set o 0} {$o * $offset_step < $pitch - 1e-9} {incr o} {
        set offset [expr {round(($first + $o * $offset_step) * 1e6) / 1e6}]
        set straps [lmap x [positions $length $pitch $offset $end_reach] {list $x $width}]
        lassign [stamp $net $straps] A stacks
        set U [factor $net $A]
        set figures [switched_figures $net $stacks [substitute $L $U $base] \
            [lmap d $deltas {substitute $L $U $d}]]
        dict for {name figure} [dict get $figures segments] {
            set old [expr {[dict exists $worst segments $name] ? [dict get $worst segments $name] : ""}]
            dict set worst segments $name [keep $old $figure current_ma $offset worst]
        }
        dict for {k both} [dict get $figures vias] {
            foreach kind {cell strap} {
                set old [expr {[dict exists $worst vias $k $kind] ? [dict get $worst vias $k $kind] : ""}]
                dict set worst vias $k $kind [keep $old [dict get $both $kind] current_ma $offset worst]
            }
        }
        dict set worst rise_mv [keep [dict get $worst rise_mv] [dict get $figures rise_mv] mv $offset worst]
        dict set worst spread_mv [keep [expr {[dict exists $worst spread_mv] ? [dict get $worst spread_mv] : ""}] \
            [dict get $figures spread_mv] mv $offset worst]
        foreach strap [dict get $figures straps] {
            dict set worst straps [keep [dict get $worst straps] $strap current_ma $offset worst]
        }
        dict set worst worst [keep [dict get $worst worst] [dict get $figures worst] ratio $offset worst]
    }
    return $worst
}
