# TRACKS
# 0.48 um in x and 0.42 um in y on Metal1 to Metal5, from the template.
# Vertical tracks sit half a pitch off the cell edges, so no Metal2 or
# Metal4 track lies on a seam (review 3, S1).  The offsets count from the
# die origin, so the core margin must be whole pitches and tracks.
proc ::ectile::block::make_tracks_all {margin_x margin_y} {
    set t ::ectile::template::get
    set pitch [$t pitch]
    set track [$t track]
    foreach {what value step} [list "x margin" $margin_x $pitch "y margin" $margin_y $track] {
        set n [expr {$value / $step}]
        if {abs($n - round($n)) > 1e-6} {
            error "block: the core's $what of $value um is not whole steps of $step um"
        }
    }
    foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
        make_tracks $layer -x_offset [$t m2_offset] -x_pitch $pitch -y_offset 0 -y_pitch $track
    }
}
