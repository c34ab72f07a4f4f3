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
# Every study deck takes ectile_bias from cdl/ectile_bias.cdl (or its
# Release 1 copy in study/release1/); none defines a cell of that name.
# The one copy, bias_copy.cir, opens the replica loop and is held to the
# CDL below.
proc own_bias_cells {path} {
    set f [open $path]
    set lines [split [read $f] \n]
    close $f
    set found {}
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^\s*\*} $line]} continue
        if {[regexp -nocase {^\s*\.subckt\s+ectile_bias(\s|$)} $line]} {
            lappend found $number
        }
    }
    return $found
}

test study-6.1 {no study deck defines ectile_bias} {
    set found {}
    foreach deck [decks] {
        foreach number [own_bias_cells $deck] {
            lappend found "[file tail $deck]:$number"
        }
    }
    set found
} {}

test study-6.2 {a defined ectile_bias is found, a commented one and the open copy are not} {
    own_bias_cells [file join $cases ownbias.cir]
} {4}

test study-6.3 {a missing deck fails} -body {
    own_bias_cells [file join $cases nothing.cir]
} -returnCodes error -match glob -result {*no such file*}

# THE STUDY COPY OF ECTILE_BIAS
# A SPICE number with its scale suffix; anything else is an error.
proc spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} \
              $text -> value scale]} {
        error "not a number: \"$text\""
    }
    if {$scale ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $scale]]}]
    }
    return [expr {double($value)}]
}

# The .param lines of the files, name to value; a value that is not a
# plain number is an error.
proc param_values {paths} {
    set params [dict create]
    foreach path $paths {
        set f [open $path]
        set lines [split [read $f] \n]
        close $f
        foreach line $lines {
            if {![regexp -nocase {^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} continue
            if {[catch {spice_number $value} number]} {
                error "$path: $name: $number"
            }
            dict set params [string tolower $name] $number
        }
    }
    return $params
}

# A size: a SPICE number, or an expression in braces over the params.
proc size_value {text params} {
    if {![regexp {^\{(.*)\}$} $text -> body]} {
        return [spice_number $text]
    }
    if {![regexp {^[-+*/() .0-9a-zA-Z_]+$} $body]} {
        error "size \"$text\" holds more than arithmetic"
    }
    set out ""
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[0-9.]+(?:[eE][-+]?[0-9]+)?(?:meg|[tgkmunpfTGKMUNPF])?|\S} $body] {
        if {[regexp {^[A-Za-z_]} $token]} {
            set name [string tolower $token]
            if {![dict exists $params $name]} {
                error "size \"$text\": no parameter $token"
            }
            append out " [dict get $params $name]"
        } elseif {[regexp {^[0-9.]} $token]} {
            append out " [spice_number $token]"
        } else {
            append out " $token"
        }
    }
    return [expr "double($out)"]
}

# The subcircuits of a netlist: name to {ports lines}, with + lines joined.
proc subckts {path} {
    set f [open $path]
    set text [read $f]
    close $f
    set blocks [dict create]
    set current ""
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        if {[regexp {^\s*\*} $line] || [string trim $line] eq ""} continue
        set words [string tolower [string trim $line]]
        if {[string match .subckt* $words]} {
            set header [regexp -all -inline {\S+} $words]
            set current [lindex $header 1]
            dict set blocks $current [list [lrange $header 2 end] {}]
        } elseif {[string match .ends* $words]} {
            set current ""
        } elseif {$current ne "" && ![string match .* $words]} {
            set tokens [regexp -all -inline {[^\s=]+=\{[^\}]*\}|\S+} $words]
            dict set blocks $current [list [lindex [dict get $blocks $current] 0] \
                [concat [lindex [dict get $blocks $current] 1] [list $tokens]]]
        }
    }
    return $blocks
}

