package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root sizing drives.tcl]

set cases [file join $root tests cases faults]
set patch [file join $root tests faults x4_tail_width.patch]
file mkdir [file join $root build run faults_test]
configure -tmpdir [file join $root build run faults_test]
set scratch [makeDirectory faults_scratch]

namespace eval ::faults {}

# WIDTHS IN WHOLE NM
# The limits are compared in integers, so a change of exactly 1.1 % or 2 %
# lands on its limit and not beside it.
proc ::faults::nm {um} {
    if {![string is double -strict $um] || $um <= 0} {
        error "width $um is not a positive number of um"
    }
    set nm [expr {round($um * 1000.0)}]
    if {abs($um * 1000.0 - $nm) > 1e-6} {
        error "width $um um is not a whole number of nm"
    }
    return $nm
}

# MOVE LIMITS
# A change of change_nm on drawn_nm must be more than 1.1 % and less than
# 2 %: past the 1 % that lvs allows, with room for rounding, and short of
# a gross change.  Returns the change in %.
proc ::faults::moved {drawn_nm change_nm} {
    if {1000 * $change_nm <= 11 * $drawn_nm} {
        error "a change of $change_nm nm on $drawn_nm nm is 1.1 % or less"
    }
    if {1000 * $change_nm >= 20 * $drawn_nm} {
        error "a change of $change_nm nm on $drawn_nm nm is 2 % or more"
    }
    return [format %.2f [expr {100.0 * $change_nm / $drawn_nm}]]
}

# STEP COUNT
# Whole 5 nm steps on a finger of finger_um; widening every finger moves
# the merged width by the same share as one finger.
proc ::faults::check_steps {finger_um steps} {
    if {![string is integer -strict $steps] || $steps < 1} {
        error "step count $steps is not a positive whole number"
    }
    return [moved [nm $finger_um] [expr {5 * $steps}]]
}

# The fewest steps past 1.1 %, refused when they reach 2 %.
proc ::faults::step_count {finger_um} {
    set w [nm $finger_um]
    if {$w % 5} {
        error "finger of $finger_um um is off the 5 nm grid"
    }
    set steps [expr {11 * $w / 5000 + 1}]
    check_steps $finger_um $steps
    return $steps
}

# PATCH
# The step and its count, each on one added line of the patch.
proc ::faults::patch_steps {path} {
    set f [open $path]
    set text [read $f]
    close $f
    if {![regexp {^Deliberate test bug} $text]} {
        error "$path does not begin with 'Deliberate test bug'"
    }
    foreach name {steps step} {
        set found [regexp -all -inline -line "^\\+\\s*set $name (\\S+)\\s*\$" $text]
        if {[llength $found] != 2} {
            error "$path has [expr {[llength $found] / 2}] added lines 'set $name', not one"
        }
        set $name [lindex $found 1]
    }
    if {![string is double -strict $step] || abs($step - 0.005) > 1e-12} {
        error "$path steps by $step um, not 5 nm"
    }
    if {![string is integer -strict $steps]} {
        error "$path gives a step count of $steps"
    }
    return $steps
}

# TAIL OF AN EXTRACTED NETLIST
# Reads cell's subcircuit as Magic's ext2spice writes it and returns the
# tail's fingers, merged width and length: the nMOS gated by VBN, each from
# VSS to one tail node at one length, as parallel devices merge.  Every line
# must parse.
proc ::faults::tail {path cell} {
    set f [open $path]
    set lines [split [read $f] \n]
    close $f
    set inside 0
    set ended 0
    set fingers 0
    set width 0.0
    set lengths {}
    set nodes {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set where "$path:$number"
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            if {$name eq $cell} {
                set inside 1
            }
            continue
        }
        if {[regexp -nocase {^\.ends(\s.*)?$} $line]} {
            if {$inside} {
                set inside 0
                set ended 1
            }
            continue
        }
        if {[regexp -nocase {^\.end$} $line]} continue
        if {![regexp {^X\S+} $line]} {
            error "$where: unparsed line: $line"
        }
        set words [regexp -all -inline {\S+} $line]
        set first [lsearch -glob $words *=*]
        if {$first < 3} {
            error "$where: unparsed device: $line"
        }
        set model [lindex $words [expr {$first - 1}]]
        set terminals [lrange $words 1 [expr {$first - 2}]]
        if {![dict exists {sg13_lv_nmos 4 rppd 3} $model]} {
            error "$where: unknown device $model"
        }
        if {[llength $terminals] != [dict get {sg13_lv_nmos 4 rppd 3} $model]} {
            error "$where: $model with [llength $terminals] terminals"
        }
        set values [dict create]
        foreach word [lrange $words $first end] {
            if {![regexp {^(\w+)=([0-9]*\.?[0-9]+(?:[eE]-?[0-9]+)?)([a-z]?)$} $word -> key value unit]} {
                error "$where: unparsed parameter $word"
            }
            dict set values $key [list $value $unit]
        }
        foreach key {w l} {
            if {![dict exists $values $key]} {
                error "$where: $model has no $key"
            }
            lassign [dict get $values $key] value unit
            if {$unit ne "u"} {
                error "$where: $key=$value$unit is not in um"
            }
            set $key $value
        }
        if {!$inside || $model ne "sg13_lv_nmos" || [lindex $terminals 1] ne "VBN"} continue
        lassign $terminals drain gate source
        if {$source eq "VSS"} {
            set node $drain
        } elseif {$drain eq "VSS"} {
            set node $source
        } else {
            error "$where: a VBN device with neither end on VSS"
        }
        lappend nodes $node
        lappend lengths $l
        incr fingers
        set width [expr {$width + $w}]
    }
    if {!$ended} {
        error "$path: no complete subcircuit $cell"
    }
    if {$fingers == 0} {
        error "$path: $cell has no nMOS gated by VBN"
    }
    if {[llength [lsort -unique $nodes]] != 1} {
        error "$path: the VBN devices reach [llength [lsort -unique $nodes]] nodes, not one tail node"
    }
    if {[llength [lsort -unique -real $lengths]] != 1} {
        error "$path: the VBN devices have lengths [lsort -unique -real $lengths]"
    }
    return [dict create fingers $fingers width [format %.3f $width] length [lindex $lengths 0]]
}

