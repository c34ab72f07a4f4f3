# LEF VIEWS
# Written from the shapes the synthesiser drew and the template, never from
# a reading of the layout back.  Generated; the committed lef/ copies come
# from `make lef`.

namespace eval ::ectile::lef {
    variable layers {m1 Metal1 m2 Metal2 m3 Metal3}
}

proc ::ectile::lef::number {um} {
    return [format %.3f $um]
}

proc ::ectile::lef::site {path} {
    set t ::ectile::template::get
    set f [open $path w]
    puts $f "VERSION 5.8 ;"
    puts $f "BUSBITCHARS \"\[\]\" ;"
    puts $f "DIVIDERCHAR \"/\" ;"
    puts $f ""
    puts $f "SITE ectile_cml_site"
    puts $f "  CLASS CORE ;"
    puts $f "  SYMMETRY X Y ;"
    puts $f "  SIZE [number [$t pitch]] BY [number [$t height]] ;"
    puts $f "END ectile_cml_site"
    puts $f ""
    puts $f "END LIBRARY"
    close $f
}

# Pin directions and uses come from the port labels drawn.
proc ::ectile::lef::cell {name width pins path} {
    variable layers
    set t ::ectile::template::get
    set shapes $::ectile::draw::shapes
    set f [open $path w]
    puts $f "VERSION 5.8 ;"
    puts $f "BUSBITCHARS \"\[\]\" ;"
    puts $f "DIVIDERCHAR \"/\" ;"
    puts $f ""
    puts $f "MACRO $name"
    puts $f "  CLASS CORE ;"
    puts $f "  ORIGIN 0 0 ;"
    puts $f "  FOREIGN $name 0 0 ;"
    puts $f "  SIZE [number $width] BY [number [$t height]] ;"
    puts $f "  SYMMETRY X Y ;"
    puts $f "  SITE ectile_cml_site ;"
    set pin_boxes {}
    foreach pin $pins {
        lassign $pin pin_name direction use
        puts $f "  PIN $pin_name"
        puts $f "    DIRECTION [string toupper $direction] ;"
        puts $f "    USE [string toupper $use] ;"
        if {$use in {power ground}} {
            puts $f "    SHAPE ABUTMENT ;"
        }
        puts $f "    PORT"
        foreach shape $shapes {
            lassign $shape kind layer x0 y0 x1 y1
            if {$kind ne "pin:$pin_name"} continue
            lappend pin_boxes [list $layer $x0 $y0 $x1 $y1]
            puts $f "      LAYER [dict get $layers $layer] ;"
            puts $f "        RECT [number $x0] [number $y0] [number $x1] [number $y1] ;"
        }
        puts $f "    END"
        puts $f "  END $pin_name"
    }
    # all other metal is obstruction
    set obstruction {}
    foreach shape $shapes {
        lassign $shape kind x0 y0 x1 y1
        if {[string match pin:* $kind] || ![dict exists $layers $kind]} continue
        if {[list $kind $x0 $y0 $x1 $y1] in $pin_boxes} continue
        lappend obstruction "    LAYER [dict get $layers $kind] ;"
        lappend obstruction "      RECT [number $x0] [number $y0] [number $x1] [number $y1] ;"
    }
    if {[llength $obstruction] > 0} {
        puts $f "  OBS"
        puts $f [join $obstruction \n]
        puts $f "  END"
    }
    puts $f "END $name"
    puts $f ""
    puts $f "END LIBRARY"
    close $f
}
