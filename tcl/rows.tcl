# Device rows with a routed channel

namespace eval lubra::rows {
    # Internal Magic units are 5 nm
    variable via_size 40
    variable patch 10
    variable metal1_space 36
    variable gap 42
    variable empty 200
    variable rail_clearance 60
    variable well_margin 124
    variable strap_width 120
    variable rail_metal 80
    variable oxide_margin 54
    variable stack_pitch 800
    variable connector_width 60
    variable channel_margin 0

    # Row above the channel and row below it
    variable sides {
        top {model sg13_hv_pmos tap ntap}
        bottom {model sg13_hv_nmos tap ptap}
    }
    variable keys {name netlist top bottom rails ports pairs}
    variable required {name netlist top bottom rails ports}

    variable layers {
        sg13_hv_nmos {diff hvndiff contact hvndiffc gate hvnmos}
        sg13_hv_pmos {diff hvpdiff contact hvpdiffc gate hvpmos}
    }
}

# Read a row table: a file holding one dict, never run as a script
proc lubra::rows::read {path} {
    variable keys
    variable required
    set shown [lubra::Show $path]
    set text [lubra::ReadFile $path "row table"]
    set text [join [lsearch -all -inline -not -regexp [split $text \n] {^\s*#}] \n]
    if {![string is list $text] || [llength $text] % 2} {
        lubra::Refuse "row table $shown is not a dict"
    }
    set seen {}
    foreach {key value} $text {
        if {$key ni $keys} {
            lubra::Refuse "row table $shown has unknown key [lubra::Show $key]"
        }
        if {$key in $seen} {
            lubra::Refuse "row table $shown gives key $key twice"
        }
        lappend seen $key
    }
    foreach key $required {
        if {$key ni $seen} {
            lubra::Refuse "row table $shown has no key $key"
        }
    }
    if {![dict exists $text pairs]} {
        dict set text pairs {}
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} [dict get $text name]]} {
        lubra::Refuse "row table $shown names cell [lubra::Show [dict get $text name]], not a letter followed by letters, digits or _"
    }
    return $text
}

# Check a row table against its netlist and list the placed copies of each column
proc lubra::rows::check {table netlist} {
    variable sides
    set devices [dict get $netlist devices]
    set ports [dict get $netlist ports]
    set rails [dict get $table rails]

    # Check the rails
    if {![string is list $rails] || [llength $rails] != 4 || [lsort [dict keys $rails]] ne {bottom top}} {
        lubra::Refuse "rails [lubra::Show $rails] is not {top NET bottom NET}"
    }
    dict for {side net} $rails {
        if {$net ni $ports} {
            lubra::Refuse "rail net $net of the $side row is not a port of the netlist"
        }
    }
    if {[dict get $rails top] eq [dict get $rails bottom]} {
        lubra::Refuse "both rails are net [dict get $rails top]"
    }

    # Collect the nets of every device pin but bodies
    set pins [dict create]
    dict for {name device} $devices {
        foreach terminal {d g s} {
            dict lappend pins [dict get $device pins $terminal] $name
        }
    }

    # Check the columns
    set count [dict create]
    set columns [dict create]
    foreach side {top bottom} {
        set model [dict get $sides $side model]
        set list [dict get $table $side]
        if {![string is list $list]} {
            lubra::Refuse "$side row [lubra::Show $list] is not a list"
        }
        set placed {}
        foreach entry $list {
            if {$entry eq "-"} {
                lappend placed {}
                continue
            }
            if {$entry eq "|"} {
                lappend placed |
                continue
            }
            if {![string is list $entry] || [llength $entry] ni {1 2} || ([llength $entry] == 2 && [lindex $entry 1] ne "flip")} {
                lubra::Refuse "$side row entry [lubra::Show $entry] is not -, |, a device, or a device and flip"
            }
            set name [lindex $entry 0]
            if {![dict exists $devices $name]} {
                lubra::Refuse "$side row places device [lubra::Show $name], which the netlist lacks"
            }
            set device [dict get $devices $name]
            if {[dict get $device model] ne $model} {
                lubra::Refuse "$side row places device $name, a [dict get $device model], in the row of $model"
            }
            if {[dict get $device pins b] ne [dict get $rails $side]} {
                lubra::Refuse "device $name has body [dict get $device pins b], but the $side row is tied to [dict get $rails $side]"
            }
            dict incr count $name
            lappend placed [list $name [expr {[llength $entry] == 2}]]
        }
        dict set columns $side $placed
    }
    if {[llength [dict get $columns top]] != [llength [dict get $columns bottom]]} {
        lubra::Refuse "the top row has [llength [dict get $columns top]] columns and the bottom row [llength [dict get $columns bottom]]"
    }
    if {[lsearch -all -exact [dict get $columns top] |] ne [lsearch -all -exact [dict get $columns bottom] |]} {
        lubra::Refuse "the rows split their bands at columns [lsearch -all -exact [dict get $columns top] |] and [lsearch -all -exact [dict get $columns bottom] |]"
    }

    # Place each device as often as its multiplier, at a size the kit draws
    dict for {name device} $devices {
        set placed [expr {[dict exists $count $name] ? [dict get $count $name] : 0}]
        if {$placed != [dict get $device m]} {
            lubra::Refuse "device $name has m=[dict get $device m] but is placed $placed times"
        }
        set least [dict get $lubra::minimum [dict get $device model]]
        set finger [expr {[dict get $device w] / double([dict get $device ng])}]
        if {$finger < [dict get $least w] - 1e-9 || abs($finger * 100 - round($finger * 100)) > 1e-6} {
            lubra::Refuse [format "device %s has fingers of %.4g um, under %s um or off the 10 nm grid" $name $finger [dict get $least w]]
        }
        set length [dict get $device l]
        if {$length < [dict get $least l] - 1e-9 || abs($length * 200 - round($length * 200)) > 1e-6} {
            lubra::Refuse "device $name has l=$length um, under [dict get $least l] um or off the 5 nm grid"
        }
    }

    # Check ports and pairs
    set sided [dict get $table ports]
    if {![string is list $sided] || [llength $sided] % 2} {
        lubra::Refuse "ports [lubra::Show $sided] is not a dict of nets and sides"
    }
    dict for {net side} $sided {
        if {$net ni $ports} {
            lubra::Refuse "port [lubra::Show $net] is not a port of the netlist"
        }
        if {$side ni {left right}} {
            lubra::Refuse "port $net leaves by [lubra::Show $side], not left or right"
        }
        if {$net in [dict values $rails]} {
            lubra::Refuse "port $net is a rail, which is labelled on its Metal4 strap"
        }
    }
    foreach net $ports {
        if {$net ni [dict values $rails] && ![dict exists $sided $net]} {
            lubra::Refuse "port $net of the netlist has no side in the row table"
        }
        if {![dict exists $pins $net]} {
            lubra::Refuse "port $net of the netlist reaches no device"
        }
    }
    foreach pair [Pairs $table] {
        if {[llength $pair] != 2} {
            lubra::Refuse "pair [lubra::Show $pair] is not two nets"
        }
        foreach net $pair {
            if {![dict exists $pins $net]} {
                lubra::Refuse "pair [lubra::Show $pair] names net [lubra::Show $net], which the netlist lacks"
            }
        }
        if {[dict exists $sided [lindex $pair 0]] && [dict exists $sided [lindex $pair 1]] &&
            [dict get $sided [lindex $pair 0]] ne [dict get $sided [lindex $pair 1]]} {
            lubra::Refuse "pair [lubra::Show $pair] leaves by two sides"
        }
    }

    # Refuse a net that reaches one pin and no port
    dict for {net names} $pins {
        if {[llength $names] == 1 && $net ni $ports} {
            lubra::Refuse "net $net reaches only device [lindex $names 0] and is no port"
        }
    }
    return $columns
}

# List the devices placed in the columns as side, column index, name and flip
proc lubra::rows::Placed {columns} {
    set placed {}
    foreach side {top bottom} {
        set index 0
        foreach entry [dict get $columns $side] {
            if {$entry ni {{} |}} {
                lappend placed $side $index {*}$entry
            }
            incr index
        }
    }
    return $placed
}

proc lubra::rows::Pairs {table} {
    expr {[dict exists $table pairs] ? [dict get $table pairs] : {}}
}

# Read the shapes of a generated device that placement needs, in its own units
proc lubra::rows::geometry {path model} {
    variable layers
    set names [dict get $layers $model]
    set rects [lubra::mirror::mag_rects $path]
    foreach layer [list [dict get $names contact] polycont metal1] {
        if {![dict exists $rects $layer]} {
            lubra::Refuse "device $path has no $layer"
        }
    }

    # Bound the device and its active area
    set box {}
    dict for {layer list} $rects {
        if {$layer in {nwell pwell labels properties checkpaint}} {
            continue
        }
        foreach rect $list {
            set box [lubra::mirror::union $box $rect]
        }
    }
    set diff {}
    foreach layer [dict values $names] {
        foreach rect [expr {[dict exists $rects $layer] ? [dict get $rects $layer] : {}}] {
            set diff [lubra::mirror::union $diff $rect]
        }
    }

    # Join each gate contact with the Metal1 at its height into one pad
    set polyconts [lsort -integer -index 0 [dict get $rects polycont]]
    set pad {}
    foreach contact $polyconts {
        set pad [lubra::mirror::union $pad $contact]
    }
    lassign $pad px1 py1 px2 py2
    foreach rect [dict get $rects metal1] {
        lassign $rect x1 y1 x2 y2
        if {$y1 >= $py1 && $y2 <= $py2} {
            set pad [lubra::mirror::union $pad $rect]
        }
    }

    # Take the drain side from the kit's label
    set text [lubra::ReadFile $path device]
    set scale [expr {[regexp -line {^magscale (\d+) (\d+)$} $text -> a b] ? 2 * $a / $b : 2}]
    set drain ""
    foreach {- x label} [regexp -all -inline -line {^rlabel \S+ (-?\d+) -?\d+ -?\d+ -?\d+ \d+ (\S+)$} $text] {
        if {[regexp {^D[0-9]*$} $label] && ($drain eq "" || $x * $scale < $drain)} {
            set drain [expr {$x * $scale}]
        }
    }
    set contacts [lsort -integer -index 0 [dict get $rects [dict get $names contact]]]
    if {$drain eq ""} {
        lubra::Refuse "device $path has no drain label"
    }
    set first_drain [expr {$drain <= [lindex $contacts 0 2]}]
    return [dict create box $box diff $diff pad $pad gate [lindex $polyconts 0] contacts $contacts first_drain $first_drain]
}

# Pins and Metal1 of one device placed at ox oy: return {drops shapes supply}, with
# drops as {net x y} at the lower edge of their via and supply as the Metal1 of each
# source or drain on the rail net
proc lubra::rows::Pins {side device geometry flip ox oy rail_net} {
    variable via_size
    variable patch
    variable metal1_space
    set pitch $lubra::channel::drop_pitch
    set pins [dict get $device pins]
    lassign [dict get $geometry pad] px1 py1 px2 py2
    lassign [dict get $geometry gate] gx1 gy1 gx2 gy2
    set gx [expr {$ox + ($gx1 + $gx2) / 2}]
    set h [expr {$via_size / 2}]
    set drops {}
    set shapes {}
    set supply {}

    # Land the gate via on the pad, on its channel side
    if {$side eq "top"} {
        set vy1 [expr {$oy + $py2 - $patch - $via_size}]
    } else {
        set vy1 [expr {$oy + $py1 + $patch}]
    }
    lappend drops [list [dict get $pins g] $gx $vy1]
    lappend shapes [list metal1 [expr {$gx - $h - $patch}] [expr {$vy1 - $patch}] [expr {$gx + $h + $patch}] [expr {$vy1 + $via_size + $patch}]]

    # Land a via on each source and drain that is not the rail, away from the gate
    set drain_next [expr {[dict get $geometry first_drain] != $flip}]
    foreach contact [dict get $geometry contacts] {
        lassign $contact cx1 cy1 cx2 cy2
        set net [dict get $pins [expr {$drain_next ? "d" : "s"}]]
        set drain_next [expr {!$drain_next}]
        set cx [expr {$ox + ($cx1 + $cx2) / 2}]
        if {$net eq $rail_net} {
            lappend supply [list [expr {$ox + $cx1 - $patch}] [expr {$oy + $cy1}] [expr {$ox + $cx2 + $patch}] [expr {$oy + $cy2}]]
            continue
        }
        set x $cx
        if {abs($cx - $gx) < $pitch} {
            set x [expr {$cx < $gx ? $gx - $pitch : $gx + $pitch}]
        }
        if {$side eq "top"} {
            set vy1 [expr {$oy + max($cy1, $py2 + $metal1_space + $patch)}]
        } else {
            set vy1 [expr {$oy + min($cy2, $py1 - $metal1_space - $patch) - $via_size}]
        }
        lappend drops [list $net $x $vy1]
        lappend shapes [list metal1 [expr {min($x - $h, $ox + $cx1) - $patch}] [expr {$vy1 - $patch}] \
            [expr {max($x + $h, $ox + $cx2) + $patch}] [expr {$vy1 + $via_size + $patch}]]
    }
    list $drops $shapes $supply
}

# Place the rows and route the channel. UNITS gives per device name its unit cell and
# geometry. Return a dict of instances {unit ox oy}, shapes {layer x1 y1 x2 y2}, labels
# {net layer x1 y1 x2 y2} in port order, tracks, the cell box and the levels.
proc lubra::rows::plan {table netlist units} {
    variable via_size
    variable patch
    variable gap
    variable empty
    variable rail_clearance
    variable well_margin
    variable strap_width
    variable rail_metal
    variable oxide_margin
    variable stack_pitch
    variable connector_width
    variable channel_margin
    variable sides
    set columns [check $table $netlist]
    set devices [dict get $netlist devices]
    set rails [dict get $table rails]
    set pitch $lubra::channel::drop_pitch
    set endcap $lubra::channel::endcap
    set h [expr {$via_size / 2}]

    # Measure each column's reach either side of its centre
    set count [llength [dict get $columns top]]
    set reach_left [lmap entry [dict get $columns top] {expr {$entry eq "|" ? 0 : $empty / 2}}]
    set reach_right $reach_left
    set band_of {}
    set band 0
    foreach entry [dict get $columns top] {
        if {$entry eq "|"} {
            incr band
        }
        lappend band_of $band
    }
    set placed [Placed $columns]
    foreach {side index name flip} $placed {
        set geometry [dict get $units $name geometry]
        lassign [dict get $geometry diff] dx1 - dx2 -
        set centre [expr {($dx1 + $dx2) / 2}]
        lassign [Pins $side [dict get $devices $name] $geometry $flip [expr {-$centre}] 0 [dict get $rails $side]] drops shapes
        lassign [dict get $geometry box] bx1 - bx2 -
        set low [expr {$bx1 - $centre}]
        set high [expr {$bx2 - $centre}]
        foreach drop $drops {
            set low [expr {min($low, [lindex $drop 1] - $h - $patch)}]
            set high [expr {max($high, [lindex $drop 1] + $h + $patch)}]
        }
        lset reach_left $index [expr {max([lindex $reach_left $index], -$low)}]
        lset reach_right $index [expr {max([lindex $reach_right $index], $high)}]
    }

    # Centre the columns
    set centres {}
    set x 0
    for {set index 0} {$index < $count} {incr index} {
        if {$index > 0} {
            set x [expr {$x + [lindex $reach_right $index-1] + $gap + [lindex $reach_left $index]}]
        } else {
            set x [lindex $reach_left 0]
        }
        lappend centres $x
    }
    set row_x1 0
    set row_x2 [expr {[lindex $centres end] + [lindex $reach_right end]}]

    # Place each row on its gate pads, top row pads at y 0 for now
    set instances {}
    set shapes {}
    set drops {}
    set drop_bands {}
    set supplies {}
    set extent [dict create top {} bottom {}]
    set diffs [dict create top {} bottom {}]
    foreach {side index name flip} $placed {
        set unit [dict get $units $name unit]
        set geometry [dict get $units $name geometry]
        lassign [dict get $geometry diff] dx1 dy1 dx2 dy2
        lassign [dict get $geometry pad] px1 py1 px2 py2
        set ox [expr {[lindex $centres $index] - ($dx1 + $dx2) / 2}]
        set oy [expr {$side eq "top" ? -$py1 : -$py2}]
        lappend instances [list $side $unit $ox $oy]
        lassign [Pins $side [dict get $devices $name] $geometry $flip $ox $oy [dict get $rails $side]] pins metal supply
        foreach pin $pins {
            lappend drops [list $side {*}$pin]
            lappend drop_bands [lindex $band_of $index]
        }
        foreach rect $metal {
            lappend shapes [list $side {*}$rect]
        }
        foreach rect $supply {
            dict lappend supplies $side $rect
        }
        lassign [dict get $geometry box] bx1 by1 bx2 by2
        dict set extent $side [lubra::mirror::union [dict get $extent $side] [list [expr {$ox + $bx1}] [expr {$oy + $by1}] [expr {$ox + $bx2}] [expr {$oy + $by2}]]]
        dict lappend diffs $side [list [expr {$ox + $dx1}] [expr {$oy + $dy1}] [expr {$ox + $dx2}] [expr {$oy + $dy2}]]
    }
    foreach side {top bottom} {
        if {[dict get $extent $side] eq {}} {
            lubra::Refuse "the $side row holds no device"
        }
    }

    # Order the tracks
    set pins {}
    foreach drop $drops {
        lassign $drop side net x vy1
        lappend pins [list $net $side $x]
    }
    if {$pins eq {}} {
        lubra::Refuse "no net crosses the channel"
    }

    # Give each net the bands from its first pin to its last, ports to their side
    set bands [dict create]
    foreach drop $drops band $drop_bands {
        set net [lindex $drop 1]
        if {[dict exists $bands $net]} {
            lassign [dict get $bands $net] first last
            dict set bands $net [list [expr {min($first, $band)}] [expr {max($last, $band)}]]
        } else {
            dict set bands $net [list $band $band]
        }
    }
    dict for {net side} [dict get $table ports] {
        lassign [dict get $bands $net] first last
        dict set bands $net [expr {$side eq "left" ? [list 0 $last] : [list $first [lindex $band_of end]]}]
    }

    # Place the Metal4 connector of each rail net in the channel, and widen its bands
    # to every band that its track reaches around the connector
    set connectors [dict create]
    set taken {}
    dict for {side net} $rails {
        if {![dict exists $bands $net]} {
            continue
        }
        set connector [Connector $net $pins $taken]
        lappend taken $connector
        dict set connectors $side $connector
        set low [expr {$connector - 2 * $connector_width}]
        set high [expr {$connector + 2 * $connector_width}]
        lassign [dict get $bands $net] first last
        foreach centre $centres left $reach_left right $reach_right band $band_of {
            if {$centre - $left <= $high && $centre + $right >= $low} {
                set first [expr {min($first, $band)}]
                set last [expr {max($last, $band)}]
            }
        }
        dict set bands $net [list $first $last]
    }
    set levels [lubra::channel::order $pins [Pairs $table] $bands]
    set depth [expr {[tcl::mathfunc::max {*}[dict values $levels]] + 1}]

    # Lower the bottom row under the channel
    set top_low [tcl::mathfunc::min {*}[lmap drop $drops {expr {[lindex $drop 0] eq "top" ? [lindex $drop 3] - $endcap : [continue]}}]]
    set bottom_high [tcl::mathfunc::max {*}[lmap drop $drops {expr {[lindex $drop 0] eq "bottom" ? [lindex $drop 3] + $via_size + $endcap : [continue]}}]]
    set channel_top [expr {$top_low - $channel_margin}]
    set channel_bottom [expr {$channel_top - ($depth - 1) * $lubra::channel::track_pitch - $lubra::channel::track_width - $channel_margin}]
    set shift [expr {$channel_bottom - $bottom_high}]

    # Lower it further where a shallow channel would bring its diffusion within NW.d1 of the n-well
    set well_bottom [expr {[tcl::mathfunc::min {*}[lmap rect [dict get $diffs top] {lindex $rect 1}]] - $well_margin}]
    set highest [expr {[tcl::mathfunc::max {*}[lmap rect [dict get $diffs bottom] {lindex $rect 3}]] + $shift}]
    if {$highest > $well_bottom - $well_margin} {
        incr shift [expr {$well_bottom - $well_margin - $highest}]
    }

    set moved {}
    foreach instance $instances {
        lassign $instance side unit ox oy
        lappend moved [list $unit $ox [expr {$side eq "bottom" ? $oy + $shift : $oy}]]
    }
    set instances $moved
    set placed_shapes {}
    foreach shape $shapes {
        lassign $shape side layer x1 y1 x2 y2
        if {$side eq "bottom"} {
            incr y1 $shift
            incr y2 $shift
        }
        lappend placed_shapes [list $layer $x1 $y1 $x2 $y2]
    }
    set channel_pins {}
    foreach drop $drops {
        lassign $drop side net x vy1
        if {$side eq "top"} {
            lappend channel_pins [list $net top $x [expr {$vy1 + $via_size + $endcap}]]
        } else {
            lappend channel_pins [list $net bottom $x [expr {$vy1 + $shift - $endcap}]]
        }
        lappend placed_shapes [list via1 [expr {$x - $h}] [expr {$side eq "bottom" ? $vy1 + $shift : $vy1}] \
            [expr {$x + $h}] [expr {($side eq "bottom" ? $vy1 + $shift : $vy1) + $via_size}]]
    }
    lassign [dict get $extent bottom] ex1 ey1 ex2 ey2
    dict set extent bottom [list $ex1 [expr {$ey1 + $shift}] $ex2 [expr {$ey2 + $shift}]]
    dict set diffs bottom [lmap rect [dict get $diffs bottom] {
        lassign $rect x1 y1 x2 y2
        list $x1 [expr {$y1 + $shift}] $x2 [expr {$y2 + $shift}]
    }]

    # Place the rails beyond each row
    set tap_half [expr {$lubra::ring::tap_width / 2}]
    set rail_y [dict create \
        top [expr {[lindex [dict get $extent top] 3] + $rail_clearance + $tap_half}] \
        bottom [expr {[lindex [dict get $extent bottom] 1] - $rail_clearance - $tap_half}]]
    set well_x1 [expr {$row_x1 - $tap_half - $well_margin}]
    set well_x2 [expr {$row_x2 + $tap_half + $well_margin}]
    set top_diff [lindex [lsort -integer -index 1 [dict get $diffs top]] 0 1]
    set well [list $well_x1 [expr {$top_diff - $well_margin}] $well_x2 [expr {[dict get $rail_y top] + $tap_half + $well_margin}]]
    set cell [list $well_x1 [expr {[dict get $rail_y bottom] - $strap_width / 2}] $well_x2 [expr {max([lindex $well 3], [dict get $rail_y top] + $strap_width / 2)}]]
    lassign $cell cell_x1 cell_y1 cell_x2 cell_y2

    # Join each source or drain on the rail
    foreach side {top bottom} {
        set y [dict get $rail_y $side]
        foreach rect [expr {[dict exists $supplies $side] ? [dict get $supplies $side] : {}}] {
            lassign $rect x1 y1 x2 y2
            if {$side eq "bottom"} {
                incr y1 $shift
                incr y2 $shift
            }
            lappend placed_shapes [list metal1 $x1 [expr {min($y1, $y)}] $x2 [expr {max($y2, $y)}]]
        }
    }

    # Route the channel, ports to their side of the cell
    set spans [dict create]
    dict for {net side} [dict get $table ports] {
        dict set spans $net [expr {$side eq "left" ? [list $cell_x1 $cell_x1] : [list $cell_x2 $cell_x2]}]
    }
    set strap_connectors {}
    dict for {side connector} $connectors {
        set net [dict get $rails $side]
        lappend strap_connectors $side $net $connector
        dict set spans $net [list [expr {$connector - $connector_width}] [expr {$connector + $connector_width}]]
    }
    lassign [lubra::channel::shapes $channel_pins $levels $channel_top $spans] routed tracks extents
    lappend placed_shapes {*}$routed

    # Tie rail nets in the channel to their strap
    foreach {side net connector} $strap_connectors {
        set y [dict get $tracks $net]
        set strap [dict get $rail_y $side]
        set c [expr {$connector_width / 2}]
        lappend placed_shapes [list via3 [expr {$connector - $h}] $y [expr {$connector + $h}] [expr {$y + $via_size}]]
        lappend placed_shapes [list metal4 [expr {$connector - $c}] [expr {min($y - $endcap, $strap)}] \
            [expr {$connector + $c}] [expr {max($y + $via_size + $endcap, $strap)}]]
    }

    # Draw rails, straps and the stacks between them
    set rail_shapes {}
    foreach side {top bottom} {
        set y [dict get $rail_y $side]
        lappend rail_shapes [list rail [dict get $sides $side tap] $row_x1 $y $row_x2 $y]
        lappend placed_shapes [list metal1 [expr {$row_x1 - $rail_metal / 2}] [expr {$y - $rail_metal / 2}] \
            [expr {$row_x2 + $rail_metal / 2}] [expr {$y + $rail_metal / 2}]]
        lappend placed_shapes [list metal4 $cell_x1 [expr {$y - $strap_width / 2}] $cell_x2 [expr {$y + $strap_width / 2}]]
        set stacks [expr {max(1, ($row_x2 - $row_x1) / $stack_pitch)}]
        for {set k 0} {$k <= $stacks} {incr k} {
            set x [expr {$row_x1 + 40 + (($row_x2 - $row_x1 - 80) * $k / $stacks)}]
            lappend placed_shapes \
                [list metal1 [expr {$x - $h - $patch}] [expr {$y - $h - $patch}] [expr {$x + $h + $patch}] [expr {$y + $h + $patch}]] \
                [list via1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]] \
                [list metal2 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]] \
                [list via2 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]] \
                [list metal3 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]] \
                [list via3 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
        }
    }
    lappend placed_shapes [list nwell {*}$well]

    # Cover both rows, their rails and the channel with one thick-oxide area, because
    # the oxide that Magic grows around devices of unequal width leaves notches narrower
    # than TGO.f, and the two rows' own areas can lie closer than TGO.e over a shallow channel
    set oxide [list [list [expr {$row_x1 - $tap_half - $oxide_margin}] [expr {[dict get $rail_y bottom] - $tap_half - $oxide_margin}] \
        [expr {$row_x2 + $tap_half + $oxide_margin}] [expr {[dict get $rail_y top] + $tap_half + $oxide_margin}]]]

    # Label ports in netlist order: rails on their strap, the rest at their track end
    set labels {}
    foreach net [dict get $netlist ports] {
        if {$net in [dict values $rails]} {
            set rail_side [expr {[dict get $rails top] eq $net ? "top" : "bottom"}]
            set y [dict get $rail_y $rail_side]
            lappend labels [list $net metal4 $cell_x1 [expr {$y - 20}] [expr {$cell_x1 + 40}] [expr {$y + 20}]]
        } else {
            set y [dict get $tracks $net]
            set x [expr {[dict get $table ports $net] eq "left" ? $cell_x1 : $cell_x2 - 40}]
            lappend labels [list $net metal3 $x $y [expr {$x + 40}] [expr {$y + 40}]]
        }
    }

    dict create instances $instances shapes $placed_shapes rails $rail_shapes labels $labels \
        tracks $tracks extents $extents levels $levels bands $bands box $cell drops $channel_pins oxide $oxide
}

# Find an x on the track of a rail net for its Metal4 connector, clear of the drops
# of that net and of the connectors already taken
proc lubra::rows::Connector {net pins taken} {
    variable connector_width
    set pitch $lubra::channel::drop_pitch
    set xs [lsort -integer [lmap pin $pins {expr {[lindex $pin 0] eq $net ? [lindex $pin 2] : [continue]}}]]
    set x [expr {[lindex $xs 0] + $pitch}]
    while 1 {
        set clear 1
        foreach other $xs {
            if {abs($other - $x) < $pitch} {
                set clear 0
            }
        }
        foreach other $taken {
            if {abs($other - $x) < 2 * $connector_width + $pitch} {
                set clear 0
            }
        }
        if {$clear} {
            return $x
        }
        incr x [expr {$pitch / 2}]
    }
}