# The devices of subcircuit top with every instance of another subcircuit
# of the file expanded: name to {nodes model w l ng}.  Nets inside an
# instance keep their names, so a net name used inside two instances is an
# error rather than a silent join.
proc flat_devices {blocks top params {map {}} {owner ""}} {
    variable net_owner
    if {$owner eq ""} {
        array unset net_owner
    }
    set devices [dict create]
    lassign [dict get $blocks $top] ports lines
    foreach line $lines {
        set words {}
        set values [dict create]
        foreach word $line {
            if {[regexp {^(\w+)=(.*)$} $word -> key value]} {
                dict set values $key $value
            } else {
                lappend words $word
            }
        }
        set name [lindex $words 0]
        set model [lindex $words end]
        set nodes {}
        foreach node [lrange $words 1 end-1] {
            if {[dict exists $map $node]} {
                lappend nodes [dict get $map $node]
            } else {
                if {$owner ne "" && [info exists net_owner($node)] && $net_owner($node) ne $owner} {
                    error "net $node lies inside $net_owner($node) and $owner"
                }
                if {$owner ne ""} {
                    set net_owner($node) $owner
                }
                lappend nodes $node
            }
        }
        if {[dict exists $blocks $model]} {
            set inner [lindex [dict get $blocks $model] 0]
            if {[llength $inner] != [llength $nodes]} {
                error "$name: [llength $nodes] nodes on $model of [llength $inner] ports"
            }
            set submap [dict create]
            foreach port $inner node $nodes {
                dict set submap $port $node
            }
            dict for {inner_name device} [flat_devices $blocks $model $params $submap $name] {
                if {[dict exists $devices $inner_name]} {
                    error "device $inner_name twice"
                }
                dict set devices $inner_name $device
            }
            continue
        }
        set sizes {}
        foreach key {w l ng} {
            if {[dict exists $values $key]} {
                lappend sizes [size_value [dict get $values $key] $params]
            } else {
                lappend sizes {}
            }
        }
        if {[dict exists $devices $name]} {
            error "device $name twice"
        }
        dict set devices $name [concat [list $nodes $model] $sizes]
    }
    return $devices
}

# Differences between the study copy, flattened, and the cell of the CDL.
proc bias_copy_differences {copy cdl params} {
    set copied [flat_devices [subckts $copy] ectile_bias_open $params]
    set cell [flat_devices [subckts $cdl] ectile_bias $params]
    set found {}
    dict for {name device} $cell {
        if {![dict exists $copied $name]} {
            lappend found "$name missing from the copy"
            continue
        }
        lassign $device nodes model w l ng
        lassign [dict get $copied $name] copy_nodes copy_model copy_w copy_l copy_ng
        if {$model ne $copy_model} {
            lappend found "$name model $copy_model, CDL $model"
        }
        if {[llength $nodes] != [llength $copy_nodes]} {
            lappend found "$name nodes $copy_nodes, CDL $nodes"
        } else {
            set index 0
            foreach node $nodes copy_node $copy_nodes {
                incr index
                if {$node ne $copy_node} {
                    lappend found "$name node $index $copy_node, CDL $node"
                }
            }
        }
        foreach key {w l ng} value [list $w $l $ng] copy_value [list $copy_w $copy_l $copy_ng] {
            if {($value eq "") != ($copy_value eq "")} {
                lappend found "$name $key given on one side only"
            } elseif {$value ne "" && abs($value - $copy_value) > 1e-6 * abs($value)} {
                lappend found "$name $key [format %.6g $copy_value], CDL [format %.6g $value]"
            }
        }
    }
    dict for {name device} $copied {
        if {![dict exists $cell $name]} {
            lappend found "$name not in the CDL"
        }
    }
    return [lsort $found]
}

proc study_params {} {
    global root
    return [param_values [list [file join $root sizing x1_params.spi] \
                              [file join $root study bias_params.spi]]]
}

test study-7.1 {the study copy of ectile_bias is the CDL but for XA1's gate} {
    bias_copy_differences [file join $root study bias_copy.cir] \
        [file join $root cdl ectile_bias.cdl] [study_params]
} {{xa1 node 2 repg, CDL rep}}

# Variants of the study copy, made from it so that they follow it.
proc copy_variant {name from to} {
    global root
    set f [open [file join $root study bias_copy.cir]]
    set text [read $f]
    close $f
    if {[string first $from $text] < 0} {
        error "copy_variant $name: \"$from\" not in bias_copy.cir"
    }
    return [makeFile [string map [list $from $to] $text] $name]
}

test study-7.2 {a copy with the loop closed has no difference left} -setup {
    set path [copy_variant closed.cir "XAMP IREF REPG REF" "XAMP IREF REP REF"]
} -body {
    bias_copy_differences $path [file join $root cdl ectile_bias.cdl] [study_params]
} -cleanup {
    removeFile closed.cir
} -result {}

# the width of a device of the CDL's ectile_bias, in m
proc cdl_width {name} {
    global root
    set cell [flat_devices [subckts [file join $root cdl ectile_bias.cdl]] ectile_bias [study_params]]
    return [lindex [dict get $cell $name] 2]
}

