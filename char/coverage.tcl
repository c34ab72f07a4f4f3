# TRANSITION COVERAGE
# A cell drives the next one with its own output transition, so every
# rise_transition and fall_transition table must end inside the
# input-transition axis it is indexed on, or STA reads the next cell's
# tables past their last point.  The library's default_max_transition must
# agree: at most the end of every such axis, so STA never accepts a slew
# the tables do not hold, and at least the greatest output transition, so a
# cell within its max_capacitance keeps the library's own slew rule.
# Every fault fails; nothing unread is taken as covered.

# The direct child groups of one kind in a group body, as a list of
# {name body}.  Comments are dropped by the caller.
proc ::ectile::char::child_groups {body kind} {
    set found {}
    set depth 0
    set from 0
    set position 0
    set wanted 0
    while {[regexp -start $position -indices {[{}]} $body at]} {
        set k [lindex $at 0]
        if {[string index $body $k] eq "\{"} {
            if {$depth == 0} {
                set head [string range $body $from [expr {$k - 1}]]
                set wanted [regexp "(?:^|\[;\\s\])$kind\\s*\\((\[^()\]*)\\)\\s*\$" $head -> name]
                set open $k
            }
            incr depth
        } else {
            incr depth -1
            if {$depth < 0} {
                error "a \} closes no group"
            }
            if {$depth == 0} {
                if {$wanted} {
                    lappend found [list [string trim $name] [string range $body [expr {$open + 1}] [expr {$k - 1}]]]
                }
                set wanted 0
                set from [expr {$k + 1}]
            }
        }
        set position [expr {$k + 1}]
    }
    if {$depth != 0} {
        error "a group is not closed"
    }
    return $found
}

# The one value of a simple attribute of a group, outside its child groups.
proc ::ectile::char::own_attribute {body name} {
    set own [regsub -all {\{[^{}]*\}} $body {}]
    while {[regsub -all {\{[^{}]*\}} $own {} own] > 0} {}
    set values [regexp -all -inline "(?:^|\[;\\s\])$name\\s*:\\s*(\[^;\]*);" $own]
    if {[llength $values] != 2} {
        error "[expr {[llength $values] / 2}] $name attributes, not one"
    }
    return [string trim [lindex $values 1] " \t\n\""]
}

# A decimal number as Liberty writes it.  Tcl's own test also takes
# NaN, Inf and hex, and a NaN compares as covered.
proc ::ectile::char::is_number {value} {
    return [regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]
}

# A list of numbers from a quoted Liberty list, each one checked.
proc ::ectile::char::number_list {text what} {
    set values {}
    foreach word [split $text ,] {
        set value [string trim $word " \t\n\\"]
        if {![is_number $value]} {
            error "$what holds \"$value\", no number"
        }
        lappend values $value
    }
    return $values
}

# The index_1 or index_2 of a table, else of its template; {} if neither.
proc ::ectile::char::table_index {table template name} {
    foreach body [list $table $template] {
        set found [regexp -all -inline "\\m$name\\s*\\(\\s*\"(\[^\"\]*)\"\\s*\\)\\s*;" $body]
        if {[llength $found] > 2} {
            error "more than one $name"
        }
        if {[llength $found] == 2} {
            return [number_list [lindex $found 1] $name]
        }
    }
    return {}
}

