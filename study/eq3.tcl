# EQ. 3 IN TWO PARTS
# Eq. 3 ("A 2.5-V 45-Gb/s Decision Circuit Using SiGe BiCMOS Logic",
# Section II), R_G = rho W_F / (3 N_F L) + R_CONT / (N_CONT N_F), held
# against two references for the pair of every drive, both sides:
#
#   contact and metal  Magic's resistance network of the gate net, from the
#                      pin A (A_N) to the pair's gates (study/eq3_extract.tcl).
#                      Magic's extract section has no sheet for gate poly, so
#                      this network holds only contacts and metal.
#   poly               the distributed poly part of the RF model's [rg]
#                      (study/eq3.sp), taken to one contact end and to the
#                      sheet that steers sizing.
#
#   tclsh study/eq3.tcl fingers OUTPUT
#       the pair fingers of the CDL as .param lines for study/eq3.sp
#   tclsh study/eq3.tcl check DECK_REPORT RUN_FOLDER OUTPUT
#       the check; RUN_FOLDER holds xN/ectile_cmlbuf_N.mag and Magic's
#       xN/gate.spice for every drive.  Writes OUTPUT and exits 1 when a
#       comparison misses or an input is missing or garbled.
#
# The file sits in study/ rather than sizing/, since every sizing/*.tcl is
# a layout source of the Makefile and would redraw every cell.

source [file join [file dirname [file dirname [file normalize [info script]]]] sizing drives.tcl]

namespace eval ::ectile::eq3 {
    # Tolerances, as a share of the reference.
    #   contacts  the parallel of Magic's contact resistors against eq. 3's
    #             contact term; Magic lumps the last strap step into the
    #             far finger's contact, 0.9 % of the term on the X1
    #   gate_net  Magic's pin-to-gates resistance against the contact and
    #             metal term; they agree to 0.1 % on the four drives, the
    #             rest is room for Magic's tile splits of another drawing
    #   poly      the model's poly part against eq. 3's poly term; both are
    #             closed forms in the same geometry, so only rounding is left
    #   sheet     the sizing's gate sheet against rsh_rsil at res_typ
    variable limits [dict create contacts 0.02 gate_net 0.02 poly 0.02 sheet 0.005]
    # Finger sizes must agree to this, in um.
    variable size_limit 1e-4
    # Magic internal unit at magscale 1 2 on this kit, in um.
    variable mag_unit 0.005
    variable sides {A A_N}
}

# INPUT READING
proc ::ectile::eq3::read_text {path} {
    if {![file isfile $path]} {
        error "eq3: no file $path"
    }
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# A SPICE number with its scale suffix, as in the kit's netlists
# (0.86u, 15.0005, 2.36e-06); anything else is an error.
proc ::ectile::eq3::spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} \
              $text -> value scale]} {
        error "eq3: not a number: \"$text\""
    }
    set value [expr {double($value)}]
    if {$scale ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $scale]]}]
    }
    return $value
}

# The name = value lines of a deck report, name to value.  A line that is
# not one such pair with a number, or a name given twice, is an error.
proc ::ectile::eq3::read_report {path} {
    set values [dict create]
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*(\w+)\s+=\s+(\S+)\s*$} $line -> name value] ||
            ![string is double -strict $value] || [catch {expr {double($value)}}]} {
            error "eq3: $path:$number: unparsed line \"$line\""
        }
        if {[dict exists $values $name]} {
            error "eq3: $path:$number: $name given twice"
        }
        dict set values $name $value
    }
    if {[dict size $values] == 0} {
        error "eq3: $path holds no values"
    }
    return $values
}

proc ::ectile::eq3::value {values name} {
    if {![dict exists $values $name]} {
        error "eq3: the deck printed no $name"
    }
    return [dict get $values $name]
}

# Sheet and contact values of the kit's extract section for the nominal
# style, in ohm: pc and via1 per contact, m1 and m2 per square.
proc ::ectile::eq3::kit_resistances {path} {
    set found [dict create]
    set nominal 0
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {[regexp {^variants\s+(.*)$} $line -> names]} {
            set nominal [expr {[string map {" " ""} $names] eq "(),(lvs)"}]
            continue
        }
        if {!$nominal} continue
        if {[regexp {^contact\s+pc\s+(\S+)$} $line -> value]} {
            dict set found pc $value
        } elseif {[regexp {^contact\s+via1\s+(\S+)$} $line -> value]} {
            dict set found via1 $value
        } elseif {[regexp {^resist\s+\(allm1\)/metal1\s+(\S+)$} $line -> value]} {
            dict set found m1 $value
        } elseif {[regexp {^resist\s+\(allm2\)/metal2\s+(\S+)$} $line -> value]} {
            dict set found m2 $value
        }
    }
    set out [dict create]
    foreach key {pc via1 m1 m2} {
        if {![dict exists $found $key]} {
            error "eq3: $path: no $key resistance in the nominal extract style"
        }
        set value [dict get $found $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "eq3: $path: $key resistance \"$value\" is not a positive number"
        }
        # milliohm in the tech file
        dict set out $key [expr {$value / 1000.0}]
    }
    return $out
}

