# ectile_bias: swing replica (cdl/ectile_bias.cdl).  An nMOS amplifier with an
# rppd load sets VBN so that a quarter-size replica of the X1, steered by the
# swing, drops across four loads what a copy of IREF drops across four.
#
#   VDD rail
#            XPOFF XPON over the REF bar
#   XDC XTR     XA1 XA2       | RT1 | RL    RR    | RA
#   VBN gate    REP REF       |     | 4 x 2 4 x 2 | 8 x 1, VDD to VBN
#   bar on top  gate bars     |     | segments,   |
#   VSS bar     AMPS bar      |     | VDD at top, |
#   XMD XMR XMT, IREF gate    |     | REP and REF |
#   bar on the VBN track      |     | at the top  | RT2 across, to VSS
#   VSS rail
#
# The devices stand in two rows at the left edge, next to the row's tap;
# the rest of the cell holds only rppd.  The strings RL and RR stand side by
# side, alike, two segments to a column; XMD and XMR share one diffusion.
# The tail string RT has one segment upright beside the devices and the
# rest across the band under RA.  REP, REF and RT run on Metal3 tracks
# clear of the rail bands; VBN joins its rail through via stacks.  Every
# size comes from sizing/x1.tcl.

namespace eval ::ectile::bias {}
namespace eval ::ectile::cells {}

proc ::ectile::bias::fail {message} {
    error "ectile_bias: $message"
}

proc ::ectile::bias::floor_grid {um} {
    set grid [::ectile::template::get grid]
    return [format %.3f [expr {floor($um / $grid + 1e-6) * $grid}]]
}

proc ::ectile::bias::ceil_grid {um} {
    set grid [::ectile::template::get grid]
    return [format %.3f [expr {ceil($um / $grid - 1e-6) * $grid}]]
}

# NET LABEL
# A label with no port: the extracted netlist names the net, the LEF does not.
proc ::ectile::bias::net_label {name layer x0 y0 x1 y1} {
    ::ectile::draw::box_um $x0 $y0 $x1 $y1
    label $name c $layer
}