test study-7.3 {a width 10 nm off is found} -setup {
    set path [copy_variant wide.cir \
        "XA2 VBN REF AMPS VSS sg13_lv_nmos w={bias_amp_finger_width * bias_amp_fingers}" \
        "XA2 VBN REF AMPS VSS sg13_lv_nmos w={bias_amp_finger_width * bias_amp_fingers + 0.01u}"]
} -body {
    bias_copy_differences $path [file join $root cdl ectile_bias.cdl] [study_params]
} -cleanup {
    removeFile wide.cir
} -result [list {xa1 node 2 repg, CDL rep} \
               "xa2 w [format %.6g [expr {[cdl_width xa2] + 1e-8}]], CDL [format %.6g [cdl_width xa2]]"]

test study-7.4 {a device missing from the copy is found} -setup {
    set path [copy_variant short.cir "XRR1 VDD R1 VSS" "* XRR1 VDD R1 VSS"]
} -body {
    bias_copy_differences $path [file join $root cdl ectile_bias.cdl] [study_params]
} -cleanup {
    removeFile short.cir
} -result {{xa1 node 2 repg, CDL rep} {xrr1 missing from the copy}}

test study-7.5 {a device the CDL lacks is found} -setup {
    set path [copy_variant extra.cir ".subckt bias_amp IREF INP REF VBN VDD VSS\n" \
        ".subckt bias_amp IREF INP REF VBN VDD VSS\nXEXTRA VBN VSS VSS rppd w={x1_load_w} l={x1_load_l}\n"]
} -body {
    bias_copy_differences $path [file join $root cdl ectile_bias.cdl] [study_params]
} -cleanup {
    removeFile extra.cir
} -result {{xa1 node 2 repg, CDL rep} {xextra not in the CDL}}

test study-7.6 {another net moved is found beside XA1's gate} -setup {
    set path [copy_variant moved.cir "XPOFF VDD REF RT" "XPOFF VDD REP RT"]
} -body {
    bias_copy_differences $path [file join $root cdl ectile_bias.cdl] [study_params]
} -cleanup {
    removeFile moved.cir
} -result {{xa1 node 2 repg, CDL rep} {xpoff node 2 rep, CDL ref}}

test study-7.7 {a size over an unknown parameter fails} -body {
    bias_copy_differences [file join $cases bias_copy_garbled.cir] \
        [file join $root cdl ectile_bias.cdl] [study_params]
} -returnCodes error -match glob -result {*no parameter bias_amp_finger_wdth*}

test study-7.8 {a missing CDL fails} -body {
    bias_copy_differences [file join $root study bias_copy.cir] \
        [file join $cases nothing.cdl] [study_params]
} -returnCodes error -match glob -result {*no such file*}

test study-7.9 {scaled numbers read, a garbled one fails} -body {
    list [format %.6g [spice_number 2.74u]] [format %.6g [spice_number 1meg]] \
        [format %.6g [spice_number 4]] [catch {spice_number 2.7x}]
} -result {2.74e-06 1e+06 4 1}

test study-7.10 {a net name inside both parts fails rather than joins} -setup {
    set path [copy_variant joined.cir "XRT1 AMPS T1 VSS" "XRT1 AMPS R1 VSS"]
} -body {
    bias_copy_differences $path [file join $root cdl ectile_bias.cdl] [study_params]
} -cleanup {
    removeFile joined.cir
} -returnCodes error -match glob -result {net r1 lies inside x* and x*}

# THE BIAS SIZES OF THE STUDY
# study/bias_params.spi against the bias dict of sizing/x1.tcl: every key
# but those x1_params.spi carries (iref_ua as x1_iref, the others as
# bias_KEY), widths and lengths in um.
proc bias_params_differences {path} {
    global root
    set sizing [interp create]
    $sizing eval [list source [file join $root sizing x1.tcl]]
    set bias [$sizing eval {set ::ectile::sizing::bias}]
    interp delete $sizing
    set carried [param_values [list [file join $root sizing x1_params.spi]]]
    set file [param_values [list $path]]
    set found {}
    dict for {key value} $bias {
        if {$key eq "iref_ua" || [dict exists $carried bias_$key]} continue
        set name bias_$key
        if {[regexp {(width|length)$} $key]} {
            set value [expr {$value * 1e-6}]
        }
        if {![dict exists $file $name]} {
            lappend found "$name missing"
        } elseif {abs([dict get $file $name] - $value) > 1e-9 * abs($value)} {
            lappend found "$name [format %.6g [dict get $file $name]], sizing [format %.6g $value]"
        }
        dict unset file $name
    }
    foreach name [dict keys $file] {
        lappend found "$name not in sizing"
    }
    return [lsort $found]
}