# MAGIC NETLIST
# Resistors and sg13_lv_nmos devices of an ext2spice netlist.
proc ::ectile::eq3::read_netlist {path} {
    set text [string map [list "\n+" " "] [read_text $path]]
    set resistors {}
    set devices {}
    set ports {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set kind [string tolower [string index $line 0]]
        if {[string match -nocase .subckt* $line]} {
            set ports [lrange $words 2 end]
        } elseif {$kind eq "r"} {
            if {[llength $words] < 4 || [catch {spice_number [lindex $words 3]} r]} {
                error "eq3: $path:$number: unparsed resistor \"$line\""
            }
            if {$r <= 0} {
                error "eq3: $path:$number: resistor of $r ohm"
            }
            lappend resistors [list [lindex $words 1] [lindex $words 2] $r]
        } elseif {$kind eq "x"} {
            set nodes {}
            set keys [dict create]
            foreach word [lrange $words 1 end] {
                if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                    dict set keys [string tolower $key] $value
                } else {
                    lappend nodes $word
                }
            }
            set model [lindex $nodes end]
            if {$model ne "sg13_lv_nmos"} continue
            if {[llength $nodes] != 5 || ![dict exists $keys w] || ![dict exists $keys l]} {
                error "eq3: $path:$number: unparsed device \"$line\""
            }
            if {[catch {
                set w [expr {[spice_number [dict get $keys w]] * 1e6}]
                set l [expr {[spice_number [dict get $keys l]] * 1e6}]
            } message]} {
                error "eq3: $path:$number: $message"
            }
            lappend devices [list [lindex $words 0] [lindex $nodes 1] $w $l]
        }
    }
    if {[llength $ports] == 0} {
        error "eq3: $path holds no .subckt line"
    }
    return [dict create ports $ports resistors $resistors devices $devices]
}

proc ::ectile::eq3::on_net {node net} {
    return [expr {$node eq $net || [string match "$net.*" $node]}]
}

# The gate net of one input: its resistors, the pair's gate nodes and
# devices.  A net without Magic's network, a resistor that leaves the net
# or a net without gates is an error.
proc ::ectile::eq3::gate_net {netlist net} {
    if {$net ni [dict get $netlist ports]} {
        error "eq3: the cell has no pin $net"
    }
    set resistors {}
    foreach resistor [dict get $netlist resistors] {
        lassign $resistor a b r
        set in_a [on_net $a $net]
        set in_b [on_net $b $net]
        if {$in_a != $in_b} {
            error "eq3: resistor $a $b joins $net to another net"
        }
        if {$in_a} {
            lappend resistors $resistor
        }
    }
    set pin_found 0
    foreach resistor $resistors {
        if {$net in [lrange $resistor 0 1]} {
            set pin_found 1
        }
    }
    if {!$pin_found} {
        error "eq3: Magic's netlist has no resistance network at pin $net"
    }
    set gates {}
    set devices {}
    foreach device [dict get $netlist devices] {
        lassign $device name gate w l
        if {[on_net $gate $net]} {
            lappend devices $device
            if {$gate ni $gates} {
                lappend gates $gate
            }
        }
    }
    if {[llength $devices] == 0} {
        error "eq3: no gate on net $net"
    }
    if {$net in $gates} {
        error "eq3: a gate of net $net sits on the pin node itself"
    }
    return [dict create resistors $resistors gates $gates devices $devices]
}

