package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases rules]
source [file join $root tech rules.tcl]

# SETUP

proc Kit {} {
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.tech]
}

proc Deck {} {
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc \
        rule_decks sg13g2_tech_default.json]
}

# Reload the kit only when another file was loaded since.
proc LoadKit {} {
    if {[::ectile::rules::techfile] ne [file normalize [Kit]]} {
        ::ectile::rules::load [Kit]
    }
}

proc LoadCase {name} {
    ::ectile::rules::load [file join $::cases $name.tech]
}

proc Near {expected actual} {
    if {![string is double -strict $expected] || ![string is double -strict $actual]} {
        return 0
    }
    return [expr {abs($expected - $actual) <= 1e-9 * max(1.0, abs($expected))}]
}
customMatch number Near

# Scratch space outside the work tree for garbled copies of the kit.
set scratch [file normalize [file join [expr {[info exists ::env(TMPDIR)] ?
    $::env(TMPDIR) : "/tmp"}] ectile-rules-[pid]]]
file delete -force $scratch
file mkdir $scratch

# The first line holding TEXT, or with -exact the first line that is TEXT.
proc LineOf {path text {how -within}} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set number 0
    foreach line $lines {
        incr number
        if {$how eq "-exact" ? [string trim $line] eq $text :
            [string first $text $line] >= 0} {
            return $number
        }
    }
    error "$path holds no line with \"$text\""
}

