namespace eval ::ectile::rules {

    # state of the last good load
    variable techfile ""
    variable rules [dict create]
    variable byname [dict create]
    variable cifstyles [dict create]

    # CIF units per micron, by the unit word of a cifoutput scalefactor
    variable cifunits {centimicrons 100 nanometers 1000 angstroms 10000}

    # DRC rule keywords and their parsers
    variable drcparsers {
        width ParseWidth  spacing ParseSpacing  widespacing ParseWidespacing
        surround ParseSurround  overhang ParsePair  extend ParseExtend
        area ParseArea  edge ParseEdge  edge4way ParseEdge
        rect_only ParseRectOnly  exact_overlap ParseExactOverlap
        no_overlap ParseNoOverlap  angles ParseAngles  maxwidth ParseMaxwidth
        off_grid ParseSingle  rectangle ParseRectangle
        cifwidth ParseSingle  cifspacing ParseCifSpacing  cifarea ParseArea
        cifmaxwidth ParseCifMaxwidth
    }

    # Magic's own types and planes, named in every tech file
    variable builtintypes {space checkpaint,CP checksubcell,CS error_p,EP
        error_s,ES error_ps,EPS magnet,mag fence,f rotate,r}
    variable builtinplanes {router designRuleError designRuleCheck mhint
        fhint rhint}
}

# ERRORS

proc ::ectile::rules::Fail {message} {
    return -code error -errorcode {ECTILE RULES} "rules: $message"
}

proc ::ectile::rules::Where {statement} {
    return "[dict get $statement file]:[dict get $statement line]"
}

proc ::ectile::rules::FailAt {statement message} {
    Fail "[Where $statement]: $message"
}

# READING
# Magic's tokenizer: a line whose first non-blank is # is a comment, also
# inside a continuation; a trailing backslash joins the next line with
# nothing put between; a word that opens with a quote runs to the next
# quote or to the end of the line; a backslash takes the next character.

proc ::ectile::rules::Tokenize {text} {
    # plain words, the common case
    if {[string first "\"" $text] < 0 && [string first "\\" $text] < 0} {
        set words [regexp -all -inline {\S+} $text]
        return [list $words [lrepeat [llength $words] 0]]
    }
    # words, then a quoted word opening at a word start
    set at [string first "\"" $text]
    if {[string first "\\" $text] < 0 &&
        ($at == 0 || [string is space [string index $text $at-1]])} {
        set words [regexp -all -inline {\S+} [string range $text 0 $at-1]]
        set quoted [lrepeat [llength $words] 0]
        set close [string first "\"" $text $at+1]
        if {$close < 0} {
            lappend words [string range $text $at+1 end]
            lappend quoted 2
            return [list $words $quoted]
        }
        lappend words [string range $text $at+1 $close-1]
        lappend quoted 1
        lassign [Tokenize [string range $text $close+1 end]] more flags
        return [list [concat $words $more] [concat $quoted $flags]]
    }
    set words {}
    set quoted {}
    foreach {- open body close bare} [regexp -all -inline \
            {(")((?:[^"\\]|\\.)*)("?)|((?:[^\s\\"]|\\.)(?:[^\s\\]|\\.)*)} $text] {
        if {$open ne ""} {
            set word $body
            # 1 quoted, 2 quote never closed
            lappend quoted [expr {$close eq "" ? 2 : 1}]
        } else {
            set word $bare
            lappend quoted 0
        }
        lappend words [regsub -all {\\(.)} $word {\1}]
    }
    return [list $words $quoted]
}