# METAL2 RUN
# A vertical Metal2 run between y_a and y_b, lengthened toward the middle of
# the cell to the least Metal2 area, so that it never grows into a rail band.
proc ::ectile::bias::m2_run {x y_a y_b} {
    set r ::ectile::rules::get
    set half [expr {[$r M2.a] / 2.0}]
    set y0 [expr {min($y_a, $y_b)}]
    set y1 [expr {max($y_a, $y_b)}]
    set shortest [expr {[$r M2.d] / [$r M2.a] + 0.005}]
    if {$y1 - $y0 < $shortest} {
        if {$y1 > [::ectile::template::get height] / 2.0} {
            set y0 [expr {$y1 - $shortest}]
        } else {
            set y1 [expr {$y0 + $shortest}]
        }
    }
    ::ectile::draw::rect m2 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# VIA STACK
# via1 at x y1 on Metal1, via2 at x y2 onto a Metal3 track or the VBN rail,
# and the Metal2 run between them.
proc ::ectile::bias::drop {x y1 y2 {m1_along x}} {
    set r ::ectile::rules::get
    set d ::ectile::draw
    set m2_half [expr {[$r {V1.a + 2 * M2.c}] / 2.0 + [$r {M2.c1 - M2.c}]}]
    $d\::via1 $x $y1 $m1_along y
    lassign [$d\::via2 $x $y2 x] - l0 - l1
    m2_run $x [expr {min($y1 - $m2_half, $l0)}] [expr {max($y1 + $m2_half, $l1)}]
}

# SEGMENT ROWS
# How many rows of segments of this length stand between poly_floor and
# poly_top, Gat.b apart, as rppd_string stacks them.
proc ::ectile::bias::rows_fit {length poly_floor poly_top} {
    set span [expr {2 * [::ectile::res::head] + $length}]
    set step [ceil_grid [expr {$span + [::ectile::rules::get Gat.b]}]]
    set top_y0 [floor_grid [expr {$poly_top - $span}]]
    set rows 0
    while {$top_y0 - $rows * $step >= $poly_floor - 1e-9} {
        incr rows
    }
    return $rows
}

# RPPD STRING
# count segments in columns of rows segments, the columns pitch apart from
# x_first; the top row's poly ends at poly_top and each lower row stands
# Gat.b under the one above.  The string enters the first column at its
# start side (top or bottom) and runs through it, then back through the
# next, heads joined by Metal1.  Returns a dict: xs (column centres), y0
# (lowest poly), first and last (the free pads), first_side and last_side,
# first_y and last_y (their contact rows), first_x and last_x.
proc ::ectile::bias::rppd_string {x_first pitch count rows width length poly_top start} {
    set r ::ectile::rules::get
    if {$count % $rows} {
        fail "$count segments do not fill columns of $rows"
    }
    set span [expr {2 * [::ectile::res::head] + $length}]
    set step [ceil_grid [expr {$span + [$r Gat.b]}]]
    set top_y0 [floor_grid [expr {$poly_top - $span}]]
    set path {}
    set xs {}
    for {set c 0} {$c < $count / $rows} {incr c} {
        set x [format %.3f [expr {$x_first + $c * $pitch}]]
        lappend xs $x
        set column {}
        for {set k 0} {$k < $rows} {incr k} {
            lappend column [::ectile::res::draw $x $width $length [expr {$top_y0 - $k * $step}]]
        }
        set down [expr {($c % 2 == 0) == ($start eq "top")}]
        if {!$down} {
            set column [lreverse $column]
        }
        foreach segment $column {
            lappend path $segment [expr {$down ? "top" : "bottom"}] $x
        }
    }
    # each segment's leaving head to the next one's entering head
    set previous {}
    foreach {segment enter x} $path {
        if {[llength $previous]} {
            lassign $previous p_segment p_leave
            lassign [dict get $p_segment $p_leave] ax0 ay0 ax1 ay1
            lassign [dict get $segment $enter] bx0 by0 bx1 by1
            ::ectile::draw::rect m1 [expr {min($ax0, $bx0)}] [expr {min($ay0, $by0)}] \
                [expr {max($ax1, $bx1)}] [expr {max($ay1, $by1)}]
        }
        set previous [list $segment [expr {$enter eq "top" ? "bottom" : "top"}] $x]
    }
    lassign [lrange $path 0 2] f_segment f_side f_x
    lassign $previous l_segment l_side l_x
    return [dict create xs $xs y0 [expr {$top_y0 - ($rows - 1) * $step}] \
                first [dict get $f_segment $f_side] first_side $f_side \
                first_y [dict get $f_segment ${f_side}_y] first_x $f_x \
                last [dict get $l_segment $l_side] last_side $l_side \
                last_y [dict get $l_segment ${l_side}_y] last_x $l_x]
}

# THE CELL
proc ::ectile::cells::ectile_bias {magdir gdsdir} {
    set r ::ectile::rules::get
    set t ::ectile::template::get
    set x1 ::ectile::sizing::x1
    set b ::ectile::sizing::bias
    set d ::ectile::draw
    set fail ::ectile::bias::fail
    set pitch [$t pitch]
    set track [$t track]
    set height [$t height]
    set vbn [$t vbn_y]
    set a [$r Cnt.a]
    set enc [$r Cnt.c]
    set end [$r M1.c1]
    set contact_edge [expr {$a / 2.0 + $enc}]
    set landing [expr {$a / 2.0 + [$r Cnd.d]}]
    set act_gap [$r Act.b]
    # via1 Metal1 pad: half its short side, and half its long side once grown
    # to the least Metal1 area
    set via_half [expr {[$r {V1.a + 2 * M2.c}] / 2.0 + [$r {V1.c - M2.c}]}]
    set via_long [expr {[$r M1.d] / (2 * $via_half) / 2.0 + 0.005}]
    set via_m2 [expr {[$r {V1.a + 2 * M2.c}] / 2.0 + [$r {M2.c1 - M2.c}]}]
    set m2_top [expr {$height - [$t m2_rail_band]}]
    set rail_bottom [expr {$height - [$t rail_half]}]
    # Long Metal1 along the VDD rail keeps the wide-metal spacing M1.e.
    set under_rail [expr {$rail_bottom - [$r M1.e]}]

    # SIZES
    set mirror_fingers [$b mirror_fingers]
    set tail_copy [$b amp_tail_mirror_fingers]
    set amp_fingers [$b amp_fingers]
    set xtr_fingers [$x1 replica_tail_fingers]
    foreach {key n} [list mirror_fingers $mirror_fingers amp_tail_mirror_fingers $tail_copy \
                         amp_fingers $amp_fingers replica_tail_fingers $xtr_fingers] {
        if {$n % 2} {
            $fail "each device begins and ends on a source, so $key must be even, not $n"
        }
    }
    set rw [$x1 load_width]
    set rl_count [expr {[$b replica_loads] * [$x1 load_segments]}]
    set rr_count [expr {[$b reference_loads] * [$x1 load_segments]}]
    set rt_count [$b amp_tail_segments]
    set rt_length [$b amp_tail_segment_length]
    set ra_count [$b amp_load_segments]
    if {$rt_count < 2} {
        $fail "the tail string RT is drawn upright and across, so amp_tail_segments must be 2 or more, not $rt_count"
    }

    # PITCHES
    # Contacted pitches at the rules, as the X1 draws its tail and pair;
    # resistor segments keep the resistor-to-poly spacing.
    foreach {name length} [list mirror [$b mirror_length] decap [$b decap_length] \
                               amp [$b amp_length] tail [$x1 tail_length] pair [$x1 pair_length]] {
        set ${name}_pitch [$d\::snap [expr {$length + 2 * [$r Cnt.f] + $a}]]
    }
    set to_poly [$r {Sal.c + Sal.d} -kind spacing -layers {pres,xres *poly}]
    set to_diff [$r {Sal.c + Sal.d} -kind spacing -layers {pres,xres alldiff}]
    set res_pitch [expr {$rw + $to_poly}]
    set psd_gap [expr {max([$r pSD.j] + [$t psd_rppd_growth], $to_diff)}]
    # Beside a diffusion that ends on a contact, the nearest gate stands
    # contact_edge + Cnt.f inside, so pSD.j gives way to Sal.d and pSD.d.
    set end_gap [expr {max($to_diff, [::ectile::template::deck_rule pSD.d] + [$t psd_rppd_growth], \
                           $psd_gap - $contact_edge - [$r Cnt.f])}]
    # The SalBlock over a body reaches Sal.c past its sides; at a side edge
    # it keeps half of Sal.b, and with the pSD the EXTBlock half of EXTB.b.
    set sal_over [::ectile::template::deck_rule Sal.c]
    set side_edge [expr {max([$t rppd_edge], $sal_over + [$r Sal.b] / 2.0, \
                             $sal_over + [::ectile::template::deck_rule EXTB.b] / 2.0)}]
    set head [::ectile::res::head]

    # RESISTOR ROWS
    # Top heads keep M1.e of their pads from the VDD rail, since the joints
    # between heads run along it for more than a micron, and their pSD half
    # its spacing from the top edge.  At the VSS edge the flipped row's tap
    # may lie under us: its ptap, sized as ectile_tap sizes it, and its pSD
    # keep the pSD spacing from ours.
    set head_inset [expr {[$r Cnd.d] - $end}]
    set pad_half [expr {[$r M1.d] / ($rw - 2 * $head_inset) / 2.0 + 0.0025}]
    set head_y [expr {$under_rail - $pad_half}]
    set poly_top [::ectile::bias::floor_grid [expr {min($head_y + $a / 2.0 + [$r Cnd.d], \
                                   $height - [$t psd_rppd_growth] - [$t psd_spacing] / 2.0)}]]
    set tap_side [expr {max($a + 2 * $enc, sqrt([$r Act.d]), sqrt([$t psd_area]) - 2 * [$t psd_ptap_growth])}]
    set tap_psd [expr {$tap_side / 2.0 + [$t psd_ptap_growth] \
                           + max([$t psd_spacing], [::ectile::template::deck_rule EXTB.c])}]
    set poly_floor [::ectile::bias::ceil_grid [expr {$tap_psd + [$t psd_rppd_growth]}]]
    # A segment lying across has its SalBlock Sal.c under its body.
    set across_floor [::ectile::bias::ceil_grid [expr {$tap_psd + max([$t psd_rppd_growth], $sal_over)}]]
    # RL and RR fold in as many rows as fit and divide both strings alike.
    set load_rows [::ectile::bias::rows_fit [$x1 load_length] $poly_floor $poly_top]
    while {$load_rows > 1 && ($rl_count % $load_rows || $rr_count % $load_rows)} {
        incr load_rows -1
    }
    set ra_rows [::ectile::bias::rows_fit [$b amp_load_segment_length] $poly_floor $poly_top]
    while {$ra_rows > 1 && $ra_count % $ra_rows} {
        incr ra_rows -1
    }
    foreach {name rows key} [list "RL and RR" $load_rows load_length RA $ra_rows amp_load_segment_length \
                                 RT [::ectile::bias::rows_fit $rt_length $poly_floor $poly_top] \
                                 amp_tail_segment_length] {
        if {$rows < 1} {
            $fail "the $name segments ($key) do not fit the row of [$t height_tracks] tracks"
        }
    }
    set rl_columns [expr {$rl_count / $load_rows}]
    set rr_columns [expr {$rr_count / $load_rows}]
    set ra_columns [expr {$ra_count / $ra_rows}]

    # COLUMNS, LEFT TO RIGHT
    # Slot 1: XMD, XMR and XMT in one strip from the left edge, XMD's first
    # drain (the IREF pin) on a Metal2 track.  Slot 2 above it: XDC on the
    # same first contact, so that their VSS meets in one column, then XTR and
    # the amplifier, each on its own diffusion.
    set least [expr {[$t diff_edge] + $contact_edge + $mirror_pitch}]
    set iref_x [expr {[$t m2_offset] + ceil(($least - [$t m2_offset]) / $pitch - 1e-9) * $pitch}]
    set mirror_c0 [expr {$iref_x - $mirror_pitch}]
    set mirror_all [expr {2 * $mirror_fingers + $tail_copy}]
    set mirror_x1 [expr {$mirror_c0 + $mirror_all * $mirror_pitch + $contact_edge}]
    set decap_c0 $mirror_c0
    set xtr_c0 [expr {$decap_c0 + $decap_pitch + 2 * $contact_edge + $act_gap}]
    set amp_c0 [expr {$xtr_c0 + $xtr_fingers * $tail_pitch + 2 * $contact_edge + $act_gap}]
    set amp_last [expr {$amp_c0 + 2 * $amp_fingers * $amp_pitch}]
    set block_x1 [expr {max($mirror_x1, $amp_last + $contact_edge)}]
    # The replica pair stands over the amplifier's REF gate bar, XPOFF's gate
    # on the bar and XPON's gate Gat.b past its end.
    set al2 [expr {[$b amp_length] / 2.0}]
    set pl2 [expr {[$x1 pair_length] / 2.0}]
    set amp_gate_last [expr {$amp_last - $amp_pitch / 2.0}]
    set ref_bar_x1 [expr {$amp_gate_last + $al2}]
    set xpon_x [::ectile::bias::ceil_grid [expr {$ref_bar_x1 + [$r Gat.b] + $pl2}]]
    set rep_c0 [expr {$xpon_x - 1.5 * $pair_pitch}]
    set rep_x1 [expr {$rep_c0 + 2 * $pair_pitch + $contact_edge}]
    # RT's upright segment beside the devices, then RL, RR and RA
    set rt_x [::ectile::bias::ceil_grid [expr {$block_x1 + $end_gap + $rw / 2.0}]]
    set rl_x [::ectile::bias::ceil_grid [expr {max($rt_x + $res_pitch, $rep_x1 + $psd_gap + $rw / 2.0)}]]
    set rr_x [expr {$rl_x + $rl_columns * $res_pitch}]
    set ra_x [expr {$rr_x + $rr_columns * $res_pitch}]
    set ra_last [expr {$ra_x + ($ra_columns - 1) * $res_pitch}]
    set width [::ectile::template::ceil_to [expr {$ra_last + $rw / 2.0 + $side_edge}] $pitch]

    $d\::frame ectile_bias $width

    # METAL3 TRACKS
    # REP and REF on the two highest tracks whose via2 landing stays out of
    # the VDD rail's Metal2 band and whose Metal3 keeps the wide-metal
    # spacing from the VDD rail's Metal3, RT under them.
    set landing2 [expr {[$r {V2.a + 2 * V2.c}] / 2.0 + [$r {V2.c1 - V2.c}]}]
    set m3_top [expr {$height - [lindex [dict get [$t rail_widths] vdd] 2] / 2.0 - max([$r M3.b], [$r M3.e])}]
    set rep_track [expr {int(floor(min($m2_top - $landing2, $m3_top - [$r M3.a] / 2.0) / $track + 1e-9))}]
    set ref_track [expr {$rep_track - 1}]
    set rt_track [expr {$rep_track - 2}]
    if {$rt_track <= [$t vbn_track]} {
        $fail "no Metal3 tracks for REP, REF and RT above VBN in [$t height_tracks] tracks"
    }
    set rep_y [expr {$rep_track * $track}]
    set ref_y [expr {$ref_track * $track}]
    set rt_y [expr {$rt_track * $track}]
    foreach net {REP REF RT} {
        set xs($net) {}
    }

    # MIRROR STRIP (XMD, XMR, XMT)
    # Sources down to VSS, drains up to the node band; the gate bar's pc
    # under XMD's first drain takes the IREF pin up to that drain.
    set mirror [::ectile::nmos::mirror $mirror_c0 $mirror_pitch $mirror_all \
                    [$b mirror_finger_width] [$b mirror_length] 0]
    set mc [dict get $mirror contacts]
    set mirror_m1 [dict get $mirror m1]
    set node0 [dict get $mirror node0]
    set node1 [dict get $mirror node1]
    set n $mirror_fingers
    foreach {first last} [list 1 [expr {$n - 1}] [expr {$n + 1}] [expr {2 * $n - 1}] \
                              [expr {2 * $n + 1}] [expr {$mirror_all - 1}]] {
        if {$last > $first} {
            $d\::rect m1 [expr {[lindex $mc $first] - $a / 2.0}] $node0 [expr {[lindex $mc $last] + $a / 2.0}] $node1
        }
    }
    # Drain vias end level with the node band, under the slot 2 bars.
    set drain_via_y [expr {$node1 - $via_long}]
    set stripe [expr {[$r M2.a] / 2.0}]
    $d\::via1 $iref_x $drain_via_y y y
    set iref_y0 [expr {$vbn - $via_m2}]
    set iref_y1 [expr {$drain_via_y + $via_m2}]
    $d\::rect m2 [expr {$iref_x - $stripe}] $iref_y0 [expr {$iref_x + $stripe}] $iref_y1
    set taps [dict get $mirror taps]
    if {abs([lindex $taps end] - $iref_x) > 1e-6} {
        ::ectile::bias::m2_run [lindex $taps end] [expr {$vbn - $via_m2}] [expr {$vbn + $via_m2}]
    }
    set ref_drain [lindex $mc [expr {$n + 1}]]
    ::ectile::bias::drop $ref_drain $drain_via_y $ref_y y
    lappend xs(REF) $ref_drain

    # SLOT 2 BARS
    # The VSS bar of XDC and XTR and the AMPS bar of the amplifier run
    # across the node band, M1.b over it; slot 2 stands M1.b over them.
    set bar0 [expr {$node1 + [$r M1.b]}]
    set bar1 [expr {$bar0 + [$r M1.a]}]
    set slot2_y0 [expr {$bar1 + [$r M1.b] - ($enc - $end)}]

    # DECAP AND REPLICA TAIL (XDC, XTR)
    # Sources and XDC's drain down to the VSS bar, which drops to VSS down
    # the first mirror source; gates joined by a poly bar on top, its pc
    # over XDC's drain taking a via stack down to the VBN rail.  XTR's drain
    # takes the RT track.
    set decap [::ectile::nmos::draw $decap_c0 $decap_pitch 1 [$b decap_width] [$b decap_length] $slot2_y0]
    set xtr [::ectile::nmos::draw $xtr_c0 $tail_pitch $xtr_fingers \
                 [$x1 tail_finger_width] [$x1 tail_length] $slot2_y0]
    set xtr_contacts [dict get $xtr contacts]
    set vss_x1 [expr {[lindex $xtr_contacts end] + $a / 2.0}]
    $d\::rect m1 [expr {$decap_c0 - $a / 2.0}] $bar0 $vss_x1 $bar1
    $d\::rect m1 [expr {$decap_c0 - $a / 2.0}] [lindex [lindex $mirror_m1 0] 3] [expr {$decap_c0 + $a / 2.0}] $bar0
    foreach box [dict get $decap m1] {
        lassign $box mx0 my0 mx1 my1
        $d\::rect m1 $mx0 $bar0 $mx1 $my0
    }
    set k 0
    foreach box [dict get $xtr m1] x $xtr_contacts {
        lassign $box mx0 my0 mx1 my1
        if {$k % 2 == 0} {
            $d\::rect m1 $mx0 $bar0 $mx1 $my0
        } else {
            set y [expr {min(max($rt_y, $my0 + $via_long), $my1 - $via_long)}]
            ::ectile::bias::drop $x $y $rt_y y
            lappend xs(RT) $x
        }
        incr k
    }
    set decap_top [lindex [dict get $decap diff] 3]
    set xtr_top [lindex [dict get $xtr diff] 3]
    set top [expr {max($decap_top, $xtr_top)}]
    set gate_pc_x [lindex [dict get $decap contacts] end]
    set gate_pc_y [expr {max($top + [$r Gat.d] + $landing, $top + [$r Cnt.e] + $a / 2.0, \
                             $decap_top - $enc + $end + [$r M1.b] + $via_half)}]
    if {$gate_pc_y + $via_half > $under_rail + 1e-9 || $gate_pc_y + $via_m2 > $m2_top + 1e-9} {
        $fail "XTR (tail_finger_width [$x1 tail_finger_width] um) and its gate bar do not fit under the VDD rail in [$t height_tracks] tracks"
    }
    set decap_gate [lindex [dict get $decap gates] 0]
    set xtr_gates [dict get $xtr gates]
    set dl2 [expr {[$b decap_length] / 2.0}]
    set tl2 [expr {[$x1 tail_length] / 2.0}]
    $d\::rect poly [expr {$decap_gate - $dl2}] [expr {$gate_pc_y - $landing}] \
        [expr {[lindex $xtr_gates end] + $tl2}] [expr {$gate_pc_y + $landing}]
    $d\::rect poly [expr {$decap_gate - $dl2}] [dict get $decap poly_top] [expr {$decap_gate + $dl2}] $gate_pc_y
    foreach gx $xtr_gates {
        $d\::rect poly [expr {$gx - $tl2}] [dict get $xtr poly_top] [expr {$gx + $tl2}] $gate_pc_y
    }
    $d\::poly_contact $gate_pc_x $gate_pc_y x 0
    ::ectile::bias::drop $gate_pc_x $gate_pc_y $vbn

    # AMPLIFIER (XA1, XA2)
    #   sources (AMPS) down to the AMPS bar, which also takes XMT's drains;
    #   XA1's drains up to VDD, XA2's drains down to the VBN rail; gate bars
    #   on top, the REP pc over the first source, the REF pc on the first
    #   REF gate, clear of the replica pair over the REF bar
    set amp [::ectile::nmos::draw $amp_c0 $amp_pitch [expr {2 * $amp_fingers}] \
                 [$b amp_finger_width] [$b amp_length] $slot2_y0]
    set ac [dict get $amp contacts]
    set ag [dict get $amp gates]
    set amp_m1 [dict get $amp m1]
    set amp_y1 [lindex [dict get $amp diff] 3]
    set xmt_drains {}
    for {set k [expr {2 * $n + 1}]} {$k < $mirror_all} {incr k 2} {
        lappend xmt_drains [lindex $mc $k]
    }
    set amps_x0 [expr {min($amp_c0, [lindex $xmt_drains 0]) - $a / 2.0}]
    set amps_x1 [expr {max($amp_last, [lindex $xmt_drains end]) + $a / 2.0}]
    if {$amps_x0 - $vss_x1 < [$r M1.b] - 1e-9} {
        $fail "the AMPS bar under the amplifier meets the VSS bar of XDC and XTR"
    }
    $d\::rect m1 $amps_x0 $bar0 $amps_x1 $bar1
    ::ectile::bias::net_label AMPS m1 $amps_x0 $bar0 $amps_x1 $bar1
    foreach x $xmt_drains {
        $d\::rect m1 [expr {$x - $a / 2.0}] $node0 [expr {$x + $a / 2.0}] $bar0
    }
    set k 0
    foreach box $amp_m1 x $ac {
        lassign $box mx0 my0 mx1 my1
        if {$k % 2 == 0} {
            $d\::rect m1 $mx0 $bar0 $mx1 $my0
        } elseif {$k < $amp_fingers} {
            $d\::rect m1 $mx0 $my0 $mx1 $height
        } else {
            ::ectile::bias::drop $x [expr {($my0 + $my1) / 2.0}] $vbn y
        }
        incr k
    }
    set source_top [lindex [lindex $amp_m1 0] 3]
    set amp_pc_y [expr {max($amp_y1 + [$r Cnt.e] + $a / 2.0, $amp_y1 + [$r Gat.d] + $landing, \
                            $source_top + [$r M1.b] + $via_half)}]
    if {$amp_pc_y + $via_m2 > $m2_top + 1e-9} {
        $fail "the amplifier (amp_finger_width [$b amp_finger_width] um) and its gate contacts do not fit under the VDD rail in [$t height_tracks] tracks"
    }
    set ref_gate [lindex $ag $amp_fingers]
    $d\::rect poly [expr {$amp_c0 - $landing}] [expr {$amp_pc_y - $landing}] \
        [expr {[lindex $ag [expr {$amp_fingers - 1}]] + $al2}] [expr {$amp_pc_y + $landing}]
    $d\::rect poly [expr {$ref_gate - $al2}] [expr {$amp_pc_y - $landing}] \
        $ref_bar_x1 [expr {$amp_pc_y + $landing}]
    foreach gx $ag {
        $d\::rect poly [expr {$gx - $al2}] [dict get $amp poly_top] [expr {$gx + $al2}] $amp_pc_y
    }
    foreach {x net y} [list $amp_c0 REP $rep_y $ref_gate REF $ref_y] {
        $d\::poly_contact $x $amp_pc_y x 0
        ::ectile::bias::drop $x $amp_pc_y $y
        lappend xs($net) $x
    }

    # REPLICA PAIR (XPOFF, XPON) OVER THE REF BAR
    #   c0 VDD (XPOFF drain), g0 REF, c1 RT, g1 VDD (XPON gate), c2 REP
    # XPOFF's gate comes down onto the amplifier's REF bar, Gat.d over which
    # the diffusion starts; XPON's gate takes a pc inside the VDD rail.  The
    # contacts are short, so M1.b holds them from the rail.
    set pair_w [$x1 replica_pair_width]
    set rep_y0 [expr {$amp_pc_y + $landing + [$r Gat.d]}]
    set rep_y1 [expr {$rep_y0 + $pair_w}]
    if {$rep_y1 - $enc + $end + [$r M1.b] > $rail_bottom + 1e-9} {
        $fail "the replica pair (replica_pair_width $pair_w um) does not fit between the REF bar and the VDD rail in [$t height_tracks] tracks"
    }
    set pair [::ectile::nmos::draw $rep_c0 $pair_pitch 2 $pair_w [$x1 pair_length] $rep_y0]
    lassign [dict get $pair contacts] c0 c1 c2
    lassign [dict get $pair gates] g0 g1
    set pair_m1 [dict get $pair m1]
    if {$g0 + $pl2 > $ref_bar_x1 + 1e-9} {
        $fail "XPOFF's gate misses the amplifier's REF bar"
    }
    if {[lindex [lindex $pair_m1 0] 0] - ($ref_gate + $via_long) < [$r M1.b] - 1e-9} {
        $fail "the replica pair meets the amplifier's REF pc"
    }
    lassign [lindex $pair_m1 0] mx0 my0 mx1 my1
    $d\::rect m1 $mx0 $my1 $mx1 $height
    set vdd_pc_y [expr {max($rep_y1 + [$r Cnt.e] + $a / 2.0, $rep_y1 + [$r Gat.d] + $landing, \
                            $rail_bottom + $a / 2.0)}]
    if {$vdd_pc_y + $landing > $height - [$t poly_edge] + 1e-9} {
        $fail "XPON's gate contact does not fit under the VDD rail"
    }
    $d\::rect poly [expr {$g1 - $pl2}] [dict get $pair poly_top] [expr {$g1 + $pl2}] $vdd_pc_y
    $d\::poly_contact $g1 $vdd_pc_y x 0
    set pair_mid [expr {($rep_y0 + $rep_y1) / 2.0}]
    if {$pair_mid + $via_long + [$r M1.b] > $rail_bottom + 1e-9 || $pair_mid + $via_m2 > $m2_top + 1e-9} {
        $fail "the via pads on the replica pair meet the VDD rail"
    }
    ::ectile::bias::drop $c1 $pair_mid $rt_y y
    lappend xs(RT) $c1
    ::ectile::bias::drop $c2 $pair_mid $rep_y y
    lappend xs(REP) $c2

    # RL, RR AND RA
    # From VDD at their first top heads; RL ends at REP, RR at REF, RA at
    # VBN.  A signal end at a top head takes its via below the head, out of
    # the VDD rail's Metal2 band.
    set rl [::ectile::bias::rppd_string $rl_x $res_pitch $rl_count $load_rows $rw [$x1 load_length] $poly_top top]
    set rr [::ectile::bias::rppd_string $rr_x $res_pitch $rr_count $load_rows $rw [$x1 load_length] $poly_top top]
    set ra [::ectile::bias::rppd_string $ra_x $res_pitch $ra_count $ra_rows $rw \
                [$b amp_load_segment_length] $poly_top top]
    set top_via [expr {$m2_top - $via_m2}]
    foreach {chain net target} [list $rl REP $rep_y $rr REF $ref_y $ra VBN $vbn] {
        lassign [dict get $chain first] px0 py0 px1 py1
        $d\::rect m1 $px0 $py0 $px1 $height
        set x [dict get $chain last_x]
        if {[dict get $chain last_side] eq "top"} {
            set y [expr {min([dict get $chain last_y], $top_via)}]
            lassign [dict get $chain last] px0 py0 px1 py1
            $d\::rect m1 $px0 [expr {$y - $via_half}] $px1 $py1
        } else {
            set y [dict get $chain last_y]
        }
        ::ectile::bias::drop $x $y $target
        if {$net ne "VBN"} {
            lappend xs($net) $x
        }
    }

    # RT (AMPS TO VSS)
    # The first segment stands beside the devices, AMPS at its top head
    # by a Metal1 jumper from the amplifier's last source.  The SalBlock over
    # the bodies is widened across the gap to RL, so where its body ended
    # beside RL's gap between rows it would leave a neck or a notch (Sal.a,
    # Sal.b, KLayout deck only): it then rises until its body ends Sal.a
    # above the gap.  The other segments lie across the band under RA, on
    # the floor and to_poly under RA's heads, joined to the first by a
    # Metal1 run along the bottom; the last goes down to VSS.
    set rt_y0 $poly_floor
    set load_span [expr {2 * $head + [$x1 load_length]}]
    set load_step [::ectile::bias::ceil_grid [expr {$load_span + [$r Gat.b]}]]
    set load_top_y0 [::ectile::bias::floor_grid [expr {$poly_top - $load_span}]]
    set sal_width [::ectile::template::deck_rule Sal.a]
    for {set k 0} {$k < $load_rows - 1} {incr k} {
        set gap_top [expr {$load_top_y0 - $k * $load_step + $head}]
        set body_top [expr {$rt_y0 + $head + $rt_length}]
        if {$body_top > $gap_top - [$r Sal.b] - 1e-9 && $body_top < $gap_top + $sal_width - 1e-9} {
            set rt_y0 [::ectile::bias::ceil_grid [expr {$gap_top + $sal_width - $head - $rt_length}]]
        }
    }
    if {$rt_y0 + 2 * $head + $rt_length > $poly_top + 1e-9} {
        $fail "RT's upright segment (amp_tail_segment_length $rt_length um) does not fit beside RL in [$t height_tracks] tracks"
    }
    set upright [::ectile::res::draw $rt_x $rw $rt_length $rt_y0]
    set upright_top [expr {$rt_y0 + 2 * $head + $rt_length}]
    if {$rep_x1 + $psd_gap > $rt_x - $rw / 2.0 - 1e-9 && $rep_y0 - $psd_gap < $upright_top - 1e-9} {
        $fail "the replica pair reaches RT's upright segment"
    }
    lassign [dict get $upright top] px0 py0 px1 py1
    set source [lindex $amp_m1 end]
    if {$py1 > [lindex $source 3] + 1e-9} {
        $fail "RT's top head stands above the amplifier's last source"
    }
    $d\::rect m1 [lindex $source 0] $py0 $px1 $py1
    set ra_bottom [dict get $ra y0]
    set across_y1 [expr {$across_floor + $rw}]
    if {$ra_bottom - $across_y1 < $to_poly - 1e-9} {
        $fail "RT's segments across do not fit under RA (amp_load_segment_length [$b amp_load_segment_length] um) in [$t height_tracks] tracks"
    }
    # The first body across keeps to_poly from RR's last bottom head.
    set rr_head_x1 [expr {$rr_x + ($rr_columns - 1) * $res_pitch + $rw / 2.0}]
    set rise [expr {[dict get $rr y0] - $across_y1}]
    set x [::ectile::bias::ceil_grid [expr {max($ra_x - $rw / 2.0, \
               $rr_head_x1 + sqrt(max(0.0, $to_poly * $to_poly - $rise * $rise)) - $head)}]]
    lassign [dict get $upright bottom] px0 py0 px1 py1
    set previous [list $px0 $py0 $px1 $py1]
    for {set k 1} {$k < $rt_count} {incr k} {
        set across [::ectile::res::across $x $across_floor $rw $rt_length]
        lassign $previous ax0 ay0 ax1 ay1
        lassign [dict get $across left] bx0 by0 bx1 by1
        $d\::rect m1 [expr {min($ax0, $bx0)}] [expr {max($ay0, $by0)}] [expr {max($ax1, $bx1)}] [expr {min($ay1, $by1)}]
        set previous [dict get $across right]
        set x [expr {[dict get $across x1] + [$r Gat.b]}]
    }
    if {[dict get $across x1] > $ra_last + $rw / 2.0 + 1e-9} {
        $fail "RT's [expr {$rt_count - 1}] segments across are longer than RA is wide"
    }
    lassign $previous px0 py0 px1 py1
    $d\::rect m1 $px0 0 $px1 $py1

    # REP, REF AND RT ON METAL3
    set m3_half [expr {[$r M3.a] / 2.0}]
    set m3_end [expr {[$r {V2.a + 2 * V2.c}] / 2.0 + [$r {M3.c1 - V2.c}]}]
    foreach {net y} [list REP $rep_y REF $ref_y RT $rt_y] {
        set sorted [lsort -real $xs($net)]
        set lx0 [expr {[lindex $sorted 0] - $m3_end}]
        set lx1 [expr {[lindex $sorted end] + $m3_end}]
        $d\::rect m3 $lx0 [expr {$y - $m3_half}] $lx1 [expr {$y + $m3_half}]
        ::ectile::bias::net_label $net m3 $lx0 [expr {$y - $m3_half}] $lx1 [expr {$y + $m3_half}]
    }

    # PINS
    $d\::pin IREF m2 [expr {$iref_x - $stripe}] $iref_y0 [expr {$iref_x + $stripe}] $iref_y1 1 signal input
    $d\::frame_pins $width 2 output
    $d\::finish ectile_bias $width $magdir $gdsdir
    return $width
}