test study-8.1 {study/bias_params.spi holds the bias sizes of sizing/x1.tcl} {
    bias_params_differences [file join $root study bias_params.spi]
} {}

proc params_variant {name from to} {
    global root
    set f [open [file join $root study bias_params.spi]]
    set text [read $f]
    close $f
    if {![regexp -line "^\\.param $from=.*$" $text line]} {
        error "params_variant $name: no $from"
    }
    return [makeFile [string map [list $line $to] $text] $name]
}

# the amplifier's length in sizing/x1.tcl, in um
proc sizing_amp_length {} {
    global root
    set sizing [interp create]
    $sizing eval [list source [file join $root sizing x1.tcl]]
    set length [$sizing eval {::ectile::sizing::bias amp_length}]
    interp delete $sizing
    return $length
}

test study-8.2 {a length off by 10 nm is found} -setup {
    set length [sizing_amp_length]
    set path [params_variant long.spi bias_amp_length \
                  ".param bias_amp_length=[expr {$length + 0.01}]u"]
} -body {
    bias_params_differences $path
} -cleanup {
    removeFile long.spi
} -result [list "bias_amp_length [format %.6g [expr {([sizing_amp_length] + 0.01) * 1e-6}]],\
 sizing [format %.6g [expr {[sizing_amp_length] * 1e-6}]]"]

test study-8.3 {a missing and an unknown size are both found} -setup {
    set path [params_variant renamed.spi bias_decap_width ".param bias_decap_wide=4u"]
} -body {
    bias_params_differences $path
} -cleanup {
    removeFile renamed.spi
} -result {{bias_decap_wide not in sizing} {bias_decap_width missing}}

test study-8.4 {a size that is not a number fails} -setup {
    set path [params_variant garbled.spi bias_amp_fingers ".param bias_amp_fingers=four"]
} -body {
    bias_params_differences $path
} -cleanup {
    removeFile garbled.spi
} -returnCodes error -match glob -result {*bias_amp_fingers: not a number*}

test study-8.5 {a missing file fails} -body {
    bias_params_differences [file join $cases nothing.spi]
} -returnCodes error -match glob -result {*no such file*}

# THE CHAIN'S EYE
# chain.sp's measure on ideal chains: each "cell" is the PRBS source
# delayed by a line, at a swing of 0.4 V, its amplitude cut to 1 - depth
# over whole bits where a dip is asked.  The deck is chain.sp with its
# release circuits swapped for these and one wiring value.
proc ideal_release {name vdd stages} {
    set text ".subckt $name bit\n.param vdd=$vdd swing=0.4\n"
    append text "vcell2 vdd_2 0 {vdd}\nrcell2 vdd_2 0 7.2k\n"
    foreach {stage delay sign dips} $stages {
        append text "t$stage bit 0 d$stage 0 z0=50 td=${delay}p\nr$stage d$stage 0 50\n"
        set points {0 0}
        foreach {bit depth} [lsort -stride 2 -integer -index 0 $dips] {
            set from [expr {13700 + 100 * $bit + $delay}]
            set to [expr {$from + 100}]
            lappend points ${from}p 0 [expr {$from + 1}]p $depth ${to}p $depth [expr {$to + 1}]p 0
        }
        append text "vdip$stage dip$stage 0 pwl($points)\n"
        append text "b$stage a$stage 0 v = {vdd - swing / 2} + {$sign * swing / 2} * v(d$stage) * (1 - v(dip$stage))\n"
        append text "bn$stage an$stage 0 v = {vdd - swing / 2} - {$sign * swing / 2} * v(d$stage) * (1 - v(dip$stage))\n"
    }
    append text ".ends\n"
    return $text
}

# Release 1 stands for two dips in both orders and a pattern that runs
# past the transient; release 2 for a clean eye, an inverted output and two
# dips of other depths.
proc ideal_chains {vdd} {
    set text [ideal_release release1 $vdd {
        2 60 1 {10 0.2 50 0.4}
        4 120 1 {10 0.4 50 0.2}
        8 800 1 {}
    }]
    append text [ideal_release release2 $vdd {
        2 60 1 {}
        4 120 -1 {}
        8 240 1 {100 0.1 20 0.25}
    }]
    append text "vsupply supply 0 $vdd\nxr1 bit release1\nxr2 bit release2\n"
    return $text
}

