# Cascoded current mirror layout

namespace eval lubra::mirror {
    # Internal Magic units are 5 nm
    variable track_width 60
    variable track_pitch 120
    variable margin 120
    variable via_size 40

    # Largest distance in um from diffusion to its nearest tap
    variable latchup_reach 20

    # Space that an inner tap strip adds between two rows or columns: the ring's
    # clearance on both sides and the tap, less the margin it replaces
    variable strip_clearance [expr {$margin + $track_width / 2 - $lubra::ring::tap_width / 2}]
    variable strip_space [expr {2 * $strip_clearance + $lubra::ring::tap_width - $margin}]

    # Set while tap strips are planned, so that draw only measures
    variable dry 0

    variable layers {
        sg13_hv_nmos {diff hvndiff contact hvndiffc gate hvnmos}
        sg13_hv_pmos {diff hvpdiff contact hvpdiffc gate hvpmos}
    }
}

# Read rectangles per layer from a saved .mag file, in internal units
proc lubra::mirror::mag_rects {path} {
    set in [open $path r]
    set text [read $in]
    close $in

    # Files without magscale hold lambda, two internal units
    set scale 2
    if {[regexp -line {^magscale (\d+) (\d+)$} $text -> a b]} {
        set scale [expr {2 * $a / $b}]
    }
    set rects [dict create]
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> name]} {
            set layer $name
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $scale}}]
        }
    }
    return $rects
}

# Bound a generated cell as getcell places it: every layer but its checkpaint
proc lubra::mirror::placed_box {rects} {
    set box {}
    dict for {layer list} $rects {
        if {$layer in {labels properties checkpaint}} {
            continue
        }
        foreach rect $list {
            set box [union $box $rect]
        }
    }
    return $box
}

# Find contacts, gate contacts and extent of one unit device
proc lubra::mirror::unit_geometry {path device} {
    variable layers
    set names [dict get $layers $device]
    set rects [mag_rects $path]
    foreach key {contact gate} {
        if {![dict exists $rects [dict get $names $key]]} {
            error "lubra: unit $path has no [dict get $names $key]"
        }
    }

    # Bound the unit, wells excluded
    set box {}
    dict for {layer list} $rects {
        if {$layer in {nwell pwell labels properties}} {
            continue
        }
        foreach rect $list {
            set box [union $box $rect]
        }
    }

    set diff {}
    foreach layer [list [dict get $names diff] [dict get $names contact] [dict get $names gate]] {
        foreach rect [dict get $rects $layer] {
            set diff [union $diff $rect]
        }
    }

    set full {}
    dict for {layer list} $rects {
        if {$layer in {labels properties}} {
            continue
        }
        foreach rect $list {
            set full [union $full $rect]
        }
    }

    set contacts [lsort -integer -index 0 [dict get $rects [dict get $names contact]]]
    set gates [lsort -integer -index 0 [dict get $rects polycont]]
    return [dict create box $box full $full diff $diff contacts $contacts gates $gates]
}

proc lubra::mirror::union {box rect} {
    if {$box eq {}} {
        return $rect
    }
    lassign $box a b c d
    lassign $rect e f g h
    return [list [expr {min($a, $e)}] [expr {min($b, $f)}] [expr {max($c, $g)}] [expr {max($d, $h)}]]
}

