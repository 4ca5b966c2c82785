# Resistor array layout

namespace eval lubra::rppd {
    # Internal Magic units are 5 nm
    variable segment_space 140
    variable via_size 40
    variable stub_width 40
}

# Find the terminal pads and extent of one generated segment
proc lubra::rppd::unit_geometry {path} {
    set rects [lubra::mirror::mag_rects $path]
    foreach layer {metal2 ppolyres} {
        if {![dict exists $rects $layer]} {
            error "lubra: unit $path has no $layer"
        }
    }

    # Split the pads into the upper (R1) and lower (R2) ends
    set upper {}
    set lower {}
    foreach rect [dict get $rects metal2] {
        lassign $rect x1 y1 x2 y2
        if {$y1 + $y2 > 0} {
            set upper [lubra::mirror::union $upper $rect]
        } else {
            set lower [lubra::mirror::union $lower $rect]
        }
    }
    if {$upper eq "" || $lower eq ""} {
        error "lubra: unit $path has no pad at one of its ends"
    }
    dict create box [lubra::mirror::placed_box $rects] upper $upper lower $lower
}

# Name the upper and lower net of every segment of each letter, in order along the rows
proc lubra::rppd::nets {case rows} {
    set joins [dict get $case join]
    set count [dict create]
    foreach row $rows {
        foreach letter $row {
            dict incr count $letter
        }
    }

    set ends {}
    set seen [dict create]
    foreach row $rows {
        set nets {}
        foreach letter $row {
            set port [string tolower $letter]
            dict incr seen $letter
            set k [dict get $seen $letter]
            set last [dict get $count $letter]
            if {[dict get $joins $letter] eq "parallel"} {
                lappend nets [list ${port}1 ${port}2]
                continue
            }

            # Chain the segments: n(k-1) and nk on alternate ends, port 1 first and port 2 last
            set before [expr {$k == 1 ? "${port}1" : "${port}_n[expr {$k - 1}]"}]
            set after [expr {$k == $last ? "${port}2" : "${port}_n$k"}]
            if {$k % 2} {
                lappend nets [list $after $before]
            } else {
                lappend nets [list $before $after]
            }
        }
        lappend ends $nets
    }
    return $ends
}

# Give each net of one side its track level, packing inner nets whose spans do not meet
proc lubra::rppd::levels {spans strapped gap} {
    set order [lsort -integer -index 1 [lmap {net span} $spans {list $net {*}$span}]]
    set ends {}
    set result [dict create]
    foreach entry [concat [lsearch -all -inline -exact -index 0 $order body] \
            [lmap entry $order {expr {[lindex $entry 0] in $strapped && [lindex $entry 0] ne "body" ? $entry : [continue]}}] \
            [lmap entry $order {expr {[lindex $entry 0] ni $strapped && [lindex $entry 0] ne "body" ? $entry : [continue]}}]] {
        lassign $entry net low high
        set level ""
        if {$net ni $strapped} {
            for {set k 0} {$k < [llength $ends]} {incr k} {
                if {[lindex $ends $k] ne "" && [lindex $ends $k] + $gap < $low} {
                    set level $k
                    break
                }
            }
        }
        if {$level eq ""} {
            set level [llength $ends]
            lappend ends ""
        }
        lset ends $level [expr {$net in $strapped ? "" : $high}]
        dict set result $net $level
    }
    list $result [llength $ends]
}