# NETWORK REDUCTION
# Resistance from node from to the nodes of tos tied together: the pin's
# driving-point resistance into the gates.  Nodal analysis with 1 A into
# from.  A gate the pin does not reach is an error.
proc ::ectile::eq3::two_terminal {resistors from tos} {
    if {$from in $tos} {
        error "eq3: the pin $from is one of the gates"
    }
    set ground "\0ground"
    set links [dict create]
    foreach resistor $resistors {
        lassign $resistor a b r
        if {$a in $tos} {set a $ground}
        if {$b in $tos} {set b $ground}
        if {$a eq $b} continue
        dict lappend links $a [list $b $r]
        dict lappend links $b [list $a $r]
    }
    # nodes the pin reaches, stopping at the gates
    set reached [dict create $from 1]
    set queue [list $from]
    while {[llength $queue] > 0} {
        set queue [lassign $queue node]
        if {$node eq $ground || ![dict exists $links $node]} continue
        foreach link [dict get $links $node] {
            set next [lindex $link 0]
            if {![dict exists $reached $next]} {
                dict set reached $next 1
                lappend queue $next
            }
        }
    }
    if {![dict exists $reached $ground]} {
        error "eq3: no path from $from to the gates"
    }
    # every gate on its own, through the whole network
    set plain [dict create]
    foreach resistor $resistors {
        lassign $resistor a b
        dict lappend plain $a $b
        dict lappend plain $b $a
    }
    set seen [dict create $from 1]
    set queue [list $from]
    while {[llength $queue] > 0} {
        set queue [lassign $queue node]
        if {![dict exists $plain $node]} continue
        foreach next [dict get $plain $node] {
            if {![dict exists $seen $next]} {
                dict set seen $next 1
                lappend queue $next
            }
        }
    }
    foreach gate $tos {
        if {![dict exists $seen $gate]} {
            error "eq3: gate node $gate is not reached from $from"
        }
    }
    # conductance matrix over the reached nodes but ground
    set index [dict create]
    set n 0
    foreach node [dict keys $reached] {
        if {$node ne $ground} {
            dict set index $node $n
            incr n
        }
    }
    set row [lrepeat $n 0.0]
    set matrix [lrepeat $n $row]
    foreach resistor $resistors {
        lassign $resistor a b r
        if {$a in $tos} {set a $ground}
        if {$b in $tos} {set b $ground}
        if {$a eq $b || ![dict exists $reached $a]} continue
        set g [expr {1.0 / $r}]
        foreach {p q} [list $a $b $b $a] {
            if {$p eq $ground} continue
            set i [dict get $index $p]
            lset matrix $i $i [expr {[lindex $matrix $i $i] + $g}]
            if {$q ne $ground} {
                set j [dict get $index $q]
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $g}]
            }
        }
    }
    set current [lrepeat $n 0.0]
    lset current [dict get $index $from] 1.0
    set voltage [solve $matrix $current]
    return [lindex $voltage [dict get $index $from]]
}

# Gaussian elimination with partial pivoting; a singular matrix is an error.
proc ::ectile::eq3::solve {matrix vector} {
    set n [llength $vector]
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $k]) < 1e-15} {
            error "eq3: the network's conductance matrix is singular"
        }
        if {$pivot != $k} {
            set swap [lindex $matrix $k]
            lset matrix $k [lindex $matrix $pivot]
            lset matrix $pivot $swap
            set swap [lindex $vector $k]
            lset vector $k [lindex $vector $pivot]
            lset vector $pivot $swap
        }
        set top [lindex $matrix $k $k]
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set factor [expr {[lindex $matrix $i $k] / $top}]
            if {$factor == 0.0} continue
            for {set j $k} {$j < $n} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $k $j]}]
            }
            lset vector $i [expr {[lindex $vector $i] - $factor * [lindex $vector $k]}]
        }
    }
    set out [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $vector $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $out $j]}]
        }
        lset out $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    return $out
}

# The contacts' share: the parallel of the resistors that end on a gate
# node.  Magic joins each pc to its gate with one such resistor, as poly
# has no sheet in its extract section.
proc ::ectile::eq3::contact_share {resistors gates} {
    set conductance 0.0
    set touched [dict create]
    foreach resistor $resistors {
        lassign $resistor a b r
        set ga [expr {$a in $gates}]
        set gb [expr {$b in $gates}]
        if {$ga == $gb} continue
        set conductance [expr {$conductance + 1.0 / $r}]
        dict set touched [expr {$ga ? $a : $b}] 1
    }
    foreach gate $gates {
        if {![dict exists $touched $gate]} {
            error "eq3: gate node $gate has no contact resistor"
        }
    }
    return [expr {1.0 / $conductance}]
}

# DRAWN STRAP
proc ::ectile::eq3::integers {words} {
    foreach word $words {
        if {![string is integer -strict $word]} {
            return 0
        }
    }
    return 1
}