proc ::ectile::rules::ReadFile {path depth} {
    if {$depth > 8} {
        Fail "$path: include statements nest deeper than 8 files"
    }
    if {![file isfile $path]} {
        Fail "tech file $path does not exist"
    }
    if {[catch {open $path r} channel]} {
        Fail "cannot read tech file $path: $channel"
    }
    set lines [split [read $channel] \n]
    close $channel
    set statements {}
    set count [llength $lines]
    for {set i 0} {$i < $count} {incr i} {
        set text [lindex $lines $i]
        if {[regexp {^\s*#} $text]} {
            continue
        }
        set first [expr {$i + 1}]
        while {[string index $text end] eq "\\"} {
            set text [string range $text 0 end-1]
            incr i
            while {$i < $count && [regexp {^\s*#} [lindex $lines $i]]} {
                incr i
            }
            if {$i >= $count} {
                break
            }
            append text [lindex $lines $i]
        }
        lassign [Tokenize $text] words quoted
        if {[llength $words] == 0} {
            continue
        }
        set statement [dict create file $path line $first \
            words $words quoted $quoted]
        if {[lindex $words 0] eq "include" && [llength $words] > 1} {
            lappend statements {*}[ReadFile \
                [FindInclude $statement [lindex $words 1]] [expr {$depth + 1}]]
            continue
        }
        lappend statements $statement
    }
    # mark the end of each file for the section check
    lappend statements [dict create file $path line $count words {} \
        quoted {} eof 1]
    return $statements
}

# An include names a file beside the including one; Magic adds .tech.
proc ::ectile::rules::FindInclude {statement name} {
    set directory [file dirname [dict get $statement file]]
    set candidates {}
    if {[file extension $name] ne ".tech"} {
        lappend candidates [file join $directory $name.tech]
    }
    lappend candidates [file join $directory $name]
    foreach path $candidates {
        if {[file isfile $path]} {
            return $path
        }
    }
    FailAt $statement "include $name: no such file beside [file tail \
        [dict get $statement file]]"
}

# A section starts with a line holding only its name and stops at end,
# in the file that opened it.
proc ::ectile::rules::Sections {statements} {
    set sections [dict create]
    set current ""
    foreach statement $statements {
        if {[dict exists $statement eof]} {
            if {$current ne "" &&
                [dict get $opening file] eq [dict get $statement file]} {
                FailAt $opening "section $current has no end"
            }
            continue
        }
        set words [dict get $statement words]
        if {$current eq ""} {
            if {[llength $words] != 1} {
                FailAt $statement "\"[join $words]\" stands outside any section"
            }
            set current [lindex $words 0]
            set opening $statement
            if {![dict exists $sections $current]} {
                dict set sections $current {}
            }
            continue
        }
        if {[llength $words] == 1 && [lindex $words 0] eq "end"} {
            set current ""
            continue
        }
        dict lappend sections $current $statement
    }
    return $sections
}

# NUMBERS

proc ::ectile::rules::IsInteger {text} {
    return [regexp {^-?[0-9]+$} $text]
}

proc ::ectile::rules::IsNumber {text} {
    return [regexp {^-?([0-9]+\.?[0-9]*|\.[0-9]+)$} $text]
}

# Round off the binary noise of a unit change and print whole numbers
# without a decimal point.
proc ::ectile::rules::Clean {value} {
    set value [expr {round($value * 1e9) / 1e9}]
    if {$value == floor($value) && abs($value) < 1e15} {
        return [expr {wide($value)}]
    }
    return $value
}

proc ::ectile::rules::Scale {raw factor} {
    return [Clean [expr {$raw * $factor}]]
}

# CIFOUTPUT

proc ::ectile::rules::ParseCifout {statements} {
    variable cifunits
    set styles [dict create]
    set style ""
    set block {}
    foreach statement $statements {
        set words [dict get $statement words]
        set op [lindex $words 0]
        set arguments [lrange $words 1 end]
        if {$op eq "style"} {
            if {$block ne ""} {
                dict set styles $style [AddBlock [dict get $styles $style] $block]
                set block {}
            }
            set style [lindex $arguments 0]
            set variants {}
            if {[llength $arguments] == 3 &&
                [string match variant* [lindex $arguments 1]]} {
                set variants [split [lindex $arguments 2] ,]
            } elseif {[llength $arguments] != 1} {
                FailAt $statement "style needs a name and may list variants"
            }
            dict set styles $style [dict create name $style scale "" \
                units "" gridlimit "" variants $variants \
                active $variants layers [dict create] order {}]
            continue
        }
        if {$style eq ""} {
            FailAt $statement "cifoutput statement \"$op\" before any style"
        }
        switch -- $op {
            scalefactor {
                if {[llength $arguments] < 1 || [llength $arguments] > 3 ||
                    ![IsNumber [lindex $arguments 0]] ||
                    [lindex $arguments 0] <= 0} {
                    FailAt $statement "scalefactor needs a positive number"
                }
                set unit centimicrons
                set last [lindex $arguments end]
                if {[llength $arguments] > 1 && ![IsNumber $last]} {
                    if {[string match nanom* $last]} {
                        set unit nanometers
                    } elseif {[string match angstr* $last]} {
                        set unit angstroms
                    } else {
                        FailAt $statement "scalefactor unit \"$last\" is unknown"
                    }
                }
                dict set styles $style scale [lindex $arguments 0]
                dict set styles $style units [dict get $cifunits $unit]
                continue
            }
            gridlimit {
                if {[llength $arguments] != 1 || ![IsInteger $arguments]} {
                    FailAt $statement "gridlimit needs a whole number"
                }
                dict set styles $style gridlimit [lindex $arguments 0]
                continue
            }
            options - units - stepsize {
                continue
            }
            variants - variant {
                if {[llength $arguments] != 1} {
                    FailAt $statement "variants needs one comma-separated list"
                }
                set listed [split [lindex $arguments 0] ,]
                if {"*" in $listed} {
                    set listed [dict get $styles $style variants]
                }
                dict set styles $style active $listed
                continue
            }
            render {
                # 3D view settings, not geometry
                if {[llength $arguments] != 4} {
                    FailAt $statement "render needs layer, style, height, thickness"
                }
                continue
            }
            layer - templayer - labellayer {
                if {$block ne ""} {
                    dict set styles $style [AddBlock [dict get $styles $style] $block]
                }
                if {[llength $arguments] < 1 || [llength $arguments] > 2} {
                    FailAt $statement "$op needs a name and may list types"
                }
                if {[dict get $styles $style units] eq ""} {
                    FailAt $statement "$op [lindex $arguments 0] comes before\
                        the scalefactor of style $style"
                }
                set ops {}
                if {[llength $arguments] == 2} {
                    lappend ops [list or [lindex $arguments 1]]
                }
                set block [dict create kind $op name [lindex $arguments 0] \
                    file [dict get $statement file] \
                    line [dict get $statement line] \
                    variants [dict get $styles $style active] ops $ops]
                continue
            }
        }
        if {$block eq ""} {
            FailAt $statement "cifoutput operation \"$op\" outside a layer"
        }
        switch -- $op {
            calma - gds {
                if {[llength $arguments] != 2 || ![IsInteger [lindex $arguments 0]] ||
                    ![IsInteger [lindex $arguments 1]]} {
                    FailAt $statement "$op needs a layer and a data type number"
                }
                continue
            }
            labels {
                if {[llength $arguments] < 1 || [llength $arguments] > 2} {
                    FailAt $statement "labels needs types and may give one option"
                }
                continue
            }
        }
        CheckCifOp $statement $op $arguments
        dict lappend block ops [list $op {*}$arguments]
    }
    if {$block ne ""} {
        dict set styles $style [AddBlock [dict get $styles $style] $block]
    }
    return $styles
}

proc ::ectile::rules::AddBlock {style block} {
    set layer [dict get $block name]
    if {![dict exists $style layers $layer]} {
        dict lappend style order $layer
        dict set style layers $layer {}
    }
    dict set style layers $layer [concat [dict get $style layers $layer] \
        [list $block]]
    return $style
}

# Argument kinds: L layers, D distance, A area, N count, W word.
proc ::ectile::rules::CheckCifOp {statement op arguments} {
    set count [llength $arguments]
    switch -- $op {
        and - and-not - or - overlapping - nonoverlapping -
        interacting - noninteracting {
            set shapes {{L}}
        }
        grow - grow-min - grow-grid - shrink - min-width {
            set shapes {{D}}
        }
        close {
            set shapes {{} {A}}
        }
        bloat-all {
            set shapes {{L L} {L L D}}
        }
        bloat-or - bloat-min - bloat-max {
            if {$count < 3 || $count % 2 == 0} {
                FailAt $statement "$op needs types and then pairs of types and distance"
            }
            set shape {L}
            for {set i 1} {$i < $count} {incr i 2} {
                lappend shape L D
            }
            set shapes [list $shape]
        }
        squares {
            set shapes {{D} {D D D}}
        }
        squares-grid {
            set shapes {{D D D} {D D D D} {D D D D D}}
        }
        slots {
            set shapes {{D D D} {D D D D} {D D D D D D} {D D D D D D D}
                {D D D D D D D D}}
        }
        bridge {
            set shapes {{D D}}
        }
        bridge-lim {
            set shapes {{D D L}}
        }
        bbox - maxrect - orthogonal {
            set shapes {{} {W}}
        }
        boundary - endrepeat {
            set shapes {{}}
        }
        mask-hints {
            set shapes {{W}}
        }
        net {
            set shapes {{W L}}
        }
        repeat {
            set shapes {{N}}
        }
        default {
            FailAt $statement "unknown cifoutput operation \"$op\""
        }
    }
    foreach shape $shapes {
        if {[llength $shape] == $count} {
            foreach kind $shape value $arguments {
                if {$kind in {D A N} && ![IsInteger $value]} {
                    FailAt $statement "$op: \"$value\" is not a whole number"
                }
            }
            return
        }
    }
    FailAt $statement "$op has [llength $arguments] arguments, which it does not take"
}

# Distances of one operation in um (areas in um^2).
proc ::ectile::rules::ConvertOp {op units} {
    set arguments [lassign $op name]
    set factor [expr {1.0 / $units}]
    set converted {}
    switch -- $name {
        grow - grow-min - grow-grid - shrink - min-width - squares -
        squares-grid - slots - bridge {
            foreach value $arguments {
                lappend converted [Scale $value $factor]
            }
        }
        bridge-lim {
            lassign $arguments distance width types
            set converted [list [Scale $distance $factor] [Scale $width $factor] $types]
        }
        close {
            foreach value $arguments {
                lappend converted [Scale $value [expr {$factor * $factor}]]
            }
        }
        bloat-all {
            set converted [lrange $arguments 0 1]
            if {[llength $arguments] == 3} {
                lappend converted [Scale [lindex $arguments 2] $factor]
            }
        }
        bloat-or - bloat-min - bloat-max {
            set converted [list [lindex $arguments 0]]
            foreach {types value} [lrange $arguments 1 end] {
                lappend converted $types [Scale $value $factor]
            }
        }
        default {
            set converted $arguments
        }
    }
    return [list $name {*}$converted]
}

# LAYER NAMES
# Magic keeps type and plane names in sorted tables and takes a name, or
# a prefix that starts exactly one name, as the type or plane it begins.
# Names of several types (aliases) are matched whole.  Every layer list of
# a drc statement resolves against these tables or stops the load.

proc ::ectile::rules::LayerNames {sections path} {
    variable builtintypes
    variable builtinplanes
    set names [dict create typenames [dict create] planenames [dict create] \
        plane [dict create] short [dict create] user {} contacts [dict create] \
        stacked [dict create] aliases [dict create] onplane [dict create] \
        residueof [dict create] stacks [dict create]]
    foreach group $builtinplanes {
        AddNames names planenames $group "" [lindex [split $group ,] 0]
    }
    foreach group $builtintypes {
        set type [lindex [split $group ,] 0]
        AddNames names typenames $group "" $type
        dict set names plane $type ""
    }
    set planes {}
    foreach statement [SectionOf $sections planes] {
        set words [dict get $statement words]
        if {[llength $words] != 1} {
            FailAt $statement "a planes line holds one comma-separated list of names"
        }
        set plane [lindex [split [lindex $words 0] ,] 0]
        AddNames names planenames [lindex $words 0] $statement $plane
        lappend planes $plane
        dict set names onplane $plane space
    }
    if {[llength $planes] == 0} {
        Fail "$path: no planes section, so no layer name resolves"
    }
    foreach statement [SectionOf $sections types] {
        set words [dict get $statement words]
        if {[lindex $words 0] eq "alias"} {
            # contacts come later, so Magic refuses * here
            if {[string first * [lindex $words 2]] >= 0} {
                FailAt $statement "an alias of the types section cannot use *"
            }
            AddAlias names $statement [lrange $words 1 end]
            continue
        }
        if {[llength $words] != 2} {
            FailAt $statement "a types line holds a plane and one comma-separated list of names"
        }
        lassign $words plane group
        set plane [PlaneOf $names $statement [string trimleft $plane -]]
        set type [lindex [split $group ,] 0]
        AddNames names typenames $group $statement $type
        dict set names plane $type $plane
        dict lappend names user $type
        OnPlane names $plane $type
    }
    if {[llength [dict get $names user]] == 0} {
        Fail "$path: no types section, so no layer name resolves"
    }
    foreach statement [concat [SectionOf $sections contact] [SectionOf $sections images]] {
        AddContact names $statement
    }
    foreach statement [SectionOf $sections aliases] {
        AddAlias names $statement [dict get $statement words]
    }
    return $names
}

proc ::ectile::rules::OnPlane {namesName plane type} {
    upvar 1 $namesName names
    dict set names onplane $plane [linsert [dict get $names onplane $plane] end $type]
}

proc ::ectile::rules::Held {names table key} {
    if {[dict exists $names $table $key]} {
        return [dict get $names $table $key]
    }
    return {}
}

proc ::ectile::rules::SectionOf {sections name} {
    if {[dict exists $sections $name]} {
        return [dict get $sections $name]
    }
    return {}
}

# Add a comma-separated group of names for one type or plane; the shortest
# name, first among equals, is the one stacked contacts are named after.
proc ::ectile::rules::AddNames {namesName table group statement value} {
    upvar 1 $namesName names
    set shortest ""
    foreach name [split $group ,] {
        if {$name eq ""} {
            continue
        }
        if {[dict exists $names $table $name]} {
            FailAt $statement "\"$name\" is defined twice"
        }
        dict set names $table $name $value
        if {$shortest eq "" || [string length $name] < [string length $shortest]} {
            set shortest $name
        }
    }
    if {$table eq "typenames" && ![dict exists $names short $value]} {
        dict set names short $value $shortest
    }
}

# A name, or a prefix that starts exactly one name, of TABLE.
proc ::ectile::rules::Lookup {names table name} {
    if {[dict exists $names $table $name]} {
        return [list found [dict get $names $table $name]]
    }
    set matches {}
    if {$name ne ""} {
        set matches [lsearch -all -inline -glob [dict keys [dict get $names $table]] \
            "[string map {* \\* ? \\? [ \\[ ] \\] \\ \\\\} $name]*"]
    }
    if {[llength $matches] == 1} {
        return [list found [dict get $names $table [lindex $matches 0]]]
    }
    if {[llength $matches] > 1} {
        return [list ambiguous [lsort $matches]]
    }
    return [list unknown {}]
}

proc ::ectile::rules::PlaneOf {names statement name} {
    lassign [Lookup $names planenames $name] status value
    switch -- $status {
        found {
            if {[dict exists $names onplane $value]} {
                return $value
            }
            FailAt $statement "plane \"$name\" holds no layout"
        }
        ambiguous {
            FailAt $statement "plane \"$name\" is ambiguous: it begins [join $value {, }]"
        }
    }
    FailAt $statement "unknown plane \"$name\""
}

# One type for NAME, as Magic's DBTechNameType: a type name or prefix, or
# an alias that holds one user type; a /plane suffix must carry the type.
proc ::ectile::rules::TypeOf {names name} {
    set plane ""
    set slash [string first / $name]
    if {$slash >= 0} {
        set plane [string range $name $slash+1 end]
        set name [string range $name 0 $slash-1]
    }
    lassign [Lookup $names typenames $name] status value
    if {$status ne "found" && [dict exists $names aliases $name]} {
        set held [lmap type [dict get $names aliases $name] {
            if {$type ni [dict get $names user]} continue
            set type
        }]
        if {[llength $held] == 1} {
            lassign [list found [lindex $held 0]] status value
        } elseif {[llength $held] > 1} {
            lassign [list several $held] status value
        }
    }
    if {$status eq "found" && $plane ne ""} {
        lassign [Lookup $names planenames $plane] found home
        if {$found ne "found" || ![dict exists $names onplane $home] ||
            $value ni [dict get $names onplane $home]} {
            return [list unknown {}]
        }
    }
    return [list $status $value]
}

proc ::ectile::rules::TypeNamed {names statement name} {
    lassign [TypeOf $names $name] status value
    switch -- $status {
        found {
            return $value
        }
        ambiguous {
            FailAt $statement "layer \"$name\" is ambiguous: it begins [join $value {, }]"
        }
        several {
            FailAt $statement "\"$name\" stands for several types where one is needed"
        }
    }
    FailAt $statement "unknown layer \"$name\""
}

# A contact line names the contact and its residues, after the word
# contact or device if it likes; a stackable line stacks contacts.
proc ::ectile::rules::AddContact {namesName statement} {
    upvar 1 $namesName names
    set words [dict get $statement words]
    if {[lindex $words 0] eq "stackable"} {
        AddStackable names $statement [lrange $words 1 end]
        return
    }
    lassign [TypeOf $names [lindex $words 0]] status
    if {$status ne "found" && [lindex $words 0] in {contact device}} {
        set words [lrange $words 1 end]
    }
    set contact [TypeNamed $names $statement [lindex $words 0]]
    if {[llength $words] < 3} {
        FailAt $statement "contact $contact needs residues on two planes at least"
    }
    set residues {}
    set planes {}
    foreach name [lrange $words 1 end] {
        set residue [TypeNamed $names $statement $name]
        if {[dict exists $names contacts $residue]} {
            FailAt $statement "residue $name of $contact is a contact itself"
        }
        set plane [dict get $names plane $residue]
        if {$plane eq "" || $plane in $planes} {
            FailAt $statement "residues of $contact must lie on different planes"
        }
        lappend residues $residue
        lappend planes $plane
    }
    if {[dict get $names plane $contact] ni $planes} {
        FailAt $statement "contact $contact has no residue on its own plane"
    }
    dict set names contacts $contact $residues
    foreach residue $residues {
        dict set names residueof $residue [concat [Held $names residueof $residue] \
            [list $contact]]
    }
    foreach plane $planes {
        if {$contact ni [dict get $names onplane $plane]} {
            OnPlane names $plane $contact
        }
    }
}

# stackable alone stacks every pair of contacts; stackable a stacks a with
# each contact; stackable a b ?name? c ?name? names each stacked type.
proc ::ectile::rules::AddStackable {namesName statement arguments} {
    upvar 1 $namesName names
    set contacts [dict keys [dict get $names contacts]]
    if {[llength $arguments] == 0} {
        for {set m 0} {$m < [llength $contacts]} {incr m} {
            foreach other [lrange $contacts $m+1 end] {
                Stack names $statement [lindex $contacts $m] $other
            }
        }
        return
    }
    set first [TypeNamed $names $statement [lindex $arguments 0]]
    if {[llength $arguments] == 1} {
        foreach other $contacts {
            if {$other ne $first} {
                Stack names $statement $first $other
            }
        }
        return
    }
    set last ""
    foreach name [lrange $arguments 1 end] {
        lassign [TypeOf $names $name] status value
        if {$status eq "found"} {
            set last [Stack names $statement $first $value]
            if {$last eq ""} {
                FailAt $statement "contact types $first and $value do not stack"
            }
        } elseif {$last ne ""} {
            AddNames names typenames $name $statement $last
            set last ""
        } else {
            TypeNamed $names $statement $name
        }
    }
}

# A stacked type joins two contacts that share one residue and one plane.
proc ::ectile::rules::Stack {namesName statement one two} {
    upvar 1 $namesName names
    if {![dict exists $names contacts $one] || ![dict exists $names contacts $two]} {
        return ""
    }
    set residues [concat [dict get $names contacts $one] [dict get $names contacts $two]]
    set shared [lmap residue [dict get $names contacts $one] {
        if {$residue ni [dict get $names contacts $two]} continue
        set residue
    }]
    set planes [lmap residue [dict get $names contacts $one] {
        dict get $names plane $residue
    }]
    set common [lmap residue [dict get $names contacts $two] {
        if {[dict get $names plane $residue] ni $planes} continue
        set residue
    }]
    if {[llength $shared] == 0 || [llength $common] > 1} {
        return ""
    }
    set union [lsort -unique $residues]
    dict for {contact held} [dict get $names contacts] {
        if {[lsort $held] eq $union} {
            return ""
        }
    }
    dict for {stacked pair} [dict get $names stacked] {
        if {[lsort $pair] eq [lsort [list $one $two]]} {
            return ""
        }
    }
    set name "[dict get $names short $one]+[dict get $names short $two]"
    AddNames names typenames $name $statement $name
    dict set names plane $name [dict get $names plane [lindex $shared 0]]
    dict set names stacked $name [list $one $two]
    foreach contact [list $one $two] {
        dict set names stacks $contact [concat [Held $names stacks $contact] [list $name]]
    }
    foreach residue $union {
        set plane [dict get $names plane $residue]
        if {$name ni [dict get $names onplane $plane]} {
            OnPlane names $plane $name
        }
    }
    return $name
}

# An alias of one type becomes a name of that type; an alias of several
# is matched whole.
proc ::ectile::rules::AddAlias {namesName statement words} {
    upvar 1 $namesName names
    if {[llength $words] != 2} {
        FailAt $statement "an alias needs a name and one layer list"
    }
    lassign $words alias field
    if {[dict exists $names typenames $alias]} {
        FailAt $statement "alias \"$alias\" shadows a type of that name"
    }
    if {[dict exists $names aliases $alias]} {
        FailAt $statement "alias \"$alias\" is defined twice"
    }
    set mask [Mask $names $statement $field]
    lassign [TypeOf $names $field] status type
    if {$status eq "found" && $mask eq [list $type]} {
        AddNames names typenames $alias $statement $type
        return
    }
    dict set names aliases $alias $mask
}

# The types of one layer list, as Magic's DBTechNameMask: names joined by
# commas, *type for a type and the contacts it is a residue of, ~ for all
# but, parentheses for grouping, /plane to keep what lies on a plane, 0
# for none.  Stacked contacts of any type in the list come with it.
proc ::ectile::rules::Mask {names statement field {label ""}} {
    if {[catch {MaskOf $names $field} mask options]} {
        if {[dict get $options -errorcode] ne {ECTILE LAYER}} {
            return -options $options $mask
        }
        FailAt $statement "$label$mask in layer list \"$field\""
    }
    return $mask
}

proc ::ectile::rules::MaskOf {names text} {
    set mask [dict create]
    set at 0
    set end [string length $text]
    while {$at < $end} {
        set allBut [expr {[string index $text $at] eq "~"}]
        if {$allBut} {
            incr at
        }
        if {[string index $text $at] eq "("} {
            set depth 0
            for {set close [expr {$at + 1}]} {$close < $end} {incr close} {
                set c [string index $text $close]
                if {$c eq "("} {
                    incr depth
                } elseif {$c eq ")" && [incr depth -1] < 0} {
                    break
                }
            }
            if {$close >= $end} {
                throw {ECTILE LAYER} "unmatched parenthesis"
            }
            set inner [string range $text $at+1 $close-1]
            if {[string trim $inner ,] eq ""} {
                throw {ECTILE LAYER} "empty parentheses"
            }
            set part [MaskOf $names $inner]
            set at [expr {$close + 1}]
            if {$at < $end && [string index $text $at] ni {/ ,}} {
                throw {ECTILE LAYER} "\"[string index $text $at]\" after a closing parenthesis"
            }
        } else {
            regexp -start $at {\A[^/,]*} $text name
            if {$name eq ""} {
                throw {ECTILE LAYER} "a layer name is missing"
            }
            incr at [string length $name]
            set part [NameMask $names $name]
        }
        if {$allBut} {
            set part [Keep [AllTypes $names] $part 0]
        }
        if {[string index $text $at] eq "/"} {
            regexp -start [expr {$at + 1}] {\A[^,]*} $text plane
            incr at [expr {[string length $plane] + 1}]
            lassign [Lookup $names planenames $plane] status home
            if {$status ne "found" || ![dict exists $names onplane $home]} {
                throw {ECTILE LAYER} [expr {$status eq "ambiguous" ?
                    "plane \"$plane\" is ambiguous: it begins [join $home {, }]" :
                    "unknown plane \"$plane\""}]
            }
            set part [Keep $part [dict get $names onplane $home] 1]
            if {[llength $part] == 0} {
                throw {ECTILE LAYER} "no type before /$plane lies on plane $home"
            }
        }
        foreach type $part {
            dict set mask $type 1
        }
        while {[string index $text $at] eq ","} {
            incr at
        }
    }
    return [dict keys $mask]
}

# The types of LIST that are (1) or are not (0) in SET.
proc ::ectile::rules::Keep {list set wanted} {
    set members [dict create]
    foreach type $set {
        dict set members $type 1
    }
    return [lmap type $list {
        if {[dict exists $members $type] != $wanted} continue
        set type
    }]
}

proc ::ectile::rules::NameMask {names name} {
    if {$name eq "0"} {
        return {}
    }
    if {[dict exists $names aliases $name]} {
        return [dict get $names aliases $name]
    }
    set residues 0
    set bare $name
    if {[string index $name 0] eq "*"} {
        set residues 1
        set bare [string range $name 1 end]
    }
    lassign [TypeOf $names $bare] status type
    switch -- $status {
        ambiguous {
            throw {ECTILE LAYER} "layer \"$name\" is ambiguous: it begins [join $type {, }]"
        }
        several {
            throw {ECTILE LAYER} "\"$bare\" stands for several types, so \"$name\" names none"
        }
        unknown {
            throw {ECTILE LAYER} "unknown layer \"$name\""
        }
    }
    set mask [list $type]
    if {$residues && [dict exists $names residueof $type]} {
        lappend mask {*}[dict get $names residueof $type]
    }
    foreach contact $mask {
        if {[dict exists $names stacks $contact]} {
            foreach stacked [dict get $names stacks $contact] {
                if {$stacked ni $mask} {
                    lappend mask $stacked
                }
            }
        }
    }
    return $mask
}

proc ::ectile::rules::AllTypes {names} {
    return [lsort -unique [dict values [dict get $names typenames]]]
}

# Each layer list of a drc statement resolves against the layer names;
# each layer of a cif rule is a layer or templayer of the drc cifstyle,
# spelt whole.
proc ::ectile::rules::Resolve {record names styles resolvedName} {
    upvar 1 $resolvedName resolved
    set statement [dict create file [dict get $record file] line [dict get $record line]]
    set kind [dict get $record kind]
    if {[string match cif* $kind]} {
        set style [dict get $styles [dict get $record cifstyle]]
        foreach layer [dict get $record layers] {
            if {![dict exists $style layers $layer]} {
                FailAt $statement "$kind: \"$layer\" is no layer or templayer of\
                    cifoutput style [dict get $style name]"
            }
        }
        return
    }
    foreach field [dict get $record layers] {
        if {![dict exists $resolved $field]} {
            Mask $names $statement $field "$kind: "
            dict set resolved $field 1
        }
    }
    if {[dict get $record plane] ne ""} {
        lassign [Lookup $names planenames [dict get $record plane]] status plane
        if {$status ne "found" || ![dict exists $names onplane $plane]} {
            FailAt $statement "$kind: unknown plane \"[dict get $record plane]\""
        }
    }
}

# DRC SECTION

proc ::ectile::rules::ParseDrc {statements} {
    variable drcparsers
    set records {}
    set style ""
    set all {}
    set active {}
    set scale {1 1}
    set cifstyle ""
    foreach statement $statements {
        set words [dict get $statement words]
        set keyword [lindex $words 0]
        set arguments [lrange $words 1 end]
        switch -- $keyword {
            style {
                set style [lindex $arguments 0]
                set all {}
                if {[llength $arguments] == 3 &&
                    [string match variant* [lindex $arguments 1]]} {
                    set all [split [lindex $arguments 2] ,]
                } elseif {[llength $arguments] != 1} {
                    FailAt $statement "style needs a name and may list variants"
                }
                set active $all
                set scale {1 1}
                set cifstyle ""
                continue
            }
            scalefactor {
                if {[llength $arguments] < 1 || [llength $arguments] > 2} {
                    FailAt $statement "scalefactor needs one or two numbers"
                }
                foreach value $arguments {
                    if {![IsNumber $value] || $value <= 0} {
                        FailAt $statement "scalefactor \"$value\" is not a positive number"
                    }
                }
                set scale [list [lindex $arguments 0] [expr {[llength \
                    $arguments] == 2 ? [lindex $arguments 1] : 1}]]
                continue
            }
            cifstyle {
                if {[llength $arguments] != 1} {
                    FailAt $statement "cifstyle needs one style name"
                }
                set cifstyle [lindex $arguments 0]
                continue
            }
            variants - variant {
                if {[llength $arguments] != 1} {
                    FailAt $statement "variants needs one comma-separated list"
                }
                set active [split [lindex $arguments 0] ,]
                if {"*" in $active} {
                    set active $all
                }
                continue
            }
            option - stepsize {
                if {[llength $arguments] < 1} {
                    FailAt $statement "$keyword needs a value"
                }
                continue
            }
        }
        if {![dict exists $drcparsers $keyword]} {
            FailAt $statement "unknown drc keyword \"$keyword\""
        }
        set fields [[dict get $drcparsers $keyword] [Cursor $statement]]
        set record [dict merge [dict create name "" kind $keyword layers {} \
            value "" options {} message "" plane "" note ""] $fields]
        dict set record name [RuleName [dict get $record message]]
        dict set record file [dict get $statement file]
        dict set record line [dict get $statement line]
        dict set record style $style
        dict set record variants $active
        dict set record scale $scale
        dict set record cifstyle $cifstyle
        if {2 in [dict get $statement quoted]} {
            dict set record note "message has no closing quote"
        }
        lappend records $record
    }
    return $records
}

# The rule name is the text in the last parentheses of the message; one
# message in the kit never closes its parenthesis.
proc ::ectile::rules::RuleName {message} {
    if {[regexp {\(([^()]*)\)[^()]*$} $message -> name]} {
        return [string trim $name]
    }
    if {[regexp {\(([^()]*)$} $message -> name]} {
        return [string trim $name]
    }
    return ""
}

# STATEMENT FIELDS
# A cursor walks the words after the keyword.

proc ::ectile::rules::Cursor {statement} {
    return [dict create statement $statement \
        words [lrange [dict get $statement words] 1 end] at 0]
}

proc ::ectile::rules::Left {cursorName} {
    upvar 1 $cursorName cursor
    return [expr {[llength [dict get $cursor words]] - [dict get $cursor at]}]
}

proc ::ectile::rules::Peek {cursorName} {
    upvar 1 $cursorName cursor
    return [lindex [dict get $cursor words] [dict get $cursor at]]
}

proc ::ectile::rules::Take {cursorName what} {
    upvar 1 $cursorName cursor
    set statement [dict get $cursor statement]
    set keyword [lindex [dict get $statement words] 0]
    if {[Left cursor] <= 0} {
        FailAt $statement "$keyword is cut short: it needs $what"
    }
    set word [Peek cursor]
    dict incr cursor at
    switch -- $what {
        layers {
            if {$word eq "" || [regexp {\s|"} $word] ||
                ([IsNumber $word] && $word ne "0")} {
                FailAt $statement "$keyword: \"$word\" is not a layer list"
            }
        }
        number {
            if {![IsInteger $word]} {
                FailAt $statement "$keyword: value \"$word\" is not a number"
            }
        }
    }
    return $word
}

proc ::ectile::rules::TakeWord {cursorName choices} {
    upvar 1 $cursorName cursor
    set statement [dict get $cursor statement]
    set keyword [lindex [dict get $statement words] 0]
    set word [Take cursor "one of [join $choices {, }]"]
    if {$word ni $choices} {
        FailAt $statement "$keyword: \"$word\" is not one of [join $choices {, }]"
    }
    return $word
}

proc ::ectile::rules::TakeOptions {cursorName choices} {
    upvar 1 $cursorName cursor
    set options {}
    while {[Left cursor] > 1 && [Peek cursor] in $choices} {
        lappend options [Peek cursor]
        dict incr cursor at
    }
    return $options
}

proc ::ectile::rules::Finish {cursorName fields} {
    upvar 1 $cursorName cursor
    if {[Left cursor] > 0} {
        set statement [dict get $cursor statement]
        FailAt $statement "[lindex [dict get $statement words] 0] has words\
            past its message: [lrange [dict get $cursor words] \
            [dict get $cursor at] end]"
    }
    return $fields
}

proc ::ectile::rules::ParseWidth {cursor} {
    set layers [Take cursor layers]
    set value [Take cursor number]
    set options [TakeOptions cursor {angles}]
    set message [Take cursor message]
    return [Finish cursor [dict create layers [list $layers] value $value \
        options $options message $message]]
}

proc ::ectile::rules::ParseSpacing {cursor} {
    set layers [list [Take cursor layers] [Take cursor layers]]
    set value [Take cursor number]
    set options [list [TakeWord cursor {touching_ok touching_illegal
        surround_ok corner_ok manhattan_dist}]]
    if {$options eq "corner_ok"} {
        lappend layers [Take cursor layers]
    }
    lappend options {*}[TakeOptions cursor {manhattan_dist}]
    set message [Take cursor message]
    return [Finish cursor [dict create layers $layers value $value \
        options $options message $message]]
}

proc ::ectile::rules::ParseWidespacing {cursor} {
    set first [Take cursor layers]
    set width [Take cursor number]
    set runlength ""
    if {[IsInteger [Peek cursor]]} {
        set runlength [Take cursor number]
    }
    set second [Take cursor layers]
    set value [Take cursor number]
    set options [list [TakeWord cursor {touching_ok touching_illegal surround_ok}]]
    set message [Take cursor message]
    return [Finish cursor [dict create layers [list $first $second] \
        value $value width $width runlength $runlength options $options \
        message $message]]
}

proc ::ectile::rules::ParseSurround {cursor} {
    set layers [list [Take cursor layers] [Take cursor layers]]
    set value [Take cursor number]
    set value2 ""
    if {[IsInteger [Peek cursor]]} {
        set value2 [Take cursor number]
    }
    set options [list [TakeWord cursor {absence_ok absence_illegal directional}]]
    set message [Take cursor message]
    return [Finish cursor [dict create layers $layers value $value \
        value2 $value2 options $options message $message]]
}

proc ::ectile::rules::ParsePair {cursor} {
    set layers [list [Take cursor layers] [Take cursor layers]]
    set value [Take cursor number]
    set message [Take cursor message]
    return [Finish cursor [dict create layers $layers value $value \
        message $message]]
}

proc ::ectile::rules::ParseExtend {cursor} {
    set layers [list [Take cursor layers] [Take cursor layers]]
    set value [Take cursor number]
    set options [TakeOptions cursor {exact_width exclusive}]
    set message [Take cursor message]
    return [Finish cursor [dict create layers $layers value $value \
        options $options message $message]]
}

proc ::ectile::rules::ParseArea {cursor} {
    set layers [Take cursor layers]
    set value [Take cursor number]
    set horizon [Take cursor number]
    set message [Take cursor message]
    return [Finish cursor [dict create layers [list $layers] value $value \
        horizon $horizon message $message]]
}

# edge4way layers1 layers2 distance okTypes cornerTypes cornerDistance
#          ?manhattan_dist? why ?plane?
proc ::ectile::rules::ParseEdge {cursor} {
    set layers [list [Take cursor layers] [Take cursor layers]]
    set value [Take cursor number]
    lappend layers [Take cursor layers] [Take cursor layers]
    set corner [Take cursor number]
    set options [TakeOptions cursor {manhattan_dist}]
    set message [Take cursor message]
    set plane ""
    if {[Left cursor] > 0} {
        set plane [Take cursor layers]
    }
    return [Finish cursor [dict create layers $layers value $value \
        corner $corner options $options message $message plane $plane]]
}

proc ::ectile::rules::ParseRectOnly {cursor} {
    set layers [Take cursor layers]
    set message [Take cursor message]
    return [Finish cursor [dict create layers [list $layers] message $message]]
}

proc ::ectile::rules::ParseExactOverlap {cursor} {
    set layers [Take cursor layers]
    return [Finish cursor [dict create layers [list $layers]]]
}

proc ::ectile::rules::ParseNoOverlap {cursor} {
    set layers [list [Take cursor layers] [Take cursor layers]]
    return [Finish cursor [dict create layers $layers]]
}

proc ::ectile::rules::ParseAngles {cursor} {
    set layers [Take cursor layers]
    set value [Take cursor number]
    if {$value ni {45 90}} {
        FailAt [dict get $cursor statement] "angles must be 45 or 90, not $value"
    }
    set message [Take cursor message]
    return [Finish cursor [dict create layers [list $layers] value $value \
        message $message]]
}

# maxwidth layers width ?bends? ?exclude-types? why
proc ::ectile::rules::ParseMaxwidth {cursor} {
    set layers [list [Take cursor layers]]
    set value [Take cursor number]
    set options [TakeOptions cursor {bend_illegal bend_ok both}]
    if {[Left cursor] > 1} {
        lappend layers [Take cursor layers]
    }
    set message [Take cursor message]
    return [Finish cursor [dict create layers $layers value $value \
        options $options message $message]]
}

proc ::ectile::rules::ParseSingle {cursor} {
    set layers [Take cursor layers]
    set value [Take cursor number]
    set message [Take cursor message]
    return [Finish cursor [dict create layers [list $layers] value $value \
        message $message]]
}

proc ::ectile::rules::ParseRectangle {cursor} {
    set layers [Take cursor layers]
    set value [Take cursor number]
    set options [list [TakeWord cursor {even odd any}]]
    set message [Take cursor message]
    return [Finish cursor [dict create layers [list $layers] value $value \
        options $options message $message]]
}

proc ::ectile::rules::ParseCifSpacing {cursor} {
    set layers [list [Take cursor layers] [Take cursor layers]]
    set value [Take cursor number]
    set options [list [TakeWord cursor {touching_ok touching_illegal}]]
    set message [Take cursor message]
    return [Finish cursor [dict create layers $layers value $value \
        options $options message $message]]
}

proc ::ectile::rules::ParseCifMaxwidth {cursor} {
    set layers [Take cursor layers]
    set value [Take cursor number]
    set options [list [TakeWord cursor {bend_illegal bend_ok}]]
    set message [Take cursor message]
    return [Finish cursor [dict create layers [list $layers] value $value \
        options $options message $message]]
}

# VALUES IN UM
# Magic's lambda is the first cifoutput style's scalefactor in that
# style's CIF units; drc values are lambda / drc scalefactor; cif rules
# count in the CIF units of the drc cifstyle.

proc ::ectile::rules::Convert {record styles} {
    set kind [dict get $record kind]
    set raw [dict get $record value]
    dict set record value_um ""
    dict set record unit ""
    dict set record source "drc"
    if {$raw eq "" || $kind eq "angles"} {
        if {$kind eq "angles"} {
            dict set record unit degrees
        }
        return $record
    }
    if {[string match cif* $kind]} {
        set name [dict get $record cifstyle]
        if {$name eq "" || ![dict exists $styles $name]} {
            Fail "[dict get $record file]:[dict get $record line]: $kind needs\
                cifoutput style \"$name\", which the tech file does not define"
        }
        set style [dict get $styles $name]
        set factor [expr {1.0 / [dict get $style units]}]
        if {$raw == 0} {
            return [Derive $record $styles $style]
        }
    } else {
        set first [lindex [dict values $styles] 0]
        lassign [dict get $record scale] numerator denominator
        set factor [expr {[dict get $first scale] / double([dict get $first units]) \
            * $denominator / double($numerator)}]
    }
    if {$kind in {area cifarea}} {
        set area [Scale $raw [expr {$factor * $factor}]]
        dict set record value_um $area
        dict set record unit um^2
        dict set record area_um2 $area
        dict set record width_um [Scale [dict get $record horizon] $factor]
        return $record
    }
    dict set record value_um [Scale $raw $factor]
    dict set record unit um
    foreach {field key} {width width_um runlength runlength_um
        value2 value2_um corner corner_um} {
        if {[dict exists $record $field] && [dict get $record $field] ne ""} {
            dict set record $key [Scale [dict get $record $field] $factor]
        }
    }
    return $record
}

# CIF RULES WITH VALUE 0
# The distance lies in the cifoutput style that builds the flagged
# layer: the grows, shrinks and bloats of the templayers it is made of,
# with repeat counts.  Every templayer that carries a distance must agree.
# A layer that seeds a bloat-all after an and-not of a grown layer keeps
# only material past the grow, so a check that needs such material passes
# from one grid step past the grow.

proc ::ectile::rules::Derive {record styles style} {
    set flagged [lindex [dict get $record layers] 0]
    set where "cifoutput [dict get $style name]"
    if {![dict exists $style layers $flagged]} {
        return [Unreadable $record "$where has no layer $flagged"]
    }
    if {[catch {Carriers $style $flagged normal 0 {}} carriers options]} {
        if {[dict get $options -errorcode] ne {ECTILE CIF}} {
            return -options $options $carriers
        }
        return [Unreadable $record "$where: $carriers"]
    }
    set units [dict get $style units]
    set grid [GridUm $styles $style]
    set readings {}
    set read {}
    foreach carrier $carriers {
        dict with carrier {
            if {$unit eq "um^2"} {
                set reading [list [Scale $raw [expr {1.0 / $units / $units}]] um^2]
            } elseif {$beyond} {
                if {$grid eq ""} {
                    return [Unreadable $record "$where: templayer $layer needs\
                        the grid, and no cifoutput style gives a gridlimit"]
                }
                set reading [list [Clean [expr {$raw / double($units) + $grid}]] um]
            } else {
                set reading [list [Scale $raw [expr {1.0 / $units}]] um]
            }
        }
        dict set carrier reading $reading
        lappend read $carrier
        lappend readings $reading
    }
    set carriers $read
    set distinct [lsort -unique $readings]
    if {[llength $distinct] == 0} {
        return [Unreadable $record "$where: templayer $flagged and the\
            templayers it uses carry no distance"]
    }
    if {[llength $distinct] > 1} {
        set parts {}
        foreach carrier $carriers {
            lappend parts "[join [dict get $carrier reading]] (templayer\
                [dict get $carrier layer])"
        }
        return [Unreadable $record "$where: the check combines\
            [join [lsort -unique $parts] {, }]"]
    }
    set carrier [lindex $carriers 0]
    lassign [lindex $distinct 0] value unit
    dict set record value_um $value
    dict set record unit $unit
    if {$unit eq "um^2"} {
        dict set record area_um2 $value
    }
    dict set record source "$where: templayer [dict get $carrier layer]"
    if {[dict get $carrier beyond]} {
        dict set record note "[dict get $record note]; the check grows\
            [Scale [dict get $carrier raw] [expr {1.0 / $units}]] um and\
            passes only material past the grow, so one grid step of $grid um\
            is added"
        dict set record note [string trimleft [dict get $record note] "; "]
    }
    return $record
}

proc ::ectile::rules::Unreadable {record reason} {
    dict set record value_um ""
    dict set record unit ""
    dict set record source "not computable: $reason"
    return $record
}

# The manufacturing grid is the gridlimit of the drc cifstyle, or else of
# the first (output) style.
proc ::ectile::rules::GridUm {styles style} {
    foreach candidate [list $style [lindex [dict values $styles] 0]] {
        if {[dict get $candidate gridlimit] ne ""} {
            return [Scale [dict get $candidate gridlimit] \
                [expr {1.0 / [dict get $candidate units]}]]
        }
    }
    return ""
}

# Templayers in a layer field: strip types syntax, keep names the style
# defines.
proc ::ectile::rules::CifNames {style field} {
    set found {}
    foreach part [split [string map {( "" ) "" ~ "" * ""} $field] ,] {
        set part [lindex [split $part /] 0]
        if {[dict exists $style layers $part] && $part ni $found} {
            lappend found $part
        }
    }
    return $found
}

# Each carrier: layer, raw distance in CIF units, unit, beyond flag.
proc ::ectile::rules::Carriers {style layer role parity visiting} {
    if {$layer in $visiting} {
        throw {ECTILE CIF} "templayer $layer is built from itself"
    }
    lappend visiting $layer
    set blocks [dict get $style layers $layer]
    if {[llength $blocks] != 1} {
        throw {ECTILE CIF} "templayer $layer is defined [llength $blocks] times"
    }
    set own 0
    set area 0
    set grows 0
    set shrinks 0
    set multiplier 1
    set stack {}
    set carriers {}
    foreach op [dict get [lindex $blocks 0] ops] {
        set arguments [lassign $op name]
        set references {}
        set negated 0
        set seeds {}
        switch -- $name {
            repeat {
                lappend stack $multiplier
                set multiplier [expr {$multiplier * [lindex $arguments 0]}]
            }
            endrepeat {
                if {[llength $stack] == 0} {
                    throw {ECTILE CIF} "templayer $layer has endrepeat without repeat"
                }
                set multiplier [lindex $stack end]
                set stack [lrange $stack 0 end-1]
            }
            grow - grow-min - grow-grid {
                incr own [expr {$multiplier * [lindex $arguments 0]}]
                set grows 1
            }
            shrink {
                incr own [expr {$multiplier * [lindex $arguments 0]}]
                set shrinks 1
            }
            close {
                if {[llength $arguments] == 0} {
                    throw {ECTILE CIF} "templayer $layer closes holes of any size"
                }
                incr area [lindex $arguments 0]
            }
            bloat-all {
                if {[llength $arguments] == 3} {
                    incr own [expr {$multiplier * [lindex $arguments 2]}]
                    set grows 1
                }
                set seeds [CifNames $style [lindex $arguments 0]]
                set references [CifNames $style [lindex $arguments 1]]
            }
            bloat-or - bloat-min - bloat-max {
                set largest 0
                foreach {types value} [lrange $arguments 1 end] {
                    if {abs($value) > $largest} {
                        set largest [expr {abs($value)}]
                    }
                }
                incr own [expr {$multiplier * $largest}]
                set grows 1
            }
            and - or - overlapping - interacting {
                set references [CifNames $style [lindex $arguments 0]]
            }
            and-not - nonoverlapping - noninteracting {
                set references [CifNames $style [lindex $arguments 0]]
                set negated 1
            }
            bridge - bridge-lim - squares - squares-grid - slots {
                throw {ECTILE CIF} "templayer $layer uses $name"
            }
        }
        foreach reference $seeds {
            lappend carriers {*}[Carriers $style $reference seed $parity $visiting]
        }
        set next [expr {$parity + $negated}]
        foreach reference $references {
            set found [Carriers $style $reference normal $next $visiting]
            if {$role eq "seed" && $name eq "and-not" && $parity % 2 == 1} {
                set marked {}
                foreach carrier $found {
                    dict set carrier beyond 1
                    lappend marked $carrier
                }
                set found $marked
            }
            lappend carriers {*}$found
        }
    }
    if {[llength $stack]} {
        throw {ECTILE CIF} "templayer $layer has repeat without endrepeat"
    }
    if {$grows && $shrinks} {
        throw {ECTILE CIF} "templayer $layer both grows and shrinks"
    }
    if {$own > 0 && $area > 0} {
        throw {ECTILE CIF} "templayer $layer holds both a distance and an area"
    }
    if {$own > 0} {
        set carriers [linsert $carriers 0 [dict create layer $layer raw $own \
            unit um beyond 0]]
    }
    if {$area > 0} {
        set carriers [linsert $carriers 0 [dict create layer $layer raw $area \
            unit um^2 beyond 0]]
    }
    return $carriers
}

# LOADING

proc ::ectile::rules::DefaultTechfile {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        Fail "PDK_ROOT is not set, so the kit's tech file cannot be found"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.tech]
}

proc ::ectile::rules::load {{path ""}} {
    variable techfile
    variable rules
    variable byname
    variable cifstyles
    # A failed load leaves nothing behind, so no rule of an older file
    # can be read as if it were current.
    set techfile ""
    set rules [dict create]
    set byname [dict create]
    set cifstyles [dict create]
    if {$path eq ""} {
        set path [DefaultTechfile]
    }
    set path [file normalize $path]
    set sections [Sections [ReadFile $path 0]]
    if {![dict exists $sections cifoutput]} {
        Fail "$path: no cifoutput section, so the lambda scale is unknown"
    }
    set styles [ParseCifout [dict get $sections cifoutput]]
    if {[dict size $styles] == 0} {
        Fail "$path: the cifoutput section defines no style"
    }
    dict for {name style} $styles {
        if {[dict get $style units] eq ""} {
            Fail "$path: cifoutput style $name has no scalefactor"
        }
    }
    if {![dict exists $sections drc]} {
        Fail "$path: no drc section"
    }
    set names [LayerNames $sections $path]
    set resolved [dict create]
    set newRules [dict create]
    set newNames [dict create]
    foreach record [ParseDrc [dict get $sections drc]] {
        set record [Convert $record $styles]
        Resolve $record $names $styles resolved
        dict unset record scale
        set key [concat [list [dict get $record kind]] [dict get $record layers]]
        dict lappend newRules $key $record
        dict lappend newNames [dict get $record name] $record
    }
    if {[dict size $newRules] == 0} {
        Fail "$path: the drc section holds no rule"
    }
    set techfile $path
    set rules $newRules
    set byname $newNames
    set cifstyles $styles
    return
}

# LOOKUP

proc ::ectile::rules::Loaded {} {
    variable techfile
    if {$techfile eq ""} {
        Fail "no tech file is loaded; call ::ectile::rules::load first"
    }
}

proc ::ectile::rules::Describe {record} {
    set text "[dict get $record kind] [dict get $record layers]"
    return "$text ([file tail [dict get $record file]]:[dict get $record line])"
}

proc ::ectile::rules::Pick {name arguments} {
    variable byname
    variable techfile
    Loaded
    set kind ""
    set layers ""
    foreach {option value} $arguments {
        switch -- $option {
            -kind {
                set kind $value
            }
            -layers {
                set layers $value
            }
            default {
                Fail "unknown option \"$option\"; use -kind or -layers"
            }
        }
    }
    if {[llength $arguments] % 2} {
        Fail "option \"[lindex $arguments end]\" needs a value"
    }
    if {$name eq "" || ![dict exists $byname $name]} {
        Fail "no rule named \"$name\" in $techfile"
    }
    set candidates {}
    foreach record [dict get $byname $name] {
        if {$kind ne "" && [dict get $record kind] ne $kind} {
            continue
        }
        if {$layers ne "" && [lrange [dict get $record layers] 0 \
                [expr {[llength $layers] - 1}]] ne $layers} {
            continue
        }
        lappend candidates $record
    }
    if {[llength $candidates] == 0} {
        set held [lmap record [dict get $byname $name] {Describe $record}]
        Fail "no $name rule matches -kind \"$kind\" -layers \"$layers\";\
            $name is held by [join $held {, }]"
    }
    set valued {}
    set reasons {}
    foreach record $candidates {
        if {[dict get $record value_um] ne ""} {
            lappend valued $record
        } elseif {[string match "not computable*" [dict get $record source]]} {
            lappend reasons [dict get $record source]
        }
    }
    if {[llength $valued] == 0} {
        if {[llength $reasons]} {
            Fail "rule $name has no value: [join [lsort -unique $reasons] {; }]"
        }
        set kinds [lsort -unique [lmap record $candidates {dict get $record kind}]]
        Fail "rule $name holds no distance (it is [join $kinds {, }])"
    }
    set distinct [lsort -unique [lmap record $valued {
        list [dict get $record value_um] [dict get $record unit]}]]
    if {[llength $distinct] > 1} {
        set parts [lmap record $valued {
            format "%s %s for %s" [dict get $record value_um] \
                [dict get $record unit] [Describe $record]}]
        Fail "rule $name is ambiguous: [join $parts {; }];\
            narrow it with -kind or -layers"
    }
    set chosen [lindex $valued 0]
    if {[dict get $chosen value_um] == 0} {
        Fail "rule $name reads as zero ([Describe $chosen])"
    }
    dict set chosen also [lmap record [lrange $valued 1 end] {
        format %s:%s [dict get $record file] [dict get $record line]}]
    return $chosen
}

# API

proc ::ectile::rules::get {name args} {
    return [dict get [Pick $name $args] value_um]
}

proc ::ectile::rules::record {name args} {
    return [Pick $name $args]
}

proc ::ectile::rules::names {} {
    variable byname
    Loaded
    set found {}
    foreach name [dict keys $byname] {
        if {$name ne ""} {
            lappend found $name
        }
    }
    return [lsort -dictionary $found]
}

# Keyed by {kind layers...}; each value is the list of records with that
# kind and those layers, in file order, since Magic may hold several.
proc ::ectile::rules::all {} {
    variable rules
    Loaded
    return $rules
}

proc ::ectile::rules::cifops {style layer} {
    variable cifstyles
    Loaded
    if {![dict exists $cifstyles $style]} {
        Fail "no cifoutput style \"$style\"; styles are\
            [join [dict keys $cifstyles] {, }]"
    }
    set definition [dict get $cifstyles $style]
    if {![dict exists $definition layers $layer]} {
        Fail "cifoutput style $style has no layer or templayer \"$layer\""
    }
    set units [dict get $definition units]
    set blocks {}
    foreach block [dict get $definition layers $layer] {
        lappend blocks [lmap op [dict get $block ops] {ConvertOp $op $units}]
    }
    return $blocks
}

proc ::ectile::rules::techfile {} {
    variable techfile
    return $techfile
}
