# Channel routing between two device rows

namespace eval lubra::channel {
    # Internal Magic units are 5 nm
    variable drop_width 40
    variable drop_pitch 84
    variable track_width 40
    variable track_pitch 82
    variable via_size 40

    # Metal2 and Metal3 end past a via, and their shortest piece for the area rules
    variable endcap 10
    variable shortest 150
}

# Order the tracks from the top of the channel down. PINS lists {net side x}, side top
# or bottom, at the centre of the Metal2 drop that reaches the track. Each net gets
# exactly one track. A top drop and a bottom drop that overlap in x make the top net's
# track lie at least two levels above the bottom one's, so that the drop ends keep
# their space. PAIRS lists nets that run on neighbouring tracks. BANDS gives per net
# the first and last band of the channel that its track crosses (default 0 0); nets
# whose bands do not meet may take the same level. Return {net level} pairs, level 0
# at the top.
proc lubra::channel::order {pins {pairs {}} {bands {}}} {
    variable drop_pitch

    # Collect nets and the drops of each side
    set nets {}
    set left [dict create]
    foreach pin $pins {
        if {[llength $pin] != 3 || [lindex $pin 1] ni {top bottom} || ![string is integer -strict [lindex $pin 2]]} {
            lubra::Refuse "channel pin [lubra::Show $pin] is not a net, top or bottom, and an x in internal units"
        }
        lassign $pin net side x
        if {$net ni $nets} {
            lappend nets $net
            dict set left $net $x
        }
        dict set left $net [expr {min([dict get $left $net], $x)}]
    }

    # Group each pair into one node
    set node [dict create]
    foreach net $nets {
        dict set node $net $net
    }
    set members [dict create]
    foreach pair $pairs {
        if {[llength $pair] != 2 || [lindex $pair 0] eq [lindex $pair 1]} {
            lubra::Refuse "channel pair [lubra::Show $pair] is not two different nets"
        }
        foreach net $pair {
            if {$net ni $nets} {
                lubra::Refuse "channel pair [lubra::Show $pair] names net $net, which has no pin in the channel"
            }
            if {[dict get $node $net] ne $net} {
                lubra::Refuse "channel pair [lubra::Show $pair] names net $net, which is in another pair"
            }
        }
        set name [join $pair +]
        foreach net $pair {
            dict set node $net $name
        }
        dict set members $name $pair
    }

    # Find which net must lie above which
    set above [dict create]
    foreach top $pins {
        lassign $top net_top side_top x_top
        if {$side_top ne "top"} {
            continue
        }
        foreach bottom $pins {
            lassign $bottom net_bottom side_bottom x_bottom
            if {$side_bottom ne "bottom" || $net_bottom eq $net_top || abs($x_top - $x_bottom) >= $drop_pitch} {
                continue
            }
            dict set above [list $net_top $net_bottom] [list $x_top $x_bottom]
        }
    }

    # Order the members of each pair
    dict for {name pair} $members {
        lassign $pair first second
        set down [dict exists $above [list $first $second]]
        set up [dict exists $above [list $second $first]]
        if {$down && $up} {
            lubra::Refuse "nets $first and $second must run side by side, but drops at x [Um [lindex [dict get $above [list $first $second]] 0]] and [Um [lindex [dict get $above [list $second $first]] 0]] um need each above the other"
        }
        if {$up} {
            dict set members $name [list $second $first]
        }
    }

    # Sort the nodes, leftmost pin first among those that are free
    set nodes [lsort -unique [dict values $node]]
    set before [dict create]
    foreach item $nodes {
        dict set before $item {}
    }
    dict for {edge where} $above {
        lassign $edge upper lower
        set a [dict get $node $upper]
        set b [dict get $node $lower]
        if {$a ne $b && $a ni [dict get $before $b]} {
            dict lappend before $b $a
        }
    }
    set sorted {}
    set waiting $nodes
    while {[llength $waiting] > 0} {
        set free {}
        foreach item $waiting {
            if {[llength [lmap a [dict get $before $item] {expr {$a in $sorted ? [continue] : $a}}]] == 0} {
                lappend free $item
            }
        }
        if {$free eq {}} {
            lubra::Refuse "channel drops need nets [join [lsort [concat {*}[lmap item $waiting {expr {[dict exists $members $item] ? [dict get $members $item] : $item}}]]] {, }] each above another, in a loop; move a device or swap its source and drain"
        }
        set first [lindex [lsort -command [list lubra::channel::Leftmost $left $members] $free] 0]
        lappend sorted $first
        set waiting [lsearch -all -inline -not -exact $waiting $first]
    }

    # Fill the levels from the top, in sorted order. A net takes a level only below every
    # net that must lie above it, with one level between them, and only where no net of
    # a band it spans holds that level. A pair holds its levels and any between them.
    set spans [dict merge [dict map {net x} $left {list 0 0}] $bands]
    set levels [dict create]
    set held [dict create]
    set waiting $sorted
    set level 0
    while {[llength $waiting] > 0} {
        set still {}
        foreach item $waiting {
            set group [expr {[dict exists $members $item] ? [dict get $members $item] : [list $item]}]
            set wanted [Wanted $group $level $above $levels]
            if {$wanted eq "" || ![Free $held $wanted $spans]} {
                lappend still $item
                continue
            }
            set top [lindex $wanted 1]
            set bottom [lindex $wanted end]
            set span [Union [lmap net $group {dict get $spans $net}]]
            for {set k $top} {$k <= $bottom} {incr k} {
                dict lappend held $k $span
            }
            foreach {net net_level} $wanted {
                dict set levels $net $net_level
            }
        }
        set waiting $still
        incr level
    }
    return $levels
}