# Rectangles and labels of a .mag file, in um.
proc ::ectile::eq3::read_mag {path} {
    variable mag_unit
    set lines [split [read_text $path] \n]
    if {[string trim [lindex $lines 0]] ne "magic"} {
        error "eq3: $path is not a Magic cell"
    }
    set rects [dict create]
    set labels [dict create]
    set layer ""
    set scale ""
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            tech {
                if {[lindex $words 1] ne "ihp-sg13g2"} {
                    error "eq3: $path: tech [lindex $words 1], not ihp-sg13g2"
                }
            }
            magscale {
                set scale [lrange $words 1 end]
            }
            << {
                set layer [lindex $words 1]
            }
            rect {
                set box [lrange $words 1 4]
                if {[llength $words] != 5 || ![integers $box]} {
                    error "eq3: $path:$number: unparsed rect \"$line\""
                }
                dict lappend rects $layer [lmap v $box {expr {$v * $mag_unit}}]
            }
            rlabel {
                set box [lrange $words 2 5]
                if {[llength $words] < 8 || ![integers $box]} {
                    error "eq3: $path:$number: unparsed label \"$line\""
                }
                dict set labels [lindex $words 7] \
                    [list [lindex $words 1] [lmap v $box {expr {$v * $mag_unit}}]]
            }
        }
    }
    if {$scale ne {1 2}} {
        error "eq3: $path: magscale \"$scale\", not 1 2"
    }
    return [dict create rects $rects labels $labels]
}

proc ::ectile::eq3::rects_of {mag layer} {
    set rects [dict get $mag rects]
    if {[dict exists $rects $layer]} {
        return [dict get $rects $layer]
    }
    return {}
}

# Rectangles that touch or overlap, joined: one bounding box a group.
# Magic splits a via1 into tiles around a pc drawn inside it.
proc ::ectile::eq3::join_rects {rects} {
    set groups {}
    foreach rect $rects {
        set merged [list $rect]
        set kept {}
        foreach group $groups {
            set touches 0
            foreach a $merged {
                lassign $a ax0 ay0 ax1 ay1
                foreach b $group {
                    lassign $b bx0 by0 bx1 by1
                    if {$ax0 <= $bx1 + 1e-9 && $bx0 <= $ax1 + 1e-9 && $ay0 <= $by1 + 1e-9 && $by0 <= $ay1 + 1e-9} {
                        set touches 1
                    }
                }
            }
            if {$touches} {
                set merged [concat $merged $group]
            } else {
                lappend kept $group
            }
        }
        set groups [concat $kept [list $merged]]
    }
    set boxes {}
    foreach group $groups {
        set xs0 {}; set ys0 {}; set xs1 {}; set ys1 {}
        foreach rect $group {
            lassign $rect x0 y0 x1 y1
            lappend xs0 $x0; lappend ys0 $y0; lappend xs1 $x1; lappend ys1 $y1
        }
        lappend boxes [list [tcl::mathfunc::min {*}$xs0] [tcl::mathfunc::min {*}$ys0] \
                           [tcl::mathfunc::max {*}$xs1] [tcl::mathfunc::max {*}$ys1]]
    }
    return $boxes
}

# The via1 cuts under a Metal2 pin and their centre.
proc ::ectile::eq3::pin_vias {mag pin} {
    set labels [dict get $mag labels]
    if {![dict exists $labels $pin]} {
        error "eq3: the cell has no label $pin"
    }
    lassign [dict get $labels $pin] layer box
    if {$layer ne "metal2"} {
        error "eq3: pin $pin is on $layer, not metal2"
    }
    lassign $box px0 py0 px1 py1
    set inside {}
    foreach rect [rects_of $mag via1] {
        lassign $rect x0 y0 x1 y1
        if {$x0 >= $px0 - 1e-9 && $x1 <= $px1 + 1e-9 && $y0 >= $py0 - 1e-9 && $y1 <= $py1 + 1e-9} {
            lappend inside $rect
        }
    }
    set vias [join_rects $inside]
    if {[llength $vias] == 0} {
        error "eq3: no via1 under pin $pin"
    }
    set xs 0.0
    set ys 0.0
    foreach rect $vias {
        lassign $rect x0 y0 x1 y1
        if {$x1 - $x0 > 0.3 || $y1 - $y0 > 0.3} {
            error "eq3: a via1 area under pin $pin is larger than one cut"
        }
        set xs [expr {$xs + ($x0 + $x1) / 2.0}]
        set ys [expr {$ys + ($y0 + $y1) / 2.0}]
    }
    set count [llength $vias]
    set vx [expr {$xs / $count}]
    set vy [expr {$ys / $count}]
    # Metal2 from the label's lower left corner, where Magic's extresist
    # drives the net, to the vias, along the stripe.  Release 2b took the
    # far end, which was that corner while the vias sat at a stripe's top.
    if {$py1 - $py0 >= $px1 - $px0} {
        set run [expr {abs($vy - $py0)}]
        set across [expr {$px1 - $px0}]
    } else {
        set run [expr {abs($vx - $px0)}]
        set across [expr {$py1 - $py0}]
    }
    return [list $count $vx $vy $run $across]
}