# Draw the segments and their tracks into the edit cell
proc lubra::rppd::draw {case unit geometry} {
    variable segment_space
    variable via_size
    variable stub_width
    set track_width $lubra::mirror::track_width
    set track_pitch $lubra::mirror::track_pitch
    set margin $lubra::mirror::margin

    lassign [dict get $geometry box] bx1 by1 bx2 by2
    lassign [dict get $geometry upper] ux1 uy1 ux2 uy2
    lassign [dict get $geometry lower] - ly1 - ly2
    set pitch [expr {$bx2 - $bx1 + $segment_space}]

    # Name the nets of every segment, dummies on body
    set rows [lubra::pattern::rows [dict get $case pattern]]
    set dummies [lrepeat [dict get $case dummies] {body body}]
    set layout [lmap nets [nets $case $rows] {concat $dummies $nets $dummies}]

    # Strap every port and every net that reaches more than one row
    set straps [lrange [lubra::Ports rppd_array $case] 0 end-1]
    set rows_of [dict create]
    set index 0
    foreach nets $layout {
        foreach pair $nets {
            foreach net $pair {
                if {$net ne "body"} {
                    dict set rows_of $net $index 1
                }
            }
        }
        incr index
    }
    dict for {net found} $rows_of {
        if {[dict size $found] > 1 && $net ni $straps} {
            lappend straps $net
        }
    }
    set strap_x [lubra::mirror::place_straps $straps]
    set left_edge [expr {[llength $straps] * $track_pitch + $margin}]
    set columns [llength [lindex $layout 0]]
    set right [expr {$left_edge + ($columns - 1) * $pitch + $bx2 - $bx1 + $margin}]

    set xs {}
    for {set column 0} {$column < $columns} {incr column} {
        lappend xs [expr {$left_edge + $column * $pitch - $bx1}]
    }

    # Pack the tracks of each end of each row, then give every row the levels of the busiest
    set packed {}
    set most [dict create lower 0 upper 0]
    foreach nets $layout {
        set placed [dict create]
        foreach side {lower upper} end {1 0} {
            set spans [dict create]
            foreach pair $nets ox $xs {
                set net [lindex $pair $end]
                set cx [expr {$ox + ($ux1 + $ux2) / 2}]
                if {[dict exists $strap_x $net]} {
                    set cx0 [dict get $strap_x $net]
                } else {
                    set cx0 $cx
                }
                if {[dict exists $spans $net]} {
                    lassign [dict get $spans $net] low high
                    dict set spans $net [list [expr {min($low, $cx0)}] [expr {max($high, $cx)}]]
                } else {
                    dict set spans $net [list $cx0 $cx]
                }
            }
            lassign [levels $spans [concat body $straps] $margin] level count
            dict set placed $side [list $spans $level]
            dict set most $side [expr {max([dict get $most $side], $count)}]
        }
        lappend packed $placed
    }
    set count [dict get $most lower]
    set upper_count [dict get $most upper]

    set tracks [dict create]
    set body {}
    set y 0
    foreach nets $layout placed $packed {
        # Lay the lower tracks, the segments, then the upper tracks
        lassign [dict get $placed lower] spans level
        set lower_y [dict create]
        dict for {net k} $level {
            dict set lower_y $net [expr {$y + $k * $track_pitch}]
        }
        set oy [expr {$y + ($count - 1) * $track_pitch + $track_width + $margin - $ly1}]
        set upper_base [expr {$oy + $uy2 + $margin}]
        lassign [dict get $placed upper] upper_spans upper_level
        set upper_y [dict create]
        dict for {net k} $upper_level {
            dict set upper_y $net [expr {$upper_base + $k * $track_pitch}]
        }

        foreach pair $nets ox $xs {
            box values [expr {$ox + $bx1}] [expr {$oy + $by1}] [expr {$ox + $bx1}] [expr {$oy + $by1}]
            getcell $unit

            # Drop a metal2 stub from each pad to its track
            lassign $pair upper_net lower_net
            set cx [expr {$ox + ($ux1 + $ux2) / 2}]
            set half [expr {$stub_width / 2}]
            set ty [dict get $lower_y $lower_net]
            lubra::mirror::paint_rect metal2 [expr {$cx - $half}] $ty [expr {$cx + $half}] [expr {$oy + $ly2}]
            lubra::mirror::paint_rect via2 [expr {$cx - $via_size / 2}] [expr {$ty + 10}] [expr {$cx + $via_size / 2}] [expr {$ty + 10 + $via_size}]
            set ty [dict get $upper_y $upper_net]
            lubra::mirror::paint_rect metal2 [expr {$cx - $half}] [expr {$oy + $uy1}] [expr {$cx + $half}] [expr {$ty + $track_width}]
            lubra::mirror::paint_rect via2 [expr {$cx - $via_size / 2}] [expr {$ty + 10}] [expr {$cx + $via_size / 2}] [expr {$ty + 10 + $via_size}]
        }

        # Draw the tracks over their spans, body across the whole array
        foreach levels [list $lower_y $upper_y] spans_of [list $spans $upper_spans] {
            dict for {net ty} $levels {
                if {$net eq "body"} {
                    set x1 [expr {-$margin - $track_width}]
                    set x2 [expr {$right + $track_width}]
                    lappend body $ty
                } else {
                    lassign [dict get $spans_of $net] low high
                    set x1 [expr {$low - $via_size / 2 - 10}]
                    if {[dict exists $strap_x $net]} {
                        set x1 $low
                    }
                    set x2 [expr {$high + $via_size / 2 + 10}]
                    dict lappend tracks $net $ty
                }
                lubra::mirror::paint_rect metal3 $x1 $ty $x2 [expr {$ty + $track_width}]
            }
        }
        set y [expr {$upper_base + ($upper_count - 1) * $track_pitch + $track_width + $margin}]
    }

    set ports [lubra::mirror::join_straps $straps $strap_x $tracks]

    dict create left [expr {-$margin - $track_width}] right [expr {$right + $track_width}] \
        bottom [expr {-$margin}] top $y body [lsort -integer $body] ports $ports diffusion {}
}

# Draw a resistor array case as cell NAME and label its ports
proc lubra::rppd::build {case} {
    set name [dict get $case name]
    set ports [lubra::Ports rppd_array $case]
    puts "build: $name (rppd_array, w [dict get $case w] l [dict get $case l], [dict get $case join], pattern [dict get $case pattern])"

    # Draw each segment with the contact row that CntB.h1 allows and no guard ring of its own
    lubra::mirror::unit_array $case rppd [list w [dict get $case w] l [dict get $case l] m 1 nx 1 guard 0 bar 0] lubra::rppd $ports
}