# One table: {axis_end greatest row column}, where the axis is index_1
# of an input_net_transition template and greatest is the entry [row][column].
proc ::ectile::char::read_transition_table {table template_body} {
    if {[own_attribute $template_body variable_1] ne "input_net_transition"} {
        error "its template's variable_1 is not input_net_transition"
    }
    set axis [table_index $table $template_body index_1]
    if {[llength $axis] == 0} {
        error "it has no index_1"
    }
    set last {}
    foreach point $axis {
        if {$point <= 0 || ($last ne {} && $point <= $last)} {
            error "its index_1 does not rise from above zero at $point"
        }
        set last $point
    }
    set columns [table_index $table $template_body index_2]
    set width [expr {[llength $columns] ? [llength $columns] : [llength $axis]}]
    set height [expr {[llength $columns] ? [llength $axis] : 1}]
    if {![regexp {\mvalues\s*\((.*)\)\s*;} $table -> text]} {
        error "it has no values"
    }
    set rows [regexp -all -inline {"[^"]*"} $text]
    if {[regexp {[^\s\\,]} [regsub -all {"[^"]*"} $text {}]]} {
        error "its values hold words outside their quotes"
    }
    if {[llength $rows] != $height} {
        error "it has [llength $rows] rows of values for $height"
    }
    set entries [dict create]
    for {set i 0} {$i < $height} {incr i} {
        set row [number_list [string trim [lindex $rows $i] \"] "row $i"]
        if {[llength $row] != $width} {
            error "row $i has [llength $row] values for $width"
        }
        for {set j 0} {$j < $width} {incr j} {
            set value [lindex $row $j]
            if {$value <= 0} {
                error "entry \[$i\]\[$j\] is $value, and a transition must be above zero"
            }
            dict set entries "$i $j" $value
        }
    }
    set worst [greatest $entries]
    return [list [lindex $axis end] [dict get $entries $worst] {*}$worst]
}

# The check of one library text.  Returns {library greatest where axis_end
# default_max_transition tables}, the greatest output transition and the
# least axis end over every table; any fault is an error naming the place.
proc ::ectile::char::check_transitions {text} {
    set text [regsub -all {/\*.*?\*/} $text { }]
    if {[catch {child_groups $text library} libraries]} {
        error "char: transition check: the text does not read as Liberty: $libraries"
    }
    if {[llength $libraries] != 1} {
        error "char: transition check: [llength $libraries] library groups, not one"
    }
    lassign [lindex $libraries 0] library body
    set where "char: transition check: library $library"
    if {[catch {own_attribute $body default_max_transition} limit]} {
        error "$where: $limit"
    }
    if {![is_number $limit] || $limit <= 0} {
        error "$where: default_max_transition is \"$limit\", no transition"
    }
    set templates [dict create]
    foreach group [child_groups $body lu_table_template] {
        dict set templates {*}$group
    }
    set faults {}
    set count 0
    set greatest {}
    set least_end {}
    foreach cell_group [child_groups $body cell] {
        lassign $cell_group cell cell_body
        foreach pin_group [child_groups $cell_body pin] {
            lassign $pin_group pin pin_body
            foreach timing_group [child_groups $pin_body timing] {
                set timing_body [lindex $timing_group 1]
                set place "cell $cell pin $pin"
                if {![catch {own_attribute $timing_body related_pin} related]} {
                    append place " from $related"
                }
                foreach {kind edge} {rise_transition cell_rise fall_transition cell_fall} {
                    set tables [child_groups $timing_body $kind]
                    if {[llength $tables] == 0 && [llength [child_groups $timing_body $edge]] > 0} {
                        error "$where $place: $edge has no $kind"
                    }
                    if {[llength $tables] > 1} {
                        error "$where $place: [llength $tables] $kind tables, not one"
                    }
                    foreach table $tables {
                        lassign $table template table_body
                        if {![dict exists $templates $template]} {
                            error "$where $place: $kind: no lu_table_template ($template)"
                        }
                        if {[catch {read_transition_table $table_body [dict get $templates $template]} found]} {
                            error "$where $place: $kind: $found"
                        }
                        lassign $found end value row column
                        incr count
                        if {$greatest eq {} || $value > [lindex $greatest 0]} {
                            set greatest [list $value "$place $kind \[$row\]\[$column\]"]
                        }
                        if {$least_end eq {} || $end < $least_end} {
                            set least_end $end
                        }
                        if {$value > $end} {
                            lappend faults "$where $place: $kind reaches $value at \[$row\]\[$column\], past the end of its input-transition axis, $end"
                        }
                        if {$value > $limit && $limit < $end} {
                            lappend faults "$where $place: $kind reaches $value at \[$row\]\[$column\], past default_max_transition, $limit"
                        }
                        if {$limit > $end} {
                            lappend faults "$where $place: $kind: default_max_transition $limit lies past the end of its input-transition axis, $end"
                        }
                    }
                }
            }
        }
    }
    if {$count == 0} {
        error "$where: no rise_transition or fall_transition table"
    }
    if {[llength $faults] > 0} {
        error [join $faults \n]
    }
    return [list $library {*}$greatest $least_end $limit $count]
}

# The line the liberty step prints for a library that passed.
proc ::ectile::char::coverage_line {found} {
    lassign $found library value where end limit count
    return "$library: greatest output transition $value ($where) within the input-transition axis end $end and default_max_transition $limit, $count tables"
}