# Height of the Metal1 strap at x: the run of Metal1-plane rectangles
# (metal1, pc and via1) through y, unbroken.
proc ::ectile::eq3::strap_height {mag x y} {
    set spans {}
    foreach layer {metal1 polycont via1} {
        foreach rect [rects_of $mag $layer] {
            lassign $rect x0 y0 x1 y1
            if {$x0 < $x - 1e-9 && $x1 > $x + 1e-9} {
                lappend spans [list $y0 $y1]
            }
        }
    }
    set bottom $y
    set top $y
    set grown 1
    while {$grown} {
        set grown 0
        foreach span $spans {
            lassign $span y0 y1
            if {$y0 > $top + 1e-9 || $y1 < $bottom - 1e-9} continue
            if {$y1 > $top + 1e-9} {
                set top $y1
                set grown 1
            }
            if {$y0 < $bottom - 1e-9} {
                set bottom $y0
                set grown 1
            }
        }
    }
    if {$top - $bottom < 1e-6} {
        error "eq3: no Metal1 strap at x [format %.3f $x] um, y [format %.3f $y] um"
    }
    return [expr {$top - $bottom}]
}

# The drawn strap of one input: via count and place, the pc centres in
# order from the via, and each step's length and strap height.
proc ::ectile::eq3::drawn_strap {mag pin other} {
    lassign [pin_vias $mag $pin] vias vx vy run across
    lassign [pin_vias $mag $other] - ox oy
    set pcs {}
    foreach rect [rects_of $mag polycont] {
        lassign $rect x0 y0 x1 y1
        set cx [expr {($x0 + $x1) / 2.0}]
        set cy [expr {($y0 + $y1) / 2.0}]
        if {abs($cy - $vy) > 0.003} continue
        # the pin's own side of the pair
        if {abs($cx - $vx) < abs($cx - $ox)} {
            lappend pcs $cx
        }
    }
    if {[llength $pcs] == 0} {
        error "eq3: no pc on the strap of pin $pin"
    }
    # nearest the via first
    set pcs [lmap pair [lsort -real -index 0 [lmap x $pcs {list [expr {abs($x - $vx)}] $x}]] {
        lindex $pair 1
    }]
    set steps {}
    set last $vx
    foreach x $pcs {
        set mid [expr {($last + $x) / 2.0}]
        lappend steps [list [expr {abs($x - $last)}] [strap_height $mag $mid $vy]]
        set last $x
    }
    return [dict create vias $vias pin [list $run $across] pcs $pcs steps $steps \
                necks [necks $mag $pcs $vy]]
}

# The gate poly from each pc down to its channel: {length width} in um,
# the nearest nmos below the pc that lies under its centre.  Neither eq. 3
# nor Magic holds this neck, and the RF model takes it as xgw, 0.1 um.
proc ::ectile::eq3::necks {mag pcs y} {
    set out {}
    foreach x $pcs {
        set bottom ""
        foreach rect [rects_of $mag polycont] {
            lassign $rect x0 y0 x1 y1
            if {abs(($x0 + $x1) / 2.0 - $x) < 0.003 && abs(($y0 + $y1) / 2.0 - $y) < 0.003} {
                set bottom $y0
            }
        }
        set top ""
        foreach rect [rects_of $mag nmos] {
            lassign $rect x0 y0 x1 y1
            if {$x0 < $x && $x1 > $x && $y1 <= $bottom + 1e-9 && ($top eq "" || $y1 > $top)} {
                set top $y1
                set width [expr {$x1 - $x0}]
            }
        }
        if {$top eq ""} {
            error "eq3: no channel under the pc at x [format %.3f $x] um"
        }
        lappend out [list [expr {$bottom - $top}] $width]
    }
    return $out
}

# The contact and metal term of one input: the pin's Metal2 run, the
# input via, then the strap as a ladder, each pc a rung of r_contact to the
# gates.  Returns the total, the pin's run and the via.
proc ::ectile::eq3::strap_term {strap r_m2 r_via r_sheet r_contact} {
    set steps [dict get $strap steps]
    set z ""
    for {set k [expr {[llength $steps] - 1}]} {$k >= 0} {incr k -1} {
        lassign [lindex $steps $k] length height
        set r [expr {$r_sheet * $length / $height}]
        if {$z eq ""} {
            set z $r_contact
        } else {
            set z [expr {1.0 / (1.0 / $r_contact + 1.0 / $z)}]
        }
        set z [expr {$z + $r}]
    }
    lassign [dict get $strap pin] run across
    set pin [expr {$r_m2 * $run / $across}]
    set via [expr {$r_via / [dict get $strap vias]}]
    return [list [expr {$pin + $via + $z}] $pin $via]
}