# COPY, BUILD AND EXTRACT
# The repository without its build and history.
proc ::faults::copy_repository {root copy} {
    file delete -force $copy
    file mkdir $copy
    foreach path [glob -directory $root -nocomplain * .gitignore] {
        if {[file tail $path] ni {build .git}} {
            file copy $path $copy
        }
    }
    return $copy
}

# The X4 as the Makefile draws it, then Magic's extraction of its .mag.
proc ::faults::extract_x4 {copy label} {
    set cell ectile_cmlbuf_4
    foreach path [list build/mag/$cell.mag build/raw/$cell.gds build/lef/$cell.lef] {
        file delete [file join $copy $path]
    }
    exec make -C $copy build/mag/$cell.mag 2>@1
    set folder [file join $copy build extract_$label]
    file delete -force $folder
    file mkdir $folder
    set netlist [file join $folder $cell.spice]
    set script [file join $folder extract.tcl]
    set f [open $script w]
    puts $f [string map [list @MAG@ [file join $copy build mag $cell] @DIR@ $folder @NETLIST@ $netlist] {
set status [catch {
    load @MAG@
    extract path @DIR@
    extract all
    ext2spice lvs
    ext2spice -p @DIR@ -o @NETLIST@
} message]
if {$status} {
    puts stderr "extract: $message"
}
quit -noprompt
}]
    close $f
    set rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set here [pwd]
    try {
        cd $folder
        exec magic -dnull -noconsole -rcfile $rcfile $script < /dev/null 2>@1
    } finally {
        cd $here
    }
    return [tail $netlist $cell]
}

# The family's CDL, fresh from the plan of the copy.
proc ::faults::fresh_cdl {copy} {
    set texts [dict create]
    foreach n [::ectile::sizing::family drives] {
        set out [file join $copy build cdl_$n.cdl]
        exec [info nameofexecutable] [file join $copy cdl cmlbuf.tcl] $n $out
        set f [open $out]
        dict set texts $n [read $f]
        close $f
    }
    return $texts
}