proc run_ideal_chain {} {
    global root
    set run [file join $root build run test_chain_eye]
    file delete -force $run
    file mkdir $run
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $run
    set f [open [file join $root study chain.sp]]
    set deck [read $f]
    close $f
    set from [string first "* RELEASES\n" $deck]
    set to [string first "xr2 bit release2\n" $deck]
    if {$from < 0 || $to < 0} {
        error "chain.sp: no RELEASES section to swap"
    }
    set deck [string replace $deck $from [expr {$to + [string length "xr2 bit release2\n"] - 1}] \
                  [ideal_chains 1.08]]
    set deck [string map [list ../sizing/ $root/sizing/ ../benches/ $root/benches/ \
                              "set wires = ( 1 1.5 )" "set wires = ( 1 )"] $deck]
    set f [open [file join $run chain.sp] w]
    puts -nonewline $f $deck
    close $f
    set f [open [file join $run chain_tt.cir] w]
    puts $f "ideal chains at tt"
    puts $f ".include $root/sizing/x1_params.spi\n.include $root/benches/prbs7_10g.inc"
    puts $f ".param cw=1f\n.csparam period=100p\n.csparam bits=127\n.csparam start=13.7n"
    puts -nonewline $f [ideal_chains 1.2]
    puts $f ".end"
    close $f
    set here [pwd]
    cd $run
    set status [catch {exec env PDK=ihp-sg13g2 ngspice -b chain.sp 2>@1} output]
    cd $here
    if {$status} {
        error "ngspice failed: $output"
    }
    if {[regexp -nocase -line {^error.*$|^.*(failed|no such vector).*$} $output line]} {
        error "ngspice reported: $line"
    }
    return $output
}

# name = value of the run, rounded to three places; an empty value stays
# empty, a missing name is an error.
proc chain_value {output name} {
    if {![regexp -line "^$name = (\\S*)\\s*$" $output -> value]} {
        error "no $name in the output"
    }
    if {$value eq ""} {
        return empty
    }
    return [format %.3f $value]
}

test study-9.1 {chain.sp reads ideal eyes: dips in both orders, clean, inverted, past the end} -body {
    set output [run_ideal_chain]
    set found {}
    foreach corner {ss tt} {
        foreach release {1 2} {
            foreach cell {2 4 8} {
                lappend found [chain_value $output chain_r${release}_cw_1f_cell${cell}_eye_ratio_$corner]
            }
            lappend found [chain_value $output chain_r${release}_cw_1f_cell2_energy_fj_$corner]
        }
    }
    set found
} -result {0.600 0.600 empty 16.200 1.000 -1.000 0.750 16.200 0.600 0.600 empty 20.000 1.000 -1.000 0.750 20.000}

# TAIL RATIO STATISTICS
# study/tail_mc_stats.cir on samples of our own: the greater and lesser
# steered state taken sample by sample in both orders, and a missing
# sample vector, which must fail.
proc run_tail_stats {case} {
    global root cases
    set run [file join $root build run test_tail_stats]
    file delete -force $run
    file mkdir $run
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $run
    set f [open [file join $cases $case]]
    set deck [string map [list STATS [file join $root study tail_mc_stats.cir]] [read $f]]
    close $f
    set f [open [file join $run stats.sp] w]
    puts -nonewline $f $deck
    close $f
    set here [pwd]
    cd $run
    set status [catch {exec env PDK=ihp-sg13g2 ngspice -b stats.sp 2>@1} output]
    cd $here
    if {$status} {
        error "ngspice failed: $output"
    }
    if {[regexp -nocase -line {^error.*$|^.*(failed|no such vector).*$} $output line]} {
        error "ngspice reported: $line"
    }
    return $output
}

test study-10.1 {tail statistics take the greater and lesser state in both orders} -body {
    set output [run_tail_stats tail_stats.cir]
    set found {}
    foreach name {greatest_mean_tt greatest_sigma_tt greatest_greatest_tt least_mean_tt least_least_tt
                  balance_sigma_tt balance_minus3_tt greatest_sigma_ss least_mean_ss least_sigma_ss
                  balance_plus3_ss} {
        lappend found [chain_value $output mc_$name]
    }
    set found
} -result {1.100 0.100 1.200 0.900 0.800 0.050 0.800 0.000 1.100 0.100 1.000}

test study-10.2 {tail statistics fail on a missing sample vector} -body {
    run_tail_stats tail_stats_missing.cir
} -returnCodes error -match glob -result {*ngspice reported:*ss_balance*}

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