# COMPARISON
# value against reference: {ratio pass}, pass when the ratio lies within
# the tolerance of 1.
proc ::ectile::eq3::compare {value reference tolerance} {
    foreach {name v} [list value $value reference $reference tolerance $tolerance] {
        if {![string is double -strict $v]} {
            error "eq3: $name \"$v\" is not a number"
        }
    }
    if {$reference <= 0 || $value < 0 || $tolerance < 0} {
        error "eq3: cannot compare $value with reference $reference at tolerance $tolerance"
    }
    set ratio [expr {double($value) / $reference}]
    return [list $ratio [expr {abs($ratio - 1.0) <= $tolerance + 1e-12}]]
}

# THE CHECK
# deck: the deck's report; cells: drive to {mag spice}; tech: the kit's
# extract section; options: drives, sheet and contact in place of the
# family's (for tests).  Returns {rows failures}: rows as name value pairs
# in order, failures as sentences.
proc ::ectile::eq3::check {deck cells tech {options {}}} {
    variable limits
    variable size_limit
    variable sides
    set drives [::ectile::sizing::family drives]
    set sheet [::ectile::sizing::family gate_sheet_ohm]
    set r_contact [::ectile::sizing::family gate_contact_ohm]
    dict for {key value} $options {
        switch -- $key {
            drives {set drives $value}
            sheet {set sheet $value}
            contact {set r_contact $value}
            default {error "eq3: no check option $key"}
        }
    }
    set report [read_report $deck]
    set kit [kit_resistances $tech]
    set rows {}
    set failures {}

    # STEERING SHEET
    set rsil_tt [value $report eq3_rsh_rsil_tt]
    lassign [compare $sheet $rsil_tt [dict get $limits sheet]] ratio ok
    lappend rows eq3_sizing_sheet_ohm $sheet eq3_rsh_rsil_tt $rsil_tt \
        eq3_rsh_rsil_ss [value $report eq3_rsh_rsil_ss] eq3_rshg [value $report eq3_rshg_tt]
    if {!$ok} {
        lappend failures "sizing's gate sheet $sheet ohm/sq is not rsh_rsil at res_typ, $rsil_tt ohm/sq"
    }

    foreach n $drives {
        if {![dict exists $cells $n]} {
            error "eq3: no extracted cell of drive $n"
        }
        set x x$n
        # FINGERS OF THE DECK
        set nf [value $report eq3_${x}_fingers_tt]
        set wf [value $report eq3_${x}_finger_width_um_tt]
        set lg [value $report eq3_${x}_length_um_tt]
        foreach key {fingers finger_width_um length_um} mine [list $nf $wf $lg] {
            if {abs([value $report eq3_${x}_${key}_ss] - $mine) > $size_limit} {
                error "eq3: the deck's $x $key differs between tt and ss"
            }
        }
        if {$nf != round($nf) || $nf < 1} {
            error "eq3: the deck's $x finger count $nf is not a whole count"
        }
        set nf [expr {int(round($nf))}]
        lappend rows eq3_${x}_fingers $nf eq3_${x}_finger_width_um $wf eq3_${x}_length_um $lg

        # CONTACT AND METAL TERM AGAINST MAGIC
        lassign [dict get $cells $n] mag_path spice_path
        set netlist [read_netlist $spice_path]
        set mag [read_mag $mag_path]
        set contact [::ectile::sizing::gate_resistance 0 $wf $nf $lg $r_contact 1]
        lappend rows eq3_${x}_eq3_contact_ohm $contact
        foreach side $sides {
            set s [string tolower [string map {_ ""} $side]]
            set other [lindex [lsearch -all -inline -not -exact $sides $side] 0]
            set net [gate_net $netlist $side]
            set devices [dict get $net devices]
            if {[llength $devices] != $nf} {
                lappend failures "$x $side: Magic finds [llength $devices] gates, the deck runs $nf fingers"
            }
            foreach device $devices {
                lassign $device name gate w l
                if {abs($w - $wf) > $size_limit || abs($l - $lg) > $size_limit} {
                    lappend failures "$x $side: Magic's $name is $w x $l um, the deck's finger $wf x $lg um"
                }
            }
            set resistors [dict get $net resistors]
            set gates [dict get $net gates]
            set magic_contact [contact_share $resistors $gates]
            set magic_net [two_terminal $resistors $side $gates]
            set strap [drawn_strap $mag $side $other]
            if {[llength [dict get $strap pcs]] != $nf} {
                lappend failures "$x $side: [llength [dict get $strap pcs]] pcs drawn on the strap, $nf fingers"
            }
            lassign [strap_term $strap [dict get $kit m2] [dict get $kit via1] [dict get $kit m1] \
                         $r_contact] term pin via
            set strap_share [expr {$term - $pin - $via - $contact}]
            lassign [compare $magic_contact $contact [dict get $limits contacts]] c_ratio c_ok
            lassign [compare $magic_net $term [dict get $limits gate_net]] g_ratio g_ok
            # the necks at rsh_rsil, in parallel; printed, not compared
            set conductance 0.0
            set longest 0.0
            foreach neck [dict get $strap necks] {
                lassign $neck length width
                set conductance [expr {$conductance + $width / ($rsil_tt * max($length, 1e-9))}]
                set longest [expr {max($longest, $length)}]
            }
            lappend rows eq3_${x}_${s}_neck_um $longest eq3_${x}_${s}_neck_ohm [expr {1.0 / $conductance}]
            lappend rows eq3_${x}_${s}_magic_contact_ohm $magic_contact eq3_${x}_${s}_contact_ratio $c_ratio \
                eq3_${x}_${s}_pin_ohm $pin eq3_${x}_${s}_via_ohm $via eq3_${x}_${s}_strap_ohm $strap_share \
                eq3_${x}_${s}_term_ohm $term eq3_${x}_${s}_magic_ohm $magic_net \
                eq3_${x}_${s}_gate_net_ratio $g_ratio
            if {!$c_ok} {
                lappend failures "$x $side: Magic's contacts [format %.4g $magic_contact] ohm against eq. 3's [format %.4g $contact] ohm, ratio [format %.4f $c_ratio] past [dict get $limits contacts]"
            }
            if {!$g_ok} {
                lappend failures "$x $side: Magic's gate net [format %.4g $magic_net] ohm against the term [format %.4g $term] ohm, ratio [format %.4f $g_ratio] past [dict get $limits gate_net]"
            }
        }

        # POLY TERM AGAINST THE RF MODEL
        foreach c {tt ss} {
            set rsil [value $report eq3_rsh_rsil_$c]
            set rshg [value $report eq3_rshg_$c]
            set ngcon [value $report eq3_${x}_ngcon_$c]
            set model [value $report eq3_${x}_model_poly_ohm_$c]
            if {$rshg <= 0 || $ngcon < 1} {
                error "eq3: the deck's RSHG $rshg or ngcon $ngcon of $x at $c cannot hold a poly part"
            }
            set eq3_poly [::ectile::sizing::gate_resistance $rsil $wf $nf $lg 0 1]
            # one contact end has ngcon^2 times the distributed part
            set one_end [expr {$model * $ngcon * $ngcon}]
            set at_sheet [expr {$one_end * $rsil / $rshg}]
            lassign [compare $eq3_poly $at_sheet [dict get $limits poly]] p_ratio p_ok
            set whole [::ectile::sizing::gate_resistance $rsil $wf $nf $lg $r_contact 1]
            lappend rows eq3_${x}_eq3_poly_ohm_$c $eq3_poly eq3_${x}_model_poly_one_end_ohm_$c $one_end \
                eq3_${x}_model_poly_at_sheet_ohm_$c $at_sheet eq3_${x}_poly_ratio_$c $p_ratio \
                eq3_${x}_eq3_rg_ohm_$c $whole eq3_${x}_model_rg_ohm_$c [value $report eq3_${x}_model_rg_ohm_$c] \
                eq3_${x}_model_fixed_ohm_$c [value $report eq3_${x}_model_fixed_ohm_$c] \
                eq3_${x}_model_area_ohm_$c [value $report eq3_${x}_model_area_ohm_$c]
            if {!$p_ok} {
                lappend failures "$x $c: eq. 3's poly [format %.4g $eq3_poly] ohm against the model's [format %.4g $at_sheet] ohm, ratio [format %.4f $p_ratio] past [dict get $limits poly]"
            }
        }
    }
    dict for {key limit} $limits {
        lappend rows eq3_tolerance_$key $limit
    }
    lappend rows eq3_failures [llength $failures]
    return [list $rows $failures]
}