# Levels for the members of a group with its first member at LEVEL, or "" where a
# net above one of them leaves too little room
proc lubra::channel::Wanted {group level above levels} {
    set wanted {}
    set next $level
    set previous ""
    foreach net $group {
        if {$previous ne "" && [dict exists $above [list $previous $net]]} {
            incr next
        }
        dict for {edge where} $above {
            lassign $edge upper lower
            if {$lower ne $net || $upper in $group} {
                continue
            }
            if {![dict exists $levels $upper] || [dict get $levels $upper] + 2 > $next} {
                return ""
            }
        }
        lappend wanted $net $next
        set previous $net
        incr next
    }
    return $wanted
}

# Whether the levels wanted are free over the bands of each net
proc lubra::channel::Free {held wanted spans} {
    foreach {net level} $wanted {
        lassign [dict get $spans $net] first last
        foreach other [expr {[dict exists $held $level] ? [dict get $held $level] : {}}] {
            lassign $other a b
            if {$first <= $b && $a <= $last} {
                return 0
            }
        }
    }
    return 1
}

proc lubra::channel::Union {spans} {
    set first [tcl::mathfunc::min {*}[lmap span $spans {lindex $span 0}]]
    set last [tcl::mathfunc::max {*}[lmap span $spans {lindex $span 1}]]
    list $first $last
}

proc lubra::channel::Leftmost {left members a b} {
    set xa [tcl::mathfunc::min {*}[lmap net [expr {[dict exists $members $a] ? [dict get $members $a] : [list $a]}] {dict get $left $net}]]
    set xb [tcl::mathfunc::min {*}[lmap net [expr {[dict exists $members $b] ? [dict get $members $b] : [list $b]}] {dict get $left $net}]]
    if {$xa != $xb} {
        return [expr {$xa < $xb ? -1 : 1}]
    }
    string compare $a $b
}

proc lubra::channel::Um {value} {
    format %.3f [expr {$value * 0.005}]
}

# Shapes of the channel as {layer x1 y1 x2 y2}. TOP is the y of the top of the
# highest track, SPANS gives per net the x range its track must cover beyond its
# pins (ports to a cell edge). Drops start at the y given with each pin, on the far
# side of the via that joins them to the row. Return {shapes tracks extents} with
# tracks as {net y} at the lower edge of each and extents as {net {x1 x2}}.
proc lubra::channel::shapes {pins levels top {spans {}}} {
    variable drop_width
    variable drop_pitch
    variable track_width
    variable track_pitch
    variable via_size
    variable endcap
    variable shortest

    set shapes {}
    set track_y [dict create]
    foreach {net level} $levels {
        dict set track_y $net [expr {$top - $track_width - $level * $track_pitch}]
    }

    # Draw drops with a via at their track
    set low [dict create]
    set high [dict create]
    set vias [dict create]
    foreach pin $pins {
        lassign $pin net side x start
        if {![dict exists $track_y $net]} {
            lubra::Refuse "channel pin of net $net has no track"
        }
        set y [dict get $track_y $net]
        set h [expr {$drop_width / 2}]
        if {$side eq "top"} {
            set y1 [expr {$y - $endcap}]
            set y2 [expr {max($start, $y1 + $shortest)}]
        } else {
            set y2 [expr {$y + $track_width + $endcap}]
            set y1 [expr {min($start, $y2 - $shortest)}]
        }
        lappend shapes [list metal2 [expr {$x - $h}] $y1 [expr {$x + $h}] $y2]

        # Share the via of a drop of the same net that lies too close for a second one
        set near ""
        foreach other [expr {[dict exists $vias $net] ? [dict get $vias $net] : {}}] {
            if {abs($other - $x) < $drop_pitch} {
                set near $other
            }
        }
        if {$near eq ""} {
            lappend shapes [list via2 [expr {$x - $via_size / 2}] $y [expr {$x + $via_size / 2}] [expr {$y + $via_size}]]
            dict lappend vias $net $x
        } else {
            lappend shapes [list metal2 [expr {min($x, $near) - $h}] [expr {$y - $endcap}] [expr {max($x, $near) + $h}] [expr {$y + $track_width + $endcap}]]
        }
        set x1 [expr {$x - $h - $endcap}]
        set x2 [expr {$x + $h + $endcap}]
        if {[dict exists $low $net]} {
            set x1 [expr {min([dict get $low $net], $x1)}]
            set x2 [expr {max([dict get $high $net], $x2)}]
        }
        dict set low $net $x1
        dict set high $net $x2
    }

    # Draw tracks over their drops and spans, long enough for the area rule
    set tracks {}
    set extents {}
    dict for {net y} $track_y {
        set x1 [dict get $low $net]
        set x2 [dict get $high $net]
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] s1 s2
            set x1 [expr {min($x1, $s1)}]
            set x2 [expr {max($x2, $s2)}]
        }
        if {$x2 - $x1 < $shortest} {
            set x2 [expr {$x1 + $shortest}]
        }
        lappend shapes [list metal3 $x1 $y $x2 [expr {$y + $track_width}]]
        lappend tracks $net $y
        lappend extents $net [list $x1 $x2]
    }
    list $shapes $tracks $extents
}