proc write_case {name text} {
    set path [file join $::scratch $name]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

# STEP COUNT
test faults-1.1 {a finger of 2.5 um takes six steps, 1.2 %} {
    set steps [::faults::step_count 2.5]
    list $steps [::faults::check_steps 2.5 $steps]
} {6 1.20}

test faults-1.2 {one step fewer, 1.0 %, is refused} -body {
    ::faults::check_steps 2.5 5
} -returnCodes error -result {a change of 25 nm on 2500 nm is 1.1 % or less}

test faults-1.3 {exactly 1.1 % is refused, one step more passes} {
    list [catch {::faults::check_steps 5.0 11} message] $message [::faults::check_steps 5.0 12]
} {1 {a change of 55 nm on 5000 nm is 1.1 % or less} 1.20}

test faults-1.4 {exactly 2 % is refused, one step fewer passes} {
    list [catch {::faults::check_steps 2.5 10} message] $message [::faults::check_steps 2.5 9]
} {1 {a change of 50 nm on 2500 nm is 2 % or more} 1.80}

test faults-1.5 {a finger whose one step is already 2 % has no count} -body {
    ::faults::step_count 0.25
} -returnCodes error -result {a change of 5 nm on 250 nm is 2 % or more}

test faults-1.6 {a finger off the 5 nm grid, a garbled width and a garbled count are refused} {
    list [catch {::faults::step_count 2.502} a] $a \
        [catch {::faults::step_count 2.5u} b] $b \
        [catch {::faults::check_steps 2.5 6.5} c] $c
} {1 {finger of 2.502 um is off the 5 nm grid} 1 {width 2.5u is not a positive number of um} 1 {step count 6.5 is not a positive whole number}}

# PATCH
test faults-2.1 {the patch widens by 5 nm steps, as many as the sizing's finger needs} {
    expr {[::faults::patch_steps $patch] == [::faults::step_count [::ectile::sizing::x1 tail_finger_width]]}
} 1

test faults-2.2 {the patch's first lines give the sizing's finger and the move the count makes} {
    set finger [::ectile::sizing::x1 tail_finger_width]
    set steps [::faults::step_count $finger]
    set drawn [::ectile::sizing::drive 4 tail_width]
    set fingers [::ectile::sizing::drive 4 tail_fingers]
    set f [open $patch]
    set text [read $f]
    close $f
    if {![regexp {^(.*?)\n--- } $text -> header]} {
        error "$patch has no file to patch"
    }
    set header [regsub -all {\s+} $header " "]
    set missing {}
    foreach phrase [list "sizing's [format %g $finger] um" \
                        "[expr {5 * $steps}] nm" \
                        "from [format %g $drawn] um to [format %g [expr {$fingers * ($finger + 0.005 * $steps)}]] um" \
                        "[format %g [::faults::check_steps $finger $steps]] %"] {
        if {[string first $phrase $header] < 0} {
            lappend missing $phrase
        }
    }
    set missing
} {}

test faults-2.3 {a patch with no step count fails} -body {
    ::faults::patch_steps [file join $cases no_steps.patch]
} -returnCodes error -match glob -result {*no_steps.patch has 0 added lines 'set steps', not one}

test faults-2.4 {a missing patch fails} -body {
    ::faults::patch_steps [file join $cases nowhere.patch]
} -returnCodes error -match glob -result {couldn't open*nowhere.patch*}

# NETLIST
test faults-3.1 {the tail of a small netlist: four fingers, either end on VSS} {
    ::faults::tail [file join $cases tail.spice] ectile_cmlbuf_1
} {fingers 4 width 10.120 length 0.3}

test faults-3.2 {a missing netlist fails} -body {
    ::faults::tail [file join $cases nowhere.spice] ectile_cmlbuf_1
} -returnCodes error -match glob -result {couldn't open*nowhere.spice*}

test faults-3.3 {a garbled width fails} -body {
    ::faults::tail [file join $cases garbled.spice] ectile_cmlbuf_1
} -returnCodes error -match glob -result {*garbled.spice:5: unparsed parameter w=2.53x0u}

test faults-3.4 {a netlist cut off before .ends fails} -body {
    ::faults::tail [file join $cases cut.spice] ectile_cmlbuf_1
} -returnCodes error -match glob -result {*cut.spice: no complete subcircuit ectile_cmlbuf_1}

test faults-3.5 {a netlist with no VBN device fails} -body {
    ::faults::tail [file join $cases no_tail.spice] ectile_cmlbuf_1
} -returnCodes error -match glob -result {*no_tail.spice: ectile_cmlbuf_1 has no nMOS gated by VBN}

test faults-3.6 {a line of another kind fails} -body {
    ::faults::tail [write_case capacitor.spice ".subckt ectile_cmlbuf_1 VBN VSS\nC1 VBN VSS 1f\n.ends\n"] ectile_cmlbuf_1
} -returnCodes error -match glob -result {*capacitor.spice:2: unparsed line: C1 VBN VSS 1f}

# MERGED WIDTH LIMITS
test faults-4.1 {a merged width 1.1 % or 2 % up is refused, between them it passes} {
    list [catch {::faults::moved 80000 880} a] $a [::faults::moved 80000 960] \
        [catch {::faults::moved 80000 1600} b] $b
} {1 {a change of 880 nm on 80000 nm is 1.1 % or less} 1.20 1 {a change of 1600 nm on 80000 nm is 2 % or more}}

# THE FAULT, PLANTED IN A COPY
test faults-5.1 {the patched X4's tail, drawn and extracted, is 1.1 to 2 % wider; the clean one is as drawn, and only the X4's CDL moves} -body {
    set copy [::faults::copy_repository $root [file join $scratch repository]]
    set drawn [::ectile::sizing::drive 4 tail_width]
    set fingers [::ectile::sizing::drive 4 tail_fingers]
    set clean [::faults::extract_x4 $copy clean]
    set clean_cdl [::faults::fresh_cdl $copy]
    exec patch -p1 -s -d $copy -i $patch
    set patched [::faults::extract_x4 $copy patched]
    set patched_cdl [::faults::fresh_cdl $copy]
    set moved {}
    foreach n [dict keys $clean_cdl] {
        if {[dict get $clean_cdl $n] ne [dict get $patched_cdl $n]} {
            lappend moved $n
        }
    }
    set clean_nm [::faults::nm [dict get $clean width]]
    set patched_nm [::faults::nm [dict get $patched width]]
    list [expr {[dict get $clean fingers] == $fingers && [dict get $patched fingers] == $fingers}] \
        [expr {$clean_nm == [::faults::nm $drawn]}] \
        [expr {[::faults::moved [::faults::nm $drawn] [expr {$patched_nm - [::faults::nm $drawn]}]] eq
               [::faults::check_steps [::ectile::sizing::x1 tail_finger_width] [::faults::patch_steps $patch]]}] \
        $moved
} -result {1 1 1 4}

cleanupTests