# REPORT
proc ::ectile::eq3::report_text {rows failures} {
    set lines [list \
        "Eq. 3 in two parts: Magic's gate net and the RF model's poly (X1, X2, X4, X8)" "" \
        "Generated by study/eq3.tcl check from the deck study/eq3.sp (its report" \
        "build/study/eq3.out) and Magic's extresist network of each drive's cell" \
        "(study/eq3_extract.tcl). Per drive and input (a: A, an: A_N), contacts:" \
        "Magic's contact resistors in parallel against eq. 3's contact term; gate" \
        "net: Magic's resistance from the pin to the gates tied together, against" \
        "the term of the pin's Metal2 from its label's corner, the input via1, the Metal1" \
        "strap as a ladder and eq. 3's contacts. Poly, per corner: eq. 3's poly term at rsh_rsil against the RF" \
        "model's distributed poly part times ngcon^2 (one contact end) times" \
        "rsh_rsil / RSHG. Ratios are value over reference. The neck, the gate poly" \
        "from the channel to each pc at rsh_rsil (tt), fingers in parallel, is" \
        "printed and compared with nothing: eq. 3 and Magic leave it out." ""]
    foreach {name value} $rows {
        if {[string is integer -strict $value]} {
            lappend lines "$name = $value"
        } else {
            lappend lines "$name = [format %.6g $value]"
        }
    }
    lappend lines ""
    if {[llength $failures] == 0} {
        lappend lines "Every comparison lies within its tolerance."
    } else {
        foreach failure $failures {
            lappend lines "MISS $failure"
        }
    }
    return [join $lines \n]\n
}

