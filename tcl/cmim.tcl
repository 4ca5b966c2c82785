# Capacitor array layout

namespace eval lubra::cmim {
    # Internal Magic units are 5 nm
    variable plate_space 120
    variable tab_width 124
    variable via_size 40
    variable top_width 330
    variable top_space 330
    variable top_via 124
    variable top_enclosure 64

    # Bottom-plate tracks and straps sit 0.6 um from their body shields
    variable track_pitch 180
}

# Read the plate, the MIM and the placement box of one generated unit
proc lubra::cmim::unit_geometry {path} {
    set rects [lubra::mirror::mag_rects $path]
    foreach layer {metal5 mimcap mimcapcontact} {
        if {![dict exists $rects $layer]} {
            error "lubra: unit $path has no $layer"
        }
    }
    set boxes [dict create]
    foreach layer {metal5 mimcap mimcapcontact} {
        set box {}
        foreach rect [dict get $rects $layer] {
            set box [lubra::mirror::union $box $rect]
        }
        dict set boxes $layer $box
    }
    dict create \
        plate [dict get $boxes metal5] \
        mim [lubra::mirror::union [dict get $boxes mimcap] [dict get $boxes mimcapcontact]] \
        full [lubra::mirror::placed_box $rects]
}

# Draw the units, their plates' wiring and the top-plate comb into the edit cell
proc lubra::cmim::draw {case unit geometry} {
    variable plate_space
    variable tab_width
    variable via_size
    variable top_width
    variable top_space
    variable top_via
    variable top_enclosure
    set track_width $lubra::mirror::track_width
    variable track_pitch
    set margin $lubra::mirror::margin

    lassign [dict get $geometry plate] px1 py1 px2 py2
    lassign [dict get $geometry mim] mx1 my1 mx2 my2
    lassign [dict get $geometry full] fx1 fy1 fx2 fy2
    set pitch [expr {$px2 - $px1 + $plate_space}]

    # Name the net of every unit, dummies on body
    set dummies [lrepeat [dict get $case dummies] dummy]
    set rows {}
    set used {}
    foreach row [lubra::pattern::rows [dict get $case pattern]] {
        set nets {}
        foreach letter [concat $dummies $row $dummies] {
            if {[dict exists $lubra::bits $letter]} {
                lappend nets b[dict get $lubra::bits $letter]
            } else {
                lappend nets body
            }
        }
        lappend rows $nets
        lappend used {*}$nets
    }
    set straps [lsort [lsearch -all -inline -not -exact [lsort -unique $used] body]]

    # Place the bit straps left of the units, a body strap after each as a shield
    set strap_x [lubra::mirror::place_straps $straps [expr {2 * $track_pitch}]]
    set shields [lmap x [dict values $strap_x] {expr {$x + $track_pitch}}]
    set left_edge [expr {2 * [llength $straps] * $track_pitch + $margin}]
    set columns [llength [lindex $rows 0]]
    set last_mim [expr {$left_edge + ($columns - 1) * $pitch - $px1 + $mx2}]
    set top_x [expr {$last_mim + $top_space}]
    set right [expr {$top_x + $top_width + $margin}]

    # Give every unit a track of its own to its bit's strap, so that each bit's wiring
    # grows with its units, and put body between every two tracks, because floating bit
    # nets that couple to each other make one bit's weight depend on the others. Every
    # row takes as many levels as the busiest, so that the rows keep one pitch.
    set levels 0
    foreach nets $rows {
        set levels [expr {max($levels, 2 * [llength [lsearch -all -not -exact $nets body]] + 1)}]
    }

    set tracks [dict create]
    set top_levels {}
    set y 0
    foreach nets $rows {
        # Lay a track for each unit of the row below it, the nearest for the leftmost unit
        set track_y [dict create]
        set track_level [expr {$y + 2 * [llength [lsearch -all -not -exact $nets body]] * $track_pitch}]
        set body_levels [list $y $track_level]
        set column 0
        foreach net $nets {
            if {$net eq "body"} {
                dict set track_y $column $y
            } else {
                incr track_level -$track_pitch
                dict set track_y $column $track_level
                dict lappend tracks $net $track_level
                incr track_level -$track_pitch
                lappend body_levels $track_level
            }
            incr column
        }
        set body_levels [lsort -integer -unique $body_levels]
        set tracks_top [expr {$y + ($levels - 1) * $track_pitch + $track_width}]

        # Stack the bottom-plate via and the top-plate via of dummies under the plate
        set via_y [expr {$tracks_top + $margin / 2}]
        set top_via_y [expr {$via_y + $via_size + 2 * $margin / 3}]
        set plate_bottom [expr {$top_via_y + $top_via + 20}]
        set oy [expr {$plate_bottom - $py1}]
        set mim_top [expr {$oy + $my2}]
        set level [expr {$mim_top + $top_space}]
        lappend top_levels $level

        set first_top ""
        set column 0
        foreach net $nets {
            set ox [expr {$left_edge + $column * $pitch - $px1}]
            set cx [expr {$ox + ($px1 + $px2) / 2}]
            box values [expr {$ox + $fx1}] [expr {$oy + $fy1}] [expr {$ox + $fx1}] [expr {$oy + $fy1}]
            getcell $unit

            # Tab the bottom plate down to its track
            set half [expr {$tab_width / 2}]
            set ty [dict get $track_y $column]
            lubra::mirror::paint_rect metal5 [expr {$cx - $half}] [expr {$via_y - 10}] [expr {$cx + $half}] [expr {$oy + $py1 + 10}]
            lubra::mirror::paint_rect via4 [expr {$cx - $via_size / 2}] $via_y [expr {$cx + $via_size / 2}] [expr {$via_y + $via_size}]
            lubra::mirror::paint_rect metal4 [expr {$cx - $via_size / 2}] $ty [expr {$cx + $via_size / 2}] [expr {$via_y + $via_size + 10}]
            lubra::mirror::paint_rect via3 [expr {$cx - $via_size / 2}] [expr {$ty + 10}] [expr {$cx + $via_size / 2}] [expr {$ty + 10 + $via_size}]
            if {$net ne "body"} {
                lubra::mirror::paint_rect metal3 [dict get $strap_x $net] $ty [expr {$cx + $via_size / 2 + 10}] [expr {$ty + $track_width}]
            }

            if {$net eq "body"} {
                # Tie the dummy's top plate down through TopVia1 onto its own tab
                lubra::mirror::paint_rect via5 [expr {$cx - $top_via / 2}] $top_via_y [expr {$cx + $top_via / 2}] [expr {$top_via_y + $top_via}]
                lubra::mirror::paint_rect metal6 [expr {$ox + $mx1}] [expr {$top_via_y - $top_enclosure}] [expr {$ox + $mx2}] [expr {$oy + $my2}]
            } else {
                # Raise a tooth from the top plate to the row's top track
                lubra::mirror::paint_rect metal6 [expr {$ox + $mx1}] [expr {$oy + $my1}] [expr {$ox + $mx2}] [expr {$level + $top_width}]
                if {$first_top eq ""} {
                    set first_top [expr {$ox + $mx1}]
                }
            }
            incr column
        }

        # Draw body across the whole array
        foreach ty $body_levels {
            lubra::mirror::paint_rect metal3 [expr {-$margin - $track_width}] $ty [expr {$right + $track_width}] [expr {$ty + $track_width}]
            dict lappend tracks body $ty
        }
        if {$first_top ne ""} {
            lubra::mirror::paint_rect metal6 $first_top $level [expr {$top_x + $top_width}] [expr {$level + $top_width}]
        }
        set y [expr {$level + $top_width + $margin}]
    }

    # Join the bit tracks with straps
    set ports [lubra::mirror::join_straps $straps $strap_x $tracks]

    # Tie the shields to every body track
    foreach x $shields {
        lubra::mirror::strap $x [dict get $tracks body]
    }

    # Join the top tracks with a TopMetal1 strap right of the units
    set low [lindex $top_levels 0]
    set high [expr {[lindex $top_levels end] + $top_width}]
    lubra::mirror::paint_rect metal6 $top_x $low [expr {$top_x + $top_width}] $high
    dict set ports top [list $top_x $low [expr {$top_x + $top_width}] [expr {$low + $top_width}]]

    dict create left [expr {-$margin - $track_width}] right [expr {$right + $track_width}] \
        bottom [expr {-$margin}] top $y body [lsort -integer [dict get $tracks body]] ports $ports diffusion {}
}

# Draw a capacitor array case as cell NAME and label its ports
proc lubra::cmim::build {case} {
    set name [dict get $case name]
    set ports [lubra::Ports cmim_array $case]
    puts "build: $name (cmim_array, [dict get $case w] x [dict get $case l] um units, pattern [dict get $case pattern])"

    lubra::mirror::unit_array $case cap_cmim [list w [dict get $case w] l [dict get $case l] nx 1 ny 1] lubra::cmim $ports {top metal6}
}