proc lubra::mirror::paint_rect {layer x1 y1 x2 y2} {
    variable dry
    if {$dry} {
        return
    }
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Draw rows of units into the edit cell. Each row gives its unit kind, its letters
# with dummies, the nets of its tracks below and of its gate tracks above, and the
# source, drain and gate of each letter. STRIPS lists the row gaps and column gaps
# that get an inner tap strip, a gap by the index of the row or column before it.
proc lubra::mirror::draw {layout units straps {strips {}}} {
    variable track_width
    variable track_pitch
    variable margin
    variable via_size
    variable dry
    variable strip_clearance
    variable strip_space
    set strip_rows [expr {[dict exists $strips rows] ? [dict get $strips rows] : {}}]
    set strip_columns [expr {[dict exists $strips columns] ? [dict get $strips columns] : {}}]

    # Centre every kind of unit on one column pitch
    set widest 0
    dict for {kind entry} $units {
        lassign [dict get $entry geometry diff] dx1 dy1 dx2 dy2
        set widest [expr {max($widest, $dx2 - $dx1)}]
    }
    set pitch [expr {$widest + $margin}]

    # Place straps left of the units
    set strap_x [place_straps $straps]
    set left_edge [expr {[llength $straps] * $track_pitch + $margin}]
    set columns [llength [dict get [lindex $layout 0] letters]]

    # Shift each column past the tap strips before it
    set shifts {}
    set shift 0
    set strip_x {}
    for {set column 0} {$column < $columns} {incr column} {
        lappend shifts $shift
        if {$column in $strip_columns && $column < $columns - 1} {
            lappend strip_x [expr {$left_edge + $column * $pitch + $shift + $widest + $strip_clearance + $lubra::ring::tap_width / 2}]
            incr shift $strip_space
        }
    }
    set right [expr {$left_edge + ($columns - 1) * $pitch + $shift + $widest + $margin}]

    set tracks [dict create]
    set y 0
    set diffusion {}
    set placed {}
    set strip_y {}
    set row_index 0
    foreach row $layout {
        set unit [dict get $units [dict get $row kind] unit]
        set geometry [dict get $units [dict get $row kind] geometry]
        lassign [dict get $geometry box] ux1 uy1 ux2 uy2
        lassign [dict get $geometry diff] dx1 dy1 dx2 dy2
        lassign [dict get $geometry full] fx1 fy1 fx2 fy2
        set contacts [dict get $geometry contacts]
        set gates [dict get $geometry gates]
        set first_unit [expr {$left_edge + ($widest - ($dx2 - $dx1)) / 2 - $dx1}]

        # Place source and drain tracks below the row
        set track_y [dict create]
        foreach net [dict get $row below] {
            dict set track_y $net $y
            incr y $track_pitch
        }
        set top_track [expr {$y - $track_pitch + $track_width}]
        # Land source and drain vias below the unit, clear of the gate poly
        set pad [expr {$uy1 - $margin / 2 - $via_size}]
        set oy [expr {$top_track + $margin - $pad + 10}]

        # Place gate tracks above the row
        set gate_y [dict create]
        set level [expr {$oy + $uy2 + $margin}]
        foreach net [dict get $row gates] {
            dict set gate_y $net $level
            incr level $track_pitch
        }

        # Place units and their stubs
        set extent [dict create]
        set column 0
        foreach letter [dict get $row letters] {
            set ox [expr {$first_unit + $column * $pitch + [lindex $shifts $column]}]
            if {!$dry} {
                box values [expr {$ox + $fx1}] [expr {$oy + $fy1}] [expr {$ox + $fx1}] [expr {$oy + $fy1}]
                getcell $unit
            }
            lappend diffusion [list [expr {$ox + $dx1}] [expr {$oy + $dy1}] [expr {$ox + $dx2}] [expr {$oy + $dy2}]]
            lappend placed [list [dict get $row kind] $letter [expr {2 * $ox + $dx1 + $dx2}] [expr {2 * $oy + $dy1 + $dy2}]]
            if {$letter eq "dummy"} {
                lassign {body body body} source drain gate
            } else {
                lassign [dict get $row nets $letter] source drain gate
            }
            set k 0
            foreach contact $contacts {
                lassign $contact cx1 cy1 cx2 cy2
                set net [expr {$k % 2 == 0 ? $source : $drain}]
                set cx [expr {$ox + ($cx1 + $cx2) / 2}]
                set ty [dict get $track_y $net]
                set py [expr {$oy + $pad}]
                paint_rect metal1 [expr {$cx - 30}] [expr {$py - 10}] [expr {$cx + 30}] [expr {$oy + $cy2}]
                paint_rect via1 [expr {$cx - $via_size / 2}] $py [expr {$cx + $via_size / 2}] [expr {$py + $via_size}]
                paint_rect metal2 [expr {$cx - $via_size / 2}] $ty [expr {$cx + $via_size / 2}] [expr {$py + $via_size + 10}]
                paint_rect via2 [expr {$cx - $via_size / 2}] [expr {$ty + 10}] [expr {$cx + $via_size / 2}] [expr {$ty + 10 + $via_size}]
                extend extent $net $cx
                incr k
            }
            if {$letter eq "dummy"} {
                # Tie dummy gate to its outer contact
                lassign [lindex $contacts 0] cx1 cy1 cx2 cy2
                lassign [lindex $gates 0] gx1 gy1 gx2 gy2
                set cx [expr {$ox + ($cx1 + $cx2) / 2}]
                paint_rect metal1 [expr {$cx - 30}] [expr {$oy + $cy2}] [expr {$cx + 30}] [expr {$oy + ($gy1 + $gy2) / 2}]
            } else {
                set ty [dict get $gate_y $gate]
                foreach contact $gates {
                    # Keep the gate via clear of the contact strips
                    lassign $contact gx1 gy1 gx2 gy2
                    set gx [expr {$ox + ($gx1 + $gx2) / 2}]
                    set gc [expr {$oy + ($gy1 + $gy2) / 2}]
                    set half [expr {max($via_size / 2, ($gx2 - $gx1) / 2 - 30)}]
                    paint_rect metal1 [expr {$gx - $half - 10}] [expr {$gc - 22}] [expr {$gx + $half + 10}] [expr {$gc + 22}]
                    paint_rect via1 [expr {$gx - $half}] [expr {$gc - 20}] [expr {$gx + $half}] [expr {$gc + 20}]
                    paint_rect metal2 [expr {$gx - $half}] [expr {$gc - 30}] [expr {$gx + $half}] [expr {$ty + $track_width}]
                    paint_rect via2 [expr {$gx - $via_size / 2}] [expr {$ty + 10}] [expr {$gx + $via_size / 2}] [expr {$ty + 10 + $via_size}]
                    extend extent $gate $gx
                }
            }
            incr column
        }

        # Draw tracks from their strap to their last stub
        set track_y [dict merge $track_y $gate_y]
        dict for {net ty} $track_y {
            if {![dict exists $extent $net]} {
                continue
            }
            if {$net eq "body"} {
                set x1 [expr {-$margin - $track_width}]
                set x2 [expr {$right + $track_width}]
            } else {
                set x1 [dict get $strap_x $net]
                set x2 [expr {[lindex [dict get $extent $net] 1] + $via_size / 2 + 10}]
            }
            paint_rect metal3 $x1 $ty $x2 [expr {$ty + $track_width}]
            dict lappend tracks $net $ty
        }
        set y [expr {$level - $track_pitch + $track_width + $margin}]

        # Leave room for a tap strip where the ring would be
        if {$row_index in $strip_rows && $row_index < [llength $layout] - 1} {
            lappend strip_y [expr {$y + $track_width / 2}]
            incr y $strip_space
        }
        incr row_index
    }

    set ports [join_straps $straps $strap_x $tracks]

    set body_levels [lsort -integer [dict get $tracks body]]
    return [dict create left [expr {-$margin - $track_width}] right [expr {$right + $track_width}] \
        bottom [expr {-$margin}] top [expr {$y}] body $body_levels ports $ports diffusion $diffusion \
        placed $placed strips $strip_y columns $strip_x]
}

# Give each strap its x, one track pitch apart from 0
proc lubra::mirror::place_straps {straps {pitch ""}} {
    variable track_pitch
    if {$pitch eq ""} {
        set pitch $track_pitch
    }
    set strap_x [dict create]
    set index 0
    foreach net $straps {
        dict set strap_x $net [expr {$index * $pitch}]
        incr index
    }
    return $strap_x
}

# Join the track levels of each strapped net with a strap, long enough for the metal2
# area rule, and return the pad of each at its top track
proc lubra::mirror::join_straps {straps strap_x tracks} {
    variable track_width
    set ports [dict create]
    foreach net $straps {
        set x [dict get $strap_x $net]
        set levels [strap $x [dict get $tracks $net]]
        dict set ports $net [list $x [lindex $levels end] [expr {$x + $track_width}] [expr {[lindex $levels end] + $track_width}]]
    }
    return $ports
}

# Draw one metal2 strap at x through the given track levels, with a via at each, and
# return the levels in order
proc lubra::mirror::strap {x levels} {
    variable track_width
    variable via_size
    set levels [lsort -integer $levels]
    set low [expr {[lindex $levels 0] - $track_width / 2}]
    set high [expr {[lindex $levels end] + $track_width + $track_width / 2}]
    paint_rect metal2 $x $low [expr {$x + $track_width}] $high
    foreach ty $levels {
        paint_rect via2 [expr {$x + 10}] [expr {$ty + 10}] [expr {$x + 10 + $via_size}] [expr {$ty + 10 + $via_size}]
    }
    return $levels
}

proc lubra::mirror::extend {varName net x} {
    upvar 1 $varName extent
    if {[dict exists $extent $net]} {
        lassign [dict get $extent $net] low high
        dict set extent $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set extent $net [list $x $x]
    }
}

# Draw body straps, the guard ring and the well around the units
proc lubra::mirror::ring {case frame} {
    variable track_width
    variable via_size

    set half [expr {$track_width / 2}]
    set left [expr {[dict get $frame left] + $half}]
    set right [expr {[dict get $frame right] - $half}]
    set bottom [expr {[dict get $frame bottom] - $half}]
    set top [expr {[dict get $frame top] + $half}]

    set port [list [expr {$left - $half}] [expr {[lindex [dict get $frame body] 0]}] \
        [expr {$left + $half}] [expr {[lindex [dict get $frame body] 0] + $track_width}]]

    # Join body tracks to the straps on both sides
    foreach x [list $left $right] {
        paint_rect metal2 [expr {$x - $half}] [expr {$bottom - $half}] [expr {$x + $half}] [expr {$top + $half}]
        foreach ty [dict get $frame body] {
            paint_rect via2 [expr {$x - $via_size / 2}] [expr {$ty + 10}] [expr {$x + $via_size / 2}] [expr {$ty + 10 + $via_size}]
        }
    }

    set kind [dict get $case ring]
    if {$kind eq "none"} {
        if {[dict get $case device] eq "sg13_hv_pmos"} {
            # Keep the well of a ringless PMOS mirror where the ring's would be
            set grow [expr {$lubra::ring::tap_width / 2 + $lubra::ring::well_margin}]
            paint_rect nwell [expr {$left - $grow}] [expr {$bottom - $grow}] [expr {$right + $grow}] [expr {$top + $grow}]
        }
        return $port
    }

    set pitch [expr {[dict exists $case tap_pitch] ? [dict get $case tap_pitch] : ""}]
    lubra::ring::draw $kind $left $bottom $right $top $pitch

    # Run inner tap strips from side to side of the ring
    foreach y [expr {[dict exists $frame strips] ? [dict get $frame strips] : {}}] {
        lubra::ring::strip $kind $left $y $right $y $pitch
    }
    foreach x [expr {[dict exists $frame columns] ? [dict get $frame columns] : {}}] {
        lubra::ring::strip $kind $x $bottom $x $top $pitch
    }

    # Stitch the body straps down to the ring
    foreach x [list $left $right] {
        paint_rect via1 [expr {$x - $via_size / 2}] [expr {$bottom}] [expr {$x + $via_size / 2}] [expr {$top}]
    }
    return $port
}

# Refuse diffusion beyond the reach of its nearest tap (LU.a, LU.b)
proc lubra::mirror::reach {case frame} {
    variable latchup_reach
    if {[dict get $case ring] eq "none"} {
        return
    }
    set worst [farthest $case $frame]
    if {$worst > $latchup_reach} {
        set pmos [expr {[dict get $case device] eq "sg13_hv_pmos"}]
        lubra::Refuse [format "pattern %s with w %s and fingers %s puts diffusion %.3f um from the nearest %s tap, beyond the %g um of %s" \
            [dict get $case pattern] [dict get $case w] [dict get $case fingers] $worst [dict get $case ring] $latchup_reach \
            [expr {$pmos ? "LU.a" : "LU.b"}]]
    }
}

# Distance in um from the farthest diffusion to its nearest tap. The ring's sides
# and the inner strips run from side to side, so x and y are measured apart.
proc lubra::mirror::farthest {case frame} {
    variable track_width
    set half [expr {$lubra::ring::tap_width / 2}]

    # List the taps as spans across the frame, the ring's sides first
    set inset [expr {$track_width / 2}]
    set across [list [list [expr {[dict get $frame left] + $inset - $half}] [expr {[dict get $frame left] + $inset + $half}]] \
        [list [expr {[dict get $frame right] - $inset - $half}] [expr {[dict get $frame right] - $inset + $half}]]]
    set along [list [list [expr {[dict get $frame bottom] - $inset - $half}] [expr {[dict get $frame bottom] - $inset + $half}]] \
        [list [expr {[dict get $frame top] + $inset - $half}] [expr {[dict get $frame top] + $inset + $half}]]]
    foreach x [expr {[dict exists $frame columns] ? [dict get $frame columns] : {}}] {
        lappend across [list [expr {$x - $half}] [expr {$x + $half}]]
    }
    foreach y [expr {[dict exists $frame strips] ? [dict get $frame strips] : {}}] {
        lappend along [list [expr {$y - $half}] [expr {$y + $half}]]
    }
    set across [lsort -integer -index 0 $across]
    set along [lsort -integer -index 0 $along]

    # PMOS needs every point within reach of the ntap (LU.a), NMOS some point of each unit (LU.b)
    set pmos [expr {[dict get $case device] eq "sg13_hv_pmos"}]
    set worst 0
    foreach box [dict get $frame diffusion] {
        lassign $box x1 y1 x2 y2
        if {$pmos} {
            set distance [expr {min([Farthest $x1 $x2 $across], [Farthest $y1 $y2 $along])}]
        } else {
            set distance [expr {min([Nearest $x1 $x2 $across], [Nearest $y1 $y2 $along])}]
        }
        set worst [expr {max($worst, $distance * 0.005)}]
    }
    return $worst
}

# Gap from a span to the nearest of sorted tap spans
proc lubra::mirror::Nearest {low high taps} {
    set best ""
    foreach tap $taps {
        lassign $tap a b
        set gap [expr {max(0, $a - $high, $low - $b)}]
        if {$best eq "" || $gap < $best} {
            set best $gap
        }
    }
    return $best
}

# Largest distance from a point of a span to the nearest of sorted tap spans: at an
# end of the span or at the middle of a gap between two taps
proc lubra::mirror::Farthest {low high taps} {
    set points [list $low $high]
    foreach before [lrange $taps 0 end-1] after [lrange $taps 1 end] {
        set middle [expr {([lindex $before 1] + [lindex $after 0]) / 2.0}]
        lappend points [expr {min(max($middle, $low), $high)}]
    }
    set worst 0
    foreach point $points {
        set worst [expr {max($worst, [Nearest $point $point $taps])}]
    }
    return $worst
}

# Tell whether the letters of each unit kind still share one centroid
proc lubra::mirror::centred {frame} {
    set sums [dict create]
    foreach unit [dict get $frame placed] {
        lassign $unit kind letter x y
        if {$letter eq "dummy"} {
            continue
        }
        if {![dict exists $sums $kind $letter]} {
            dict set sums $kind $letter {0 0 0}
        }
        lassign [dict get $sums $kind $letter] sx sy count
        dict set sums $kind $letter [list [expr {$sx + $x}] [expr {$sy + $y}] [expr {$count + 1}]]
    }

    # Compare sums across counts, in whole units
    dict for {kind letters} $sums {
        set first ""
        dict for {letter sum} $letters {
            if {$first eq ""} {
                set first $sum
                continue
            }
            lassign $first ax ay an
            lassign $sum bx by bn
            if {$ax * $bn != $bx * $an || $ay * $bn != $by * $an} {
                return 0
            }
        }
    }
    return 1
}

# Pick C of the N - 1 gaps between N places, spread evenly and symmetric about the
# middle, or return nothing where no such choice exists
proc lubra::mirror::spread {count places} {
    if {$count == 0} {
        return {}
    }
    if {$count % 2 == 1 && $places % 2 == 1} {
        return -code error none
    }
    set gaps {}
    for {set j 1} {2 * $j <= $count} {incr j} {
        set boundary [expr {int(round(double($j) * $places / ($count + 1)))}]
        lappend gaps [expr {$boundary - 1}] [expr {$places - $boundary - 1}]
    }
    if {$count % 2 == 1} {
        lappend gaps [expr {$places / 2 - 1}]
    }
    set gaps [lsort -integer -unique $gaps]
    if {[llength $gaps] != $count || [lindex $gaps 0] < 0 || [lindex $gaps end] > $places - 2} {
        return -code error none
    }
    return $gaps
}

# Choose the inner tap strips that bring every unit within reach of a tap and keep
# every centroid, the least added area first, and refuse where none does. Return the
# strips and the reach in um without them.
proc lubra::mirror::taps {case layout units straps} {
    variable latchup_reach
    variable dry
    if {[dict get $case ring] eq "none"} {
        return {{} 0}
    }

    set dry 1
    try {
        set frame [draw $layout $units $straps]
        set worst [farthest $case $frame]
        if {$worst <= $latchup_reach} {
            return [list {} $worst]
        }

        # Gaps between rows, and between inner columns past the dummies
        set rows [llength $layout]
        set dummies [dict get $case dummies]
        set inner [expr {[llength [dict get [lindex $layout 0] letters]] - 2 * $dummies}]
        set width [expr {[dict get $frame right] - [dict get $frame left]}]
        set height [expr {[dict get $frame top] - [dict get $frame bottom]}]
        set choices {}
        for {set across 0} {$across < $rows} {incr across} {
            if {[catch {spread $across $rows} row_gaps]} {
                continue
            }
            for {set along 0} {$along < $inner} {incr along} {
                if {[catch {spread $along $inner} column_gaps]} {
                    continue
                }
                set column_gaps [lmap gap $column_gaps {expr {$gap + $dummies}}]
                set cost [expr {$across * $width + $along * $height}]
                lappend choices [list $cost [list rows $row_gaps columns $column_gaps]]
            }
        }

        # Take the cheapest choice that reaches every unit with its centroids in place
        set best $worst
        foreach choice [lsort -integer -index 0 $choices] {
            set strips [lindex $choice 1]
            set frame [draw $layout $units $straps $strips]
            if {![centred $frame]} {
                continue
            }
            set distance [farthest $case $frame]
            if {$distance <= $latchup_reach} {
                return [list $strips $worst]
            }
            set best [expr {min($best, $distance)}]
        }
    } finally {
        set dry 0
    }
    set pmos [expr {[dict get $case device] eq "sg13_hv_pmos"}]
    lubra::Refuse [format "pattern %s with w %s and fingers %s puts diffusion %.3f um from the nearest %s tap with every choice of inner tap strips that keeps its centroids, beyond the %g um of %s" \
        [dict get $case pattern] [dict get $case w] [dict get $case fingers] $best [dict get $case ring] $latchup_reach \
        [expr {$pmos ? "LU.a" : "LU.b"}]]
}

# Generate one kit device, save it in the scratch folder and return its cell name
proc lubra::mirror::unit {scratch device parameters} {
    box values 0 0 0 0
    set unit [lubra::gencell $device $parameters]
    load $unit
    save [file join $scratch $unit]
    return $unit
}

# Ring the drawn draft, flatten it into cell NAME and label its ports on metal, on
# Metal2 unless LAYERS names another layer for a port
proc lubra::mirror::finish {case frame ports {layers {}}} {
    set body_port [ring $case $frame]
    select top cell
    flatten -nolabels [dict get $case name]
    load [dict get $case name]
    units internal

    set index 1
    foreach net [lrange $ports 0 end-1] {
        box values {*}[dict get $frame ports $net]
        label $net c [expr {[dict exists $layers $net] ? [dict get $layers $net] : "metal2"}]
        port make $index
        incr index
    }
    box values {*}$body_port
    label body c metal2
    port make $index
    return $ports
}

# Draw an array case of one kind of unit as cell NAME with the procedures of its
# namespace, unit_geometry and draw, and label its ports
proc lubra::mirror::unit_array {case device parameters namespace ports {layers {}}} {
    set name [dict get $case name]
    set scratch [file normalize [file join /tmp lubra-[pid]]]
    file mkdir $scratch
    try {
        set unit [unit $scratch $device $parameters]
        set geometry [${namespace}::unit_geometry [file join $scratch $unit.mag]]
        addpath $scratch

        load ${name}_draft -silent
        units internal
        set frame [${namespace}::draw $case $unit $geometry]
        finish $case $frame $ports $layers
    } finally {
        file delete -force $scratch
    }
}

# Draw a whole case of unit rows as cell NAME and label its ports
proc lubra::mirror::assemble {case kinds layout straps ports} {
    set name [dict get $case name]
    set device [dict get $case device]

    set scratch [file normalize [file join /tmp lubra-[pid]]]
    file mkdir $scratch
    try {
        # Generate one unit device for each size, and read its shapes from a scratch copy
        set units [dict create]
        set made [dict create]
        dict for {kind size} $kinds {
            if {![dict exists $made $size]} {
                lassign $size w l fingers
                set unit [unit $scratch $device [list w [format %.3f [expr {$w / double($fingers)}]] l $l \
                    nf $fingers m 1 guard 0 topc 1 botc 0 full_metal 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0]]
                dict set made $size [dict create unit $unit geometry [unit_geometry [file join $scratch $unit.mag] $device]]
            }
            dict set units $kind [dict get $made $size]
        }
        addpath $scratch

        # Place tap strips, then draw, ring, flatten and label
        lassign [taps $case $layout $units $straps] strips bare
        load ${name}_draft -silent
        units internal
        set frame [draw $layout $units $straps $strips]
        reach $case $frame
        if {[dict get $case ring] ne "none"} {
            puts [format "build: %s has %d tap strip(s) between rows and %d between columns, and its farthest diffusion lies %.3f um from a tap (%.3f um without inner strips)" \
                $name [llength [dict get $frame strips]] [llength [dict get $frame columns]] [farthest $case $frame] $bare]
        }
        finish $case $frame $ports
    } finally {
        file delete -force $scratch
    }
}

# Draw a mirror case: mirror rows below, cascode rows above, one stack per unit
proc lubra::mirror::build {case} {
    set rows [lubra::pattern::rows [dict get $case pattern]]
    set ports [lubra::Ports cascode_mirror $case]
    puts "build: [dict get $case name] (cascode_mirror, [dict get $case device], pattern [dict get $case pattern])"

    # Name the nets of each letter's stack
    set letters A
    set drains iin
    dict for {port letter} $lubra::outputs {
        if {$port in $ports} {
            lappend letters $letter
            lappend drains $port
        }
    }
    set inner [lmap letter $letters {string cat n [string tolower $letter]}]
    set mirror_nets [dict create]
    set cascode_nets [dict create]
    foreach letter $letters node $inner drain $drains {
        dict set mirror_nets $letter [list body $node iin]
        dict set cascode_nets $letter [list $node $drain vcas]
    }

    # List the rows, mirror rows first
    set dummies [lrepeat [dict get $case dummies] dummy]
    set layout {}
    foreach kind {mirror cascode} {
        foreach row $rows {
            set entry [dict create kind $kind letters [concat $dummies $row $dummies]]
            if {$kind eq "mirror"} {
                dict set entry below [list body {*}$inner]
                dict set entry gates iin
                dict set entry nets $mirror_nets
            } else {
                dict set entry below [list body {*}$inner {*}$drains]
                dict set entry gates vcas
                dict set entry nets $cascode_nets
            }
            lappend layout $entry
        }
    }

    set kinds [dict create \
        mirror [list [dict get $case w] [dict get $case l] [dict get $case fingers]] \
        cascode [list [dict get $case cascode_w] [dict get $case cascode_l] [dict get $case cascode_fingers]]]
    assemble $case $kinds $layout [concat $inner $drains vcas] $ports
}