# FINGERS FOR THE DECK
# One side of each drive's pair from its CDL; both sides must agree.
proc ::ectile::eq3::cdl_fingers {path} {
    set found {}
    foreach line [split [string map [list "\n+" " "] [read_text $path]] \n] {
        set words [regexp -all -inline {\S+} [string trim $line]]
        if {[llength $words] < 6 || [string index [lindex $words 0] 0] ni {X x}} continue
        if {[lindex $words 5] ne "sg13_lv_nmos" || [lindex $words 2] ni {A A_N}} continue
        set keys [dict create]
        foreach word [lrange $words 6 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set keys [string tolower $key] $value
            }
        }
        foreach key {w l ng} {
            if {![dict exists $keys $key]} {
                error "eq3: $path: [lindex $words 0] has no $key"
            }
        }
        set ng [dict get $keys ng]
        if {![string is integer -strict $ng] || $ng < 1} {
            error "eq3: $path: [lindex $words 0] ng \"$ng\" is not a whole count"
        }
        set w [expr {[spice_number [dict get $keys w]] * 1e6}]
        set l [expr {[spice_number [dict get $keys l]] * 1e6}]
        lappend found [list [lindex $words 2] $ng [format %.4f [expr {$w / $ng}]] [format %.4f $l]]
    }
    if {[llength $found] != 2 || [lsort -unique [lmap f $found {lindex $f 0}]] ne {A A_N}} {
        error "eq3: $path: the pair is not one device on A and one on A_N"
    }
    if {[lrange [lindex $found 0] 1 end] ne [lrange [lindex $found 1] 1 end]} {
        error "eq3: $path: the two sides of the pair differ"
    }
    return [lrange [lindex $found 0] 1 end]
}

proc ::ectile::eq3::fingers_text {cdl_dir {drives ""}} {
    if {$drives eq ""} {
        set drives [::ectile::sizing::family drives]
    }
    set lines [list \
        "* Pair fingers of the buffer family, one side, as .param lines. Generated" \
        "* by study/eq3.tcl from cdl/ectile_cmlbuf_N.cdl; refresh with" \
        "* make study/eq3.spi, never edit by hand."]
    foreach n $drives {
        lassign [cdl_fingers [file join $cdl_dir ectile_cmlbuf_$n.cdl]] ng wf l
        lappend lines ".param eq3_ng_$n=$ng" ".param eq3_wf_$n=[format %g $wf]u" \
            ".param eq3_l_$n=[format %g $l]u"
    }
    return [join $lines \n]\n
}

# COMMAND LINE
proc ::ectile::eq3::main {argv} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    switch -- [lindex $argv 0] {
        fingers {
            if {[llength $argv] != 2} {
                error "usage: tclsh study/eq3.tcl fingers OUTPUT"
            }
            set text [fingers_text [file join $root cdl]]
            set f [open [lindex $argv 1] w]
            puts -nonewline $f $text
            close $f
            return 0
        }
        check {
            if {[llength $argv] != 4} {
                error "usage: tclsh study/eq3.tcl check DECK_REPORT RUN_FOLDER OUTPUT"
            }
            lassign $argv - deck folder output
            if {![info exists ::env(PDK_ROOT)]} {
                error "eq3: PDK_ROOT is not set"
            }
            set tech [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2-extract.tech]
            set cells [dict create]
            foreach n [::ectile::sizing::family drives] {
                set dir [file join $folder x$n]
                dict set cells $n [list [file join $dir ectile_cmlbuf_$n.mag] \
                                       [file join $dir gate.spice]]
            }
            lassign [check $deck $cells $tech] rows failures
            set f [open $output w]
            puts -nonewline $f [report_text $rows $failures]
            close $f
            foreach failure $failures {
                puts stderr "eq3: MISS $failure"
            }
            return [expr {[llength $failures] > 0}]
        }
    }
    error "usage: tclsh study/eq3.tcl fingers OUTPUT | check DECK_REPORT RUN_FOLDER OUTPUT"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::ectile::eq3::main $argv} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
