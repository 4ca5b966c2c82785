# Guard ring layout

namespace eval lubra::ring {
    # Internal Magic units are 5 nm
    variable tap_width 72
    variable metal_width 56
    variable contact_size 32
    variable well_margin 124
    variable densest_pitch 68
    variable grid_um 0.005

    variable layers {
        ptap {tap hvpsd contact hvpsc}
        ntap {tap hvnsd contact hvnsc}
    }
}

# Draw a closed ring on the centre lines of a box, with an n-well for ntap
proc lubra::ring::draw {kind left bottom right top {pitch ""}} {
    variable layers
    variable tap_width
    variable well_margin

    set names [dict get $layers $kind]
    set sides [list \
        [list $left $bottom $left $top] [list $right $bottom $right $top] \
        [list $left $bottom $right $bottom] [list $left $top $right $top]]
    foreach side $sides {
        lassign $side x1 y1 x2 y2
        Line $kind $x1 $y1 $x2 $y2
        Contacts [dict get $names contact] $pitch $x1 $y1 $x2 $y2
    }

    if {$kind eq "ntap"} {
        set grow [expr {$tap_width / 2 + $well_margin}]
        Paint nwell [expr {$left - $grow}] [expr {$bottom - $grow}] [expr {$right + $grow}] [expr {$top + $grow}]
    }
}

# Draw an inner tap strip on a centre line from one side of a ring to the other, its
# contacts kept clear of those of the sides
proc lubra::ring::strip {kind x1 y1 x2 y2 {pitch ""}} {
    variable layers
    variable tap_width
    variable contact_size

    set names [dict get $layers $kind]
    Line $kind $x1 $y1 $x2 $y2
    set inset [expr {$tap_width + $contact_size}]
    if {$y1 == $y2} {
        Contacts [dict get $names contact] $pitch [expr {$x1 + $inset}] $y1 [expr {$x2 - $inset}] $y2
    } else {
        Contacts [dict get $names contact] $pitch $x1 [expr {$y1 + $inset}] $x2 [expr {$y2 - $inset}]
    }
}

# Paint tap and Metal1 on a centre line
proc lubra::ring::Line {kind x1 y1 x2 y2} {
    variable layers
    variable tap_width
    variable metal_width
    foreach {layer width} [list [dict get $layers $kind tap] $tap_width metal1 $metal_width] {
        set h [expr {$width / 2}]
        Paint $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
    }
}

proc lubra::ring::Paint {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Place tap contacts along one side, at most pitch um apart
proc lubra::ring::Contacts {layer pitch x1 y1 x2 y2} {
    variable contact_size
    set h [expr {$contact_size / 2}]
    set count [Count $pitch $x1 $y1 $x2 $y2]
    if {$count == 0} {
        Paint $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
        return
    }
    for {set i 0} {$i <= $count} {incr i} {
        set cx [expr {$x1 + ($x2 - $x1) * $i / $count}]
        set cy [expr {$y1 + ($y2 - $y1) * $i / $count}]
        Paint $layer [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
    }
}

# Count the gaps between contacts of one side, or 0 for a strip of contacts
proc lubra::ring::Count {pitch x1 y1 x2 y2} {
    variable grid_um
    variable densest_pitch
    if {$pitch eq ""} {
        return 0
    }
    set length [expr {max($x2 - $x1, $y2 - $y1)}]
    set step [expr {int(floor($pitch / $grid_um + 1e-6))}]
    set count [expr {max(1, int(ceil(double($length) / $step)))}]

    # Fall back to the strip, whose cuts sit at the densest legal pitch, where even spacing would crowd the cuts
    if {$length / $count < $densest_pitch} {
        return 0
    }
    return $count
}

# Draw a stand-alone guard ring around its inner size and label body
proc lubra::ring::build {case} {
    variable tap_width
    variable metal_width
    variable grid_um

    set width [expr {round([dict get $case inner_w] / $grid_um)}]
    set height [expr {round([dict get $case inner_h] / $grid_um)}]
    set half [expr {$tap_width / 2}]
    set pitch [expr {[dict exists $case tap_pitch] ? [dict get $case tap_pitch] : ""}]
    puts "build: [dict get $case name] (guard_ring, [dict get $case ring], inner [dict get $case inner_w] x [dict get $case inner_h] um)"
    load [dict get $case name] -silent
    units internal

    # Draw the ring with its inner edge on the inner size
    draw [dict get $case ring] [expr {-$half}] [expr {-$half}] [expr {$width + $half}] [expr {$height + $half}] $pitch

    # Label body on the metal of the lower side
    set quarter [expr {$metal_width / 4}]
    box values [expr {$width / 2 - $quarter}] [expr {-$half - $quarter}] [expr {$width / 2 + $quarter}] [expr {-$half + $quarter}]
    label body c metal1
    port make 1
    return {body}
}