# Copy the kit's tech files and replace one piece of text in FILE; return
# the main tech file of the copy and the line of the replacement.
proc Garble {name file from to} {
    set directory [file join $::scratch $name]
    file mkdir $directory
    foreach path [glob -directory [file dirname [Kit]] *.tech] {
        file copy -force $path $directory
    }
    set target [file join $directory $file]
    set channel [open $target]
    set text [read $channel]
    close $channel
    set at [string first $from $text]
    if {$at < 0} {
        error "$file holds no \"$from\" to garble"
    }
    set line [expr {[regexp -all \n [string range $text 0 $at]] + 1}]
    set text [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
    set channel [open $target w]
    puts -nonewline $channel $text
    close $channel
    return [list [file join $directory [file tail [Kit]]] $line]
}

# Load a garbled copy and return the error, with the file and line the
# error must name.
proc GarbledLoad {name file from to} {
    lassign [Garble $name $file $from $to] techfile line
    set code [catch {::ectile::rules::load $techfile} message]
    return [list $code $message "$::scratch/$name/$file:$line:"]
}

# LOADING AND API

test rules-1.1 {the kit's tech file loads by default from PDK_ROOT} -body {
    ::ectile::rules::load
    list [::ectile::rules::techfile] [::ectile::rules::get M1.b]
} -result [list [file normalize [Kit]] 0.18]

test rules-1.2 {get reads a spacing in um} -setup LoadKit -body {
    ::ectile::rules::get M1.b
} -match number -result 0.18

test rules-1.3 {record holds the fields of the statement} -setup LoadKit -body {
    set record [::ectile::rules::record M1.b]
    list [dict get $record name] [dict get $record kind] [dict get $record layers] \
        [dict get $record value_um] [dict get $record options] \
        [dict get $record message] [file tail [dict get $record file]] \
        [expr {[dict get $record line] == [LineOf [file join [file dirname [Kit]] \
            ihp-sg13g2-drc.tech] "(M1.b)"] - 1}] \
        [dict get $record variants] [dict get $record source]
} -result {M1.b spacing {allm1,diffprobe,sealv1 allm1,diffprobe,*obsm1,sealv1} 0.18 touching_ok {Metal1 spacing < %d (M1.b)} ihp-sg13g2-drc.tech 1 {(fast) (full) (routing)} drc}

test rules-1.4 {all is keyed by kind and layers} -setup LoadKit -body {
    set records [dict get [::ectile::rules::all] \
        {spacing allm1,diffprobe,sealv1 allm1,diffprobe,*obsm1,sealv1}]
    list [llength $records] [dict get [lindex $records 0] name]
} -result {1 M1.b}

test rules-1.5 {all holds every drc statement of the kit} -setup LoadKit -body {
    set count 0
    dict for {key records} [::ectile::rules::all] {
        incr count [llength $records]
    }
    set count
} -result 358

test rules-1.6 {names are sorted and unique} -setup LoadKit -body {
    set names [::ectile::rules::names]
    list [expr {$names eq [lsort -dictionary -unique $names]}] \
        [expr {"M1.b" in $names}] [expr {"LU.b" in $names}] [expr {"" in $names}]
} -result {1 1 1 0}

test rules-1.7 {an area rule gives um^2 and its width} -setup LoadKit -body {
    set record [::ectile::rules::record M1.d]
    list [dict get $record value_um] [dict get $record unit] \
        [dict get $record area_um2] [dict get $record width_um]
} -result {0.09 um^2 0.09 0.16}

test rules-1.8 {widespacing keeps its width and run length} -setup LoadKit -body {
    set record [::ectile::rules::record M1.f -layers {allm1,sealv1 allm1,*obsm1}]
    list [dict get $record value_um] [dict get $record width_um] \
        [dict get $record runlength_um] [dict get $record variants]
} -result {0.6 10.005 10.005 {(fast) (full)}}

test rules-1.9 {the variant in force is recorded} -setup LoadKit -body {
    dict get [::ectile::rules::record Slt.c -layers *m1] variants
} -result {(full)}

test rules-1.10 {a second load replaces the first} -body {
    LoadKit
    LoadCase order-ab
    list [::ectile::rules::names] [catch {::ectile::rules::get M1.b} message] $message
} -cleanup LoadKit -match glob -result {{T.a T.b T.d} 1 {rules: no rule named "M1.b" in *order-ab.tech}}

test rules-1.11 {cifops gives the blocks of a gdsii layer in um} -setup LoadKit -body {
    set blocks [::ectile::rules::cifops gdsii PSD]
    list [llength $blocks] [lrange [lindex $blocks 0] 0 2] [lrange [lindex $blocks 1] 0 2]
} -result {3 {{bloat-all pres,xres poly} {grow 0.18} {bloat-or allpactivetap * 0.03 allnactivenontap 0 isodiffres 0.15}} {{or allpactivetap} {and transhalo,pnparea} {grow 0.2}}}

test rules-1.12 {cifops keeps repeat blocks and converts close to um^2} -setup LoadKit -body {
    list [lindex [::ectile::rules::cifops drc ptap_reach] 0] \
        [lindex [::ectile::rules::cifops drc diff_small_hole] 0]
} -result {{{or (*psd,*hvpsd,*ptap,*hvptap)/a} {repeat 32} {grow 0.62} {and-not nwell} endrepeat {grow 0.16} {and-not nwell}} {{or alldiff} {close 0.15}}}

test rules-1.13 {cifops names an unknown style or layer} -setup LoadKit -body {
    list [catch {::ectile::rules::cifops nokit PSD} one] $one \
        [catch {::ectile::rules::cifops gdsii NOKIT} two] $two
} -result {1 {rules: no cifoutput style "nokit"; styles are gdsii, drc, density, patternfill} 1 {rules: cifoutput style gdsii has no layer or templayer "NOKIT"}}

test rules-1.14 {get before any load is an error} -body {
    set path [file join $::scratch never.tech]
    catch {::ectile::rules::load $path}
    list [catch {::ectile::rules::get M1.b} message] $message [::ectile::rules::techfile]
} -cleanup LoadKit -result {1 {rules: no tech file is loaded; call ::ectile::rules::load first} {}}

test rules-1.15 {an unknown option to get is an error} -setup LoadKit -body {
    list [catch {::ectile::rules::get M1.b -layer allm1} message] $message
} -result {1 {rules: unknown option "-layer"; use -kind or -layers}}

# CIF CHECKS WITH VALUE 0

test rules-2.1 {LU.b reads 20 um from the cifoutput drc style} -setup LoadKit -body {
    set record [::ectile::rules::record LU.b]
    list [::ectile::rules::get LU.b] [dict get $record unit] \
        [dict get $record source] [dict get $record value] \
        [dict get $record message]
} -result {20 um {cifoutput drc: templayer ptap_reach} 0 {N-diff distance to P-tap must be < 20.0um (LU.b)}}

test rules-2.2 {both LU.b checks read 20 um, so LU.b is not ambiguous} -setup LoadKit -body {
    list [::ectile::rules::get LU.b -layers dptap_missing] \
        [dict get [::ectile::rules::record LU.b -layers dptap_missing] source]
} -result {20 {cifoutput drc: templayer dptap_reach}}

test rules-2.3 {the other latch-up and well checks read from their grows} -setup LoadKit -body {
    lmap name {LU.a {LU.c, LU.c1} {LU.d, LU.d1} nmosi.b nmosi.c nmosi.d CntB.h1 MIM.e} {
        list $name [::ectile::rules::get $name]
    }
} -result {{LU.a 20} {{LU.c, LU.c1} 6} {{LU.d, LU.d1} 6} {nmosi.b 1.24} {nmosi.c 0.39} {nmosi.d 0.62} {CntB.h1 0.05} {MIM.e 0.6}}

test rules-2.4 {Act.e reads its hole area from close} -setup LoadKit -body {
    set record [::ectile::rules::record Act.e]
    list [dict get $record value_um] [dict get $record unit] [dict get $record source]
} -result {0.15 um^2 {cifoutput drc: templayer diff_small_hole}}

test rules-2.5 {a cif check with no single distance is an error naming it} -setup LoadKit -body {
    list [catch {::ectile::rules::get EXTB.c} message] $message \
        [dict get [lindex [dict get [::ectile::rules::all] {cifmaxwidth res_to_psd_space}] 0] source]
} -result {1 {rules: rule EXTB.c has no value: not computable: cifoutput drc: the check combines 0.18 um (templayer res_extblock), 0.49 um (templayer res_to_psd_space)} {not computable: cifoutput drc: the check combines 0.18 um (templayer res_extblock), 0.49 um (templayer res_to_psd_space)}}

test rules-2.6 {a cif check with no distance at all is an error naming it} -setup LoadKit -body {
    list [catch {::ectile::rules::get MIM.h} message] $message
} -result {1 {rules: rule MIM.h has no value: not computable: cifoutput drc: templayer mimcap_missing_via and the templayers it uses carry no distance}}

test rules-2.7 {hand-written cif checks: repeat, grid step, mixed, none, area} -setup {
    LoadCase cifcheck
} -body {
    lmap name {C.a C.b C.c C.d C.e} {
        if {[catch {::ectile::rules::get $name} value]} {
            set value error
        }
        list $name $value
    }
} -cleanup LoadKit -result {{C.a 0.45} {C.b 0.1} {C.c error} {C.d error} {C.e 0.15}}

test rules-2.8 {the grid step is explained in the record} -setup {
    LoadCase cifcheck
} -body {
    set record [::ectile::rules::record C.b]
    list [dict get $record source] [dict get $record note]
} -cleanup LoadKit -result {{cifoutput drc: templayer inside} {the check grows 0.095 um and passes only material past the grow, so one grid step of 0.005 um is added}}

# AMBIGUOUS NAMES

proc NamesBoth {name args} {
    if {![catch {::ectile::rules::get $name} message]} {
        return "no error: $message"
    }
    set missing {}
    foreach part $args {
        if {[string first $part $message] < 0} {
            lappend missing $part
        }
    }
    if {[llength $missing]} {
        return "message \"$message\" lacks $missing"
    }
    return ok
}

test rules-3.1 {PWB.f asked plainly names 0.24 and 0.62 and both layer sets} -setup LoadKit -body {
    NamesBoth PWB.f "0.24 um for spacing pblock *psd,*ptap" \
        "0.62 um for spacing pblock *hvpsd,*hvptap" ambiguous
} -result ok

test rules-3.2 {PWB.f with -layers gives each value} -setup LoadKit -body {
    list [::ectile::rules::get PWB.f -layers {pblock *psd,*ptap}] \
        [::ectile::rules::get PWB.f -layers {pblock *hvpsd,*hvptap}]
} -result {0.24 0.62}

test rules-3.3 {Cnd.d, the kit's spelling of Cnt.d, holds one value: 0.07} -setup LoadKit -body {
    set record [::ectile::rules::record Cnd.d]
    list [::ectile::rules::get Cnd.d] [dict get $record kind] [dict get $record layers] \
        [dict get $record message] [catch {::ectile::rules::get Cnt.d}]
} -result {0.07 surround {pc/a *poly,allfets} {Poly overlap of poly contact < %d (Cnd.d)} 1}

test rules-3.4 {Gat.a3 exception names 0.3 and 0.33} -setup LoadKit -body {
    list [NamesBoth {Gat.a3 exception} "0.3 um for extend *varactor hvnsd" \
              "0.33 um for edge4way hvndiff hvnfetesd"] \
        [::ectile::rules::get {Gat.a3 exception} -kind extend] \
        [::ectile::rules::get {Gat.a3 exception} -kind edge4way]
} -result {ok 0.3 0.33}

test rules-3.5 {npn13G2.a names 0.9 um and 0.063 um^2} -setup LoadKit -body {
    list [NamesBoth npn13G2.a "0.9 um for maxwidth gec/a" "0.063 um^2 for area gec/a"] \
        [::ectile::rules::get npn13G2.a -kind maxwidth] \
        [::ectile::rules::get npn13G2.a -kind area]
} -result {ok 0.9 0.063}

test rules-3.6 {npnG2.d1 names 0.9 and 0.27} -setup LoadKit -body {
    list [NamesBoth npnG2.d1 "0.9 um for cifspacing cifpoly trans" \
              "0.27 um for cifspacing psdcont trans"] \
        [::ectile::rules::get npnG2.d1 -layers cifpoly] \
        [::ectile::rules::get npnG2.d1 -layers psdcont]
} -result {ok 0.9 0.27}

test rules-3.7 {nSDB.c + overlaps names its four values} -setup LoadKit -body {
    list [NamesBoth {nSDB.c + overlaps} "0.66 um for spacing isodiffres *pdiff,*hvpdiff" \
              "0.51 um for spacing isodiffres *psd,*ptap,*hvpsd,*hvptap" \
              "0.69 um for spacing hvisodiffres *pdiff,*hvpdiff" \
              "0.54 um for spacing hvisodiffres *psd,*ptap,*hvpsd,*hvptap"] \
        [::ectile::rules::get {nSDB.c + overlaps} -layers {isodiffres *pdiff,*hvpdiff}] \
        [::ectile::rules::get {nSDB.c + overlaps} -layers {hvisodiffres *psd,*ptap,*hvpsd,*hvptap}]
} -result {ok 0.66 0.54}

test rules-3.8 {Padc.a names 35 and 45} -setup LoadKit -body {
    list [NamesBoth Padc.a "35 um for width pillar" "45 um for maxwidth pillar"] \
        [::ectile::rules::get Padc.a -kind width] [::ectile::rules::get Padc.a -kind maxwidth]
} -result {ok 35 45}

test rules-3.9 {Sal.c + Sal.d names 0.4, 0.48, 0.52 and 0.53} -setup LoadKit -body {
    list [NamesBoth {Sal.c + Sal.d} "0.4 um for spacing pres,xres *poly" \
              "0.48 um for spacing hvndiffres *hvndiff,hvnmosesd" \
              "0.52 um for spacing isodiffres *ndiff,*psd,*ptap" \
              "0.53 um for spacing hvisodiffres *hvndiff,*hvpsd,*hvptap"] \
        [::ectile::rules::get {Sal.c + Sal.d} -layers {pres,xres}] \
        [::ectile::rules::get {Sal.c + Sal.d} -layers isodiffres]
} -result {ok 0.4 0.52}

test rules-3.10 {Sdiod.e names 1 um and 0.03 um^2} -setup LoadKit -body {
    list [NamesBoth Sdiod.e "1 um for maxwidth sdic/a" "0.03 um^2 for area sdic/a"] \
        [::ectile::rules::get Sdiod.e -kind maxwidth] [::ectile::rules::get Sdiod.e -kind area]
} -result {ok 1 0.03}

test rules-3.11 {the kit's ambiguous names are exactly these} -setup LoadKit -body {
    set found {}
    foreach name [::ectile::rules::names] {
        if {[catch {::ectile::rules::get $name} message] &&
            [string match *ambiguous* $message]} {
            lappend found $name
        }
    }
    set found
} -result {{Gat.a3 exception} npn13G2.a npnG2.d1 {nSDB.c + overlaps} Padc.a PWB.f {Sal.c + Sal.d} Sdiod.e}

test rules-3.12 {a name repeated with one value is not ambiguous} -setup LoadKit -body {
    set record [::ectile::rules::record Cnt.a]
    list [::ectile::rules::get Cnt.a] [llength [dict get $record also]]
} -result {0.16 11}

test rules-3.13 {a narrowing that matches nothing names what the rule holds} -setup LoadKit -body {
    list [catch {::ectile::rules::get PWB.f -kind width} message] $message
} -match glob -result {1 {rules: no PWB.f rule matches -kind "width" -layers ""; PWB.f is held by spacing pblock *psd,*ptap (ihp-sg13g2-drc.tech:*), spacing pblock *hvpsd,*hvptap (ihp-sg13g2-drc.tech:*)}}

foreach order {ab ba} {
    test rules-3.14.$order "two values of T.b, order $order, are both named" -setup {
        LoadCase order-$order
    } -body {
        NamesBoth T.b "0.18 um for spacing m1 m1" "0.24 um for spacing m1 m2"
    } -cleanup LoadKit -result ok

    test rules-3.15.$order "-layers picks each T.b value, order $order" -setup {
        LoadCase order-$order
    } -body {
        list [::ectile::rules::get T.b -layers {m1 m1}] [::ectile::rules::get T.b -layers {m1 m2}] \
            [catch {::ectile::rules::get T.b -kind spacing}]
    } -cleanup LoadKit -result {0.18 0.24 1}

    test rules-3.16.$order "a third, different T.d value is found, order $order" -setup {
        LoadCase order-$order
    } -body {
        list [NamesBoth T.d "0.3 um for spacing m1 poly" "0.3 um for spacing m2 poly" \
                  "0.4 um for spacing m3 poly"] \
            [::ectile::rules::get T.d -layers m3] [::ectile::rules::get T.d -layers m2]
    } -cleanup LoadKit -result {ok 0.4 0.3}

    test rules-3.17.$order "equal T.a values give one value, order $order" -setup {
        LoadCase order-$order
    } -body {
        set record [::ectile::rules::record T.a]
        list [::ectile::rules::get T.a] [llength [dict get $record also]] \
            [expr {[dict get $record line] < [lindex [split [lindex [dict get $record also] 0] :] end]}]
    } -cleanup LoadKit -result {0.16 1 1}
}

# MESSAGES WITHOUT A CLOSING QUOTE

proc KitDrc {} {
    return [file join [file dirname [Kit]] ihp-sg13g2-drc.tech]
}

test rules-4.1 {pSD.e/f reads 0.3 um and keeps its message whole} -setup LoadKit -body {
    set record [::ectile::rules::record pSD.e/f]
    list [dict get $record value_um] [dict get $record message] \
        [dict get $record source] [string match "message has no closing quote*" \
            [dict get $record note]] \
        [expr {[dict get $record line] == [LineOf [KitDrc] "cifmaxwidth butted_tap_short"]}]
} -result {0.3 {Diff tap length < 0.30um (pSD.e/f)} {cifoutput drc: templayer butted_tap_inside} 1 1}

test rules-4.2 {the statement after pSD.e/f is read} -setup LoadKit -body {
    set record [::ectile::rules::record {pSD.i + pSD.d1}]
    list [dict get $record value_um] [dict get $record kind] \
        [expr {[dict get $record line] == [LineOf [KitDrc] "edge4way (*nsd,*ntap)/a"]}]
} -result {0.33 edge4way 1}

test rules-4.3 {Cnt.g1 reads 0.09 um and keeps its message whole} -setup LoadKit -body {
    set record [::ectile::rules::record Cnt.g1]
    list [dict get $record value_um] [dict get $record kind] [dict get $record message] \
        [dict get $record note]
} -result {0.09 spacing {Min. pSD space to Cont < %d (Cnt.g1)} {message has no closing quote}}

test rules-4.4 {Cnt.g2, the statement after Cnt.g1, reads 0.09 um} -setup LoadKit -body {
    set record [::ectile::rules::record Cnt.g2]
    list [dict get $record value_um] [dict get $record kind] [dict get $record message] \
        [dict get $record note] \
        [expr {[dict get $record line] == [LineOf [KitDrc] "edge4way ndiff *psd,*ptap 90"]}]
} -result {0.09 edge4way {Min. pSD overlap of Cont < %d (Cnt.g2)} {message has no closing quote} 1}

test rules-4.5 {the statement after Cnt.g2 is read} -setup LoadKit -body {
    set record [::ectile::rules::record Seal.a -layers seal_active]
    list [dict get $record value_um] [dict get $record kind] [dict get $record variants] \
        [expr {[dict get $record line] == [LineOf [KitDrc] "cifwidth seal_active 3500"]}]
} -result {3.5 cifwidth (full) 1}

test rules-4.6 {the MiM rect_only message has no closing quote either} -setup LoadKit -body {
    set record [lindex [dict get [::ectile::rules::all] {rect_only *mimcap}] 0]
    list [dict get $record name] [dict get $record message] [dict get $record note] \
        [::ectile::rules::get MIM.c]
} -result {{Grid Rules} {MiM cap must be rectangular (Grid Rules)} {message has no closing quote} 0.6}

test rules-4.7 {hand-written unclosed messages and a comment inside a statement} -setup {
    LoadCase unclosed
} -body {
    list [::ectile::rules::names] \
        [lmap name {U.a U.b U.d U.e} {::ectile::rules::get $name}] \
        [dict get [::ectile::rules::record U.a] message]
} -cleanup LoadKit -result {{U.a U.b U.c U.d U.e} {0.18 0.16 0.2 0.21} {Metal1 spacing < %d (U.a)}}

# BROKEN INPUT

test rules-5.1 {a missing tech file is an error} -body {
    set path [file join $::scratch nokit.tech]
    list [catch {::ectile::rules::load $path} message] $message
} -cleanup LoadKit -result [list 1 "rules: tech file [file join $::scratch nokit.tech] does not exist"]

test rules-5.2 {a missing PDK_ROOT is an error} -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    list [catch {::ectile::rules::load} message] $message
} -cleanup {
    set ::env(PDK_ROOT) $saved
    LoadKit
} -result {1 {rules: PDK_ROOT is not set, so the kit's tech file cannot be found}}

test rules-5.3 {a non-numeric value names file and line} -body {
    lassign [GarbledLoad number ihp-sg13g2-drc.tech \
        {width allnwell 620 "N-well} {width allnwell 62O "N-well}] code message where
    list $code [string match "rules: $where width: value \"62O\" is not a number" $message]
} -cleanup LoadKit -result {1 1}

test rules-5.4 {a truncated statement names file and line} -body {
    lassign [GarbledLoad truncated ihp-sg13g2-drc.tech \
        {spacing allnwell allnwell 620 touching_ok "N-well spacing < %d (NW.b)"} \
        {spacing allnwell allnwell 620}] code message where
    list $code [string match "rules: $where spacing is cut short: it needs one of *" $message]
} -cleanup LoadKit -result {1 1}

test rules-5.5 {an unknown keyword names file and line} -body {
    lassign [GarbledLoad keyword ihp-sg13g2-drc.tech \
        {width dnwell 1000} {widht dnwell 1000}] code message where
    list $code [string match "rules: $where unknown drc keyword \"widht\"" $message]
} -cleanup LoadKit -result {1 1}

test rules-5.6 {words after the message name file and line} -body {
    lassign [GarbledLoad extra ihp-sg13g2-drc.tech \
        {"Metal1 width < %d (M1.a)"} {"Metal1 width < %d (M1.a)" 160}] code message where
    list $code [string match "rules: $where width has words past its message: 160" $message]
} -cleanup LoadKit -result {1 1}

test rules-5.7 {a drc file that lost its end names the section} -body {
    lassign [GarbledLoad cut ihp-sg13g2-drc.tech "\nend\n" "\n"] code message where
    set path [file join $::scratch cut ihp-sg13g2-drc.tech]
    list $code [string match "rules: $path:[LineOf [KitDrc] drc -exact]: section drc has no end" \
        $message]
} -cleanup LoadKit -result {1 1}

test rules-5.8 {a garbled cifoutput distance names file and line} -body {
    lassign [GarbledLoad cif ihp-sg13g2-cifout.tech "grow 620\n" "grow 6x0\n"] \
        code message where
    list $code [string match "rules: $where grow: \"6x0\" is not a whole number" $message]
} -cleanup LoadKit -result {1 1}

test rules-5.9 {an unknown cifoutput operation names file and line} -body {
    lassign [GarbledLoad cifop ihp-sg13g2-cifout.tech "grow 620\n" "groww 620\n"] \
        code message where
    list $code [string match "rules: $where unknown cifoutput operation \"groww\"" $message]
} -cleanup LoadKit -result {1 1}

test rules-5.10 {a missing include names file and line} -body {
    list [catch {LoadCase include} message] \
        [string match "rules: *include.tech:14: include nokit-drc: no such file*" $message]
} -cleanup LoadKit -result {1 1}

test rules-5.11 {a tech file without drc section is an error} -body {
    list [catch {LoadCase nodrc} message] [string match "rules: *nodrc.tech: no drc section" $message]
} -cleanup LoadKit -result {1 1}

test rules-5.12 {a drc section without end is an error} -body {
    list [catch {LoadCase noend} message] \
        [string match "rules: *noend.tech:14: section drc has no end" $message]
} -cleanup LoadKit -result {1 1}

test rules-5.13 {a failed load leaves no rules behind} -body {
    LoadKit
    catch {LoadCase noend}
    list [::ectile::rules::techfile] [catch {::ectile::rules::names}]
} -cleanup LoadKit -result {{} 1}

test rules-5.14 {a rule that reads as zero is an error naming it} -setup {
    LoadCase zero
} -body {
    list [catch {::ectile::rules::get Z.a} message] $message [::ectile::rules::get Z.c]
} -cleanup LoadKit -result {1 {rules: rule Z.a reads as zero (width m1 (zero.tech:16))} 0.2}

test rules-5.15 {a rule with no distance is an error naming it} -setup {
    LoadCase zero
} -body {
    list [catch {::ectile::rules::get Z.b} message] $message
} -cleanup LoadKit -result {1 {rules: rule Z.b holds no distance (it is rect_only)}}

test rules-5.16 {a missing rule is an error naming it} -setup LoadKit -body {
    list [catch {::ectile::rules::get M1.zz} message] $message
} -result [list 1 "rules: no rule named \"M1.zz\" in [file normalize [Kit]]"]

test rules-5.17 {an angle rule holds no distance} -setup LoadKit -body {
    list [catch {::ectile::rules::get x.2} message] $message \
        [dict get [lindex [dict get [::ectile::rules::all] {angles allpoly}] 0] value]
} -result {1 {rules: rule x.2 holds no distance (it is angles)} 45}

# SCALES

test rules-6.1 {values follow the scale statements, not a fixed nanometer} -setup {
    LoadCase scale
} -body {
    set area [::ectile::rules::record S.d]
    list [::ectile::rules::get S.a] [dict get $area area_um2] [dict get $area width_um] \
        [::ectile::rules::get S.w] [::ectile::rules::get S.r] \
        [::ectile::rules::cifops drc near]
} -cleanup LoadKit -result {0.075 0.005 0.05 0.15 0.15 {{{or m1} {grow 0.15}}}}

# INSIDE MAGIC

test rules-7.1 {the reader runs inside magic} -body {
    set script [file join $::scratch inmagic.tcl]
    set channel [open $script w]
    puts $channel [list source [file join $::root tech rules.tcl]]
    puts $channel {::ectile::rules::load}
    puts $channel {puts "M1.b=[::ectile::rules::get M1.b] LU.b=[::ectile::rules::get LU.b]"}
    puts $channel {quit -noprompt}
    close $channel
    set output [exec magic -dnull -noconsole -rcfile /dev/null $script 2>@1]
    regexp -inline {M1\.b=\S+ LU\.b=\S+} $output
} -result {{M1.b=0.18 LU.b=20}}

# LAYER NAMES
# Each layer of a drc statement resolves against the types, contact and
# aliases sections, and each layer of a cif rule against the templayers
# of the drc cifstyle; an unknown name stops the load at its statement.

# A case copy with one piece of text replaced, loaded; return the code,
# the error and the file and line the error must name.
proc GarbledCase {case name from to} {
    set directory [file join $::scratch $name]
    file mkdir $directory
    set channel [open [file join $::cases $case.tech]]
    set text [read $channel]
    close $channel
    set at [string first $from $text]
    if {$at < 0} {
        error "$case.tech holds no \"$from\" to garble"
    }
    set line [expr {[regexp -all \n [string range $text 0 $at]] + 1}]
    set text [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
    set target [file join $directory $case.tech]
    set channel [open $target w]
    puts -nonewline $channel $text
    close $channel
    set code [catch {::ectile::rules::load $target} message]
    return [list $code $message "$target:$line:"]
}

# The reader before layers were resolved (commit 92bac6e) held 358 rules
# of the kit under 341 keys and 222 names.
test rules-8.1 {the kit resolves every layer and keeps all 358 rules} -setup LoadKit -body {
    set count 0
    dict for {key records} [::ectile::rules::all] {
        incr count [llength $records]
    }
    list $count [dict size [::ectile::rules::all]] [llength [::ectile::rules::names]]
} -result {358 341 222}

# The garbled copies below leave no rules behind; the kit is loaded again
# after rules-8.7.
test rules-8.2 {a misspelt layer in M1.b names file, line and layer} -body {
    lassign [GarbledLoad layer ihp-sg13g2-drc.tech \
        {spacing allm1,diffprobe,sealv1 allm1,diffprobe,*obsm1,sealv1} \
        {spacing allm1,diffprobe,sealv1 allm1,difprobe,*obsm1,sealv1}] code message where
    list $code [expr {$message eq "rules: $where spacing: unknown layer \"difprobe\"\
        in layer list \"allm1,difprobe,*obsm1,sealv1\""}]
} -result {1 1}

test rules-8.3 {a misspelt alias in M1.b names file, line and alias} -body {
    lassign [GarbledLoad alias ihp-sg13g2-drc.tech \
        {spacing allm1,diffprobe,sealv1 allm1,diffprobe,*obsm1,sealv1} \
        {spacing alm1,diffprobe,sealv1 allm1,diffprobe,*obsm1,sealv1}] code message where
    list $code [expr {$message eq "rules: $where spacing: unknown layer \"alm1\"\
        in layer list \"alm1,diffprobe,sealv1\""}]
} -result {1 1}

test rules-8.4 {an alias of a misspelt type names the aliases line} -body {
    lassign [GarbledLoad aliasline ihp-sg13g2.tech \
        "allm1\t\t*m1,rm1,iprobe" "allm1\t\t*m1,rm1,iprobes"] code message where
    list $code [expr {$message eq "rules: $where unknown layer \"iprobes\"\
        in layer list \"*m1,rm1,iprobes\""}]
} -result {1 1}

test rules-8.5 {a misspelt templayer in a cif rule names file, line and name} -body {
    lassign [GarbledLoad templayer ihp-sg13g2-drc.tech \
        {cifwidth seal_active 3500} {cifwidth seal_activ 3500}] code message where
    list $code [expr {$message eq "rules: $where cifwidth: \"seal_activ\" is no\
        layer or templayer of cifoutput style drc"}]
} -result {1 1}

test rules-8.6 {a misspelt second templayer of cifspacing fails too} -body {
    lassign [GarbledLoad second ihp-sg13g2-drc.tech \
        {cifspacing non_seal_psd seal_active} {cifspacing non_seal_psd seal_actve}] \
        code message where
    list $code [expr {$message eq "rules: $where cifspacing: \"seal_actve\" is no\
        layer or templayer of cifoutput style drc"}]
} -result {1 1}

test rules-8.7 {a cif rule of value 0 on a misspelt templayer fails} -body {
    lassign [GarbledLoad derived ihp-sg13g2-drc.tech \
        {cifmaxwidth butted_tap_short 0} {cifmaxwidth butted_tap_shrt 0}] code message where
    list $code [expr {$message eq "rules: $where cifmaxwidth: \"butted_tap_shrt\" is no\
        layer or templayer of cifoutput style drc"}]
} -cleanup LoadKit -result {1 1}

test rules-8.8 {aliases, negated lists, planes, stacked contacts and prefixes load} -setup {
    LoadCase layers
} -body {
    list [::ectile::rules::names] [lmap name [::ectile::rules::names] {
            ::ectile::rules::get $name
        }] [dict get [::ectile::rules::record L.b] layers] \
        [dict get [::ectile::rules::record L.e] plane]
} -cleanup LoadKit -result {{L.a L.b L.c L.d L.e L.f L.g L.h L.i} {0.16 0.18 0.1 0.05 0.2 0.2 0.2 0.06 0.17} {~(allm1)/m1 allm1} active}

# Each broken form of a layer list, with the message it must give.  These
# need no kit, which is loaded again after rules-8.25.
foreach {number what from to expected} {
    9 {a prefix of two type names} {width polyc 170} {width pol 170}
        {width: layer "pol" is ambiguous: it begins poly, polycont in layer list "pol"}
    10 {* of an alias of several types} {*gate/a} {*allm1/a}
        {spacing: "allm1" stands for several types, so "*allm1" names none in layer list "*allm1/a"}
    11 {an unmatched parenthesis} {~(allm1)/m1} {~(allm1/m1}
        {spacing: unmatched parenthesis in layer list "~(allm1/m1"}
    12 {text after a closing parenthesis} {~(allm1)/m1} {~(allm1)m1}
        {spacing: "m" after a closing parenthesis in layer list "~(allm1)m1"}
    13 {empty parentheses} {(ndc,pc)/m1} {()/m1}
        {spacing: empty parentheses in layer list "()/m1"}
    14 {a missing name} {(ndc,pc)/m1} {(,pc)/m1}
        {spacing: a layer name is missing in layer list "(,pc)/m1"}
    15 {an unknown plane} {v1/m2} {v1/m4}
        {surround: unknown plane "m4" in layer list "v1/m4"}
    16 {a plane that holds none of the types} {v1/m2} {v2/a}
        {surround: no type before /a lies on plane active in layer list "v2/a"}
    17 {a misspelt plane after the message} {(L.e)" active} {(L.e)" actve}
        {edge4way: unknown plane "actve"}
    18 {a stacked contact Magic does not make} {pc+v1/m1} {ndc+pc/m1}
        {width: unknown layer "ndc+pc" in layer list "ndc+pc/m1"}
} {
    test rules-8.$number "$what stops the load" -body {
        lassign [GarbledCase layers form-$number $from $to] code message where
        list $code [expr {$message eq "rules: $where $expected"}] $message
    } -match glob -result {1 1 *}
}

foreach {number what from to expected} {
    19 {a types line on an unknown plane} {metal3 metal3,m3} {metal4 metal3,m3}
        {unknown plane "metal4"}
    20 {a type defined twice} {metal3 metal3,m3} {metal3 metal3,m2}
        {"m2" is defined twice}
    21 {a contact on a misspelt residue} {via2 metal2 metal3} {via2 metal2 metl3}
        {unknown layer "metl3"}
    22 {an alias that shadows a type} {gate poly} {poly ndiff}
        {alias "poly" shadows a type of that name}
    23 {stackable on contacts that share no plane} {stackable pc} {stackable pc via2 pv2}
        {contact types polycont and via2 do not stack}
    24 {* in an alias of the types section} "\nend\n\ncontact"
        "\n  alias top *metal3\nend\n\ncontact"
        {an alias of the types section cannot use *}
} {
    test rules-8.$number "$what stops the load" -body {
        lassign [GarbledCase layers names-$number $from $to] code message where
        list $code [expr {$message eq "rules: $where $expected"}] $message
    } -match glob -result {1 1 *}
}

test rules-8.25 {a tech file without types stops the load} -body {
    lassign [GarbledCase layers notypes "\ntypes\n" "\nkinds\n"] code message
    list $code [string match "rules: *notypes/layers.tech: no types section,\
        so no layer name resolves" $message]
} -cleanup LoadKit -result {1 1}

# KLAYOUT DECK
# Every name both files hold is compared; the deck's Mn and Vn stand for
# Metal2-5 and Via2-4.  Each difference stays a failing test, listed in
# tests/misses.txt with its reason.

# A reader for the deck's flat {"drc_rules": {"key": value, ...}} object;
# anything else is an error.
proc ReadDeck {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set quoted {"((?:[^"\\]|\\.)*)"}
    set number {(-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?)}
    set opening [format {^\s*\{\s*%s\s*:\s*\{} $quoted]
    set entry [format {^\s*%s\s*:\s*(?:%s|%s)\s*([,\}])} $quoted $number $quoted]
    set closing {^\s*\}\s*$}
    if {![regexp $opening $text head key] || $key ne "drc_rules"} {
        error "$path does not open with the drc_rules object"
    }
    set rest [string range $text [string length $head] end]
    set deck [dict create]
    while {1} {
        if {![regexp $entry $rest all key value words separator]} {
            error "$path: cannot read the rule list at \"[string range $rest 0 40]\""
        }
        if {[dict exists $deck $key]} {
            error "$path: $key appears twice"
        }
        dict set deck $key [expr {$value ne "" ? $value : $words}]
        set rest [string range $rest [string length $all] end]
        if {$separator ne ","} {
            break
        }
    }
    if {![regexp $closing $rest]} {
        error "$path: text after the rule list"
    }
    return $deck
}

# The kit's value for NAME: its one value, or with INDEX the value of its
# INDEX-th record that holds one.
proc KitValue {name {index 0}} {
    LoadKit
    set valued {}
    set reasons {}
    dict for {key records} [::ectile::rules::all] {
        foreach record $records {
            if {[dict get $record name] ne $name} {
                continue
            }
            if {[dict get $record value_um] ne ""} {
                lappend valued $record
            } else {
                lappend reasons "[dict get $record kind]: [dict get $record source]"
            }
        }
    }
    if {$index > 0} {
        set valued [lsort -integer -index 1 [lmap record $valued {
            list [dict get $record value_um] [dict get $record line]}]]
        return [lindex $valued $index-1 0]
    }
    if {[llength $valued] == 0} {
        return "no value ([join $reasons {; }])"
    }
    return [dict get [lindex $valued 0] value_um]
}

set shared 0
set deckError ""
if {[catch {
    LoadKit
    set deck [ReadDeck [Deck]]
    set lower [dict create]
    set byname [dict create]
    dict for {key records} [::ectile::rules::all] {
        foreach record $records {
            set name [dict get $record name]
            dict set lower [string tolower $name] $name
            dict lappend byname $name $record
        }
    }
    set families {Mn {M2 M3 M4 M5} Vn {V2 V3 V4}}
    dict for {key expected} $deck {
        set base [regsub _ $key .]
        set targets [list $base]
        if {[regexp {^(Mn|Vn)\.(.+)$} $base -> family rule]} {
            set targets [lmap level [dict get $families $family] {format %s.%s $level $rule}]
        }
        foreach target $targets {
            if {![dict exists $lower [string tolower $target]]} {
                continue
            }
            incr shared
            set name [dict get $lower [string tolower $target]]
            set records [dict get $byname $name]
            set valued [lmap record $records {
                if {[dict get $record value_um] eq ""} continue
                set record
            }]
            set valued [lsort -command {apply {{a b} {
                expr {[dict get $a line] - [dict get $b line]}}}} $valued]
            set values [lsort -unique [lmap record $valued {dict get $record value_um}]]
            if {[llength $values] <= 1} {
                test rules-json-$name "$name against the deck's $key" \
                    -body [list KitValue $name] -match number -result $expected
                continue
            }
            set index 0
            foreach record $valued {
                incr index
                test rules-json-$name-$index "$name record $index\
                    ([dict get $record kind] [dict get $record layers]) against\
                    the deck's $key" \
                    -body [list KitValue $name $index] -match number -result $expected
            }
        }
    }
} deckError]} {
    set shared 0
}

test rules-json-read {the KLayout deck is read and shares names with Magic} -body {
    if {$deckError ne ""} {
        error $deckError
    }
    expr {$shared > 0}
} -result 1

test rules-json-parser {the deck reader refuses a broken file} -body {
    set path [file join $::scratch broken.json]
    set channel [open $path w]
    puts $channel "{\"drc_rules\": {\"M1_a\": 0.16, \"M1_b\": }}"
    close $channel
    list [catch {ReadDeck $path} message] [string match "*cannot read the rule list*" $message]
} -result {1 1}

# CLEANUP

LoadKit
file delete -force $scratch
cleanupTests
