# Layout checker

namespace eval ::lubra::check {
    namespace path ::lubra

    variable grid_um 0.005

    # Magic's lambda in um for each kit
    variable lambda {ihp-sg13g2 0.01}

    # Magic layers of each device's gate or body, and the ring kind it needs
    variable devices {
        sg13_hv_nmos {layers hvnmos kind ptap mos 1}
        sg13_hv_pmos {layers hvpmos kind ntap mos 1}
        cap_cmim     {layers {mimcap mimcapcontact} kind ptap mos 0}
        rppd         {layers ppolyres kind ptap mos 0}
    }

    # Conducting planes of each Magic type
    variable residues {
        metal1 m1 metal2 m2 metal3 m3 metal4 m4 metal5 m5 metal6 m6 metal7 m7
        via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5} via5 {m5 m6} via6 {m6 m7}
        poly poly polycont {poly m1}
        nmos poly pmos poly hvnmos poly hvpmos poly
        mimcap {} mimcapcontact m6 ppolyres {}
        ndiff ndiff hvndiff ndiff ndiffc {ndiff m1} hvndiffc {ndiff m1}
        pdiff pdiff hvpdiff pdiff pdiffc {pdiff m1} hvpdiffc {pdiff m1}
        psubdiff ptap hvpsubdiff ptap ptapdiff ptap hvptapdiff ptap
        psubdiffcont {ptap m1} hvpsubdiffcont {ptap m1} ptapdiffcont {ptap m1} hvptapdiffcont {ptap m1}
        nsubdiff ntap hvnsubdiff ntap ntapdiff ntap hvntapdiff ntap
        nsubdiffcont {ntap m1} hvnsubdiffcont {ntap m1} ntapdiffcont {ntap m1} hvntapdiffcont {ntap m1}
    }

    # Planes joined where their shapes touch, as Magic joins butting taps, by shared group
    variable joins {ptap ptap_ndiff ndiff ptap_ndiff ntap ntap_pdiff pdiff ntap_pdiff}

    # Types that carry no net of their own
    variable inert {nwell pwell dnwell pblock checkpaint}

    # Tap planes of each ring kind
    variable taps {ptap ntap}

    # Active layers of each MOS device, merged into the regions that latch-up reach is measured from
    variable active {
        sg13_hv_nmos {hvndiff hvndiffc hvnmos}
        sg13_hv_pmos {hvpdiff hvpdiffc hvpmos}
    }
}

# Read a flattened .mag file
proc ::lubra::check::ReadMag {path} {
    variable lambda
    set shown [Show $path]
    set text [ReadFile $path "layout"]
    set lines [split $text \n]
    if {[string trim [lindex $lines 0]] ne "magic"} {
        Refuse "layout $shown does not start with the line magic"
    }

    set tech ""
    set scale 1.0
    set section ""
    set rects [dict create]
    set labels {}
    set ended 0
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {$ended} {
            Refuse "layout $shown has text after << end >> at line $number"
        }
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            if {$section eq "end"} {
                set ended 1
            }
            continue
        }
        set words [Words $line layout $shown $number]
        switch -- [lindex $words 0] {
            tech {
                set tech [lindex $words 1]
            }
            magscale {
                lassign $words - a b
                if {![string is integer -strict $a] || ![string is integer -strict $b] || $a <= 0 || $b <= 0} {
                    Refuse "layout $shown has a garbled magscale at line $number"
                }
                set scale [expr {double($a) / $b}]
            }
            timestamp - string {
            }
            rect {
                if {[llength $words] != 5 || ![Integers [lrange $words 1 4]] || $section in {"" labels properties}} {
                    Refuse "layout $shown has a garbled rect at line $number: [Show $line]"
                }
                dict lappend rects $section [lrange $words 1 4]
            }
            rlabel - flabel {
                set rest [lrange $words 1 end]
                set layer [lindex $rest 0]
                set rest [lrange $rest 1 end]
                if {[lindex $rest 0] eq "s"} {
                    set rest [lrange $rest 1 end]
                }
                set box [lrange $rest 0 3]
                set count [expr {[lindex $words 0] eq "rlabel" ? 6 : 12}]
                if {[llength $rest] != $count || ![Integers $box]} {
                    Refuse "layout $shown has a garbled label at line $number: [Show $line]"
                }
                lappend labels [dict create layer $layer box $box text [lindex $rest end] port 0]
            }
            port {
                if {[llength $labels] == 0} {
                    Refuse "layout $shown has a port line before any label at line $number"
                }
                lset labels end [dict replace [lindex $labels end] port 1]
            }
            use - array - transform - box {
                Refuse "layout $shown has a subcell at line $number, and the checker reads flattened cells only"
            }
            default {
                Refuse "layout $shown has a line that the checker cannot read at line $number: [Show $line]"
            }
        }
    }
    if {!$ended} {
        Refuse "layout $shown has no << end >> line"
    }
    if {![dict exists $lambda $tech]} {
        Refuse "layout $shown is of kit [Show $tech], which the checker does not know"
    }
    dict create tech $tech unit [expr {[dict get $lambda $tech] * $scale}] rects $rects labels $labels
}

# Split one line of a file into words, or refuse a broken list
proc ::lubra::check::Words {line what shown number} {
    if {![string is list $line]} {
        Refuse "$what $shown has a garbled line $number: [Show $line]"
    }
    return $line
}

proc ::lubra::check::Integers {values} {
    foreach value $values {
        if {![string is integer -strict $value]} {
            return 0
        }
    }
    return 1
}

# Read Magic's extraction of a flat cell
proc ::lubra::check::ReadExt {path} {
    set shown [Show $path]
    set text [ReadFile $path "extraction"]
    set tech ""
    set unit ""
    set ports [dict create]
    set devices {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set words [Words $line extraction $shown $number]
        switch -- [lindex $words 0] {
            tech {
                set tech [lindex $words 1]
            }
            scale {
                set lscale [lindex $words 3]
                if {[llength $words] != 4 || ![string is double -strict $lscale] || $lscale <= 0} {
                    Refuse "extraction $shown has a garbled scale at line $number"
                }
                # Lengths are in centimicrons
                set unit [expr {$lscale * 0.01}]
            }
            port {
                if {[llength $words] != 8 || ![Integers [lrange $words 3 6]]} {
                    Refuse "extraction $shown has a garbled port at line $number: [Show $line]"
                }
                dict set ports [lindex $words 1] [lrange $words 3 6]
            }
            device {
                lappend devices [ReadDevice $words $shown $number]
            }
            timestamp - version - style - resistclasses - parameters - node - attr - substrate -
            cap - equiv - killnode - resist - distance {
            }
            use - merge {
                Refuse "extraction $shown is hierarchical at line $number, and the checker reads flat cells only"
            }
            default {
                Refuse "extraction $shown has a line that the checker cannot read at line $number: [Show $line]"
            }
        }
    }
    if {$unit eq ""} {
        Refuse "extraction $shown has no scale line"
    }
    if {$tech eq ""} {
        Refuse "extraction $shown has no tech line"
    }
    dict create tech $tech unit $unit ports $ports devices $devices
}

# Split one device line into type, point, gate and terminal nets
proc ::lubra::check::ReadDevice {words shown number} {
    variable devices
    lassign $words - class type x1 y1
    if {$class ni {msubckt mosfet subckt rsubckt csubckt}} {
        Refuse "extraction $shown has a device of class [Show $class] at line $number, which the checker does not read"
    }
    if {![dict exists $devices $type]} {
        Refuse "extraction $shown has a device [Show $type] at line $number, which the checker does not know"
    }
    if {![Integers [lrange $words 3 6]]} {
        Refuse "extraction $shown has a device with no position at line $number"
    }

    # Skip parameters, then read the substrate and the terminal triples
    set rest [lrange $words 7 end]
    while {[llength $rest] > 0 && [string match *=* [lindex $rest 0]]} {
        set rest [lrange $rest 1 end]
    }
    set terminals [lrange $rest 1 end]
    if {[llength $rest] < 4 || [llength $terminals] % 3 != 0} {
        Refuse "extraction $shown has a device with garbled terminals at line $number"
    }
    set nets [lmap {net length attributes} $terminals {set net}]

    # Drop the node of a resistor's own body, which Magic lists before its two ends
    if {$class eq "rsubckt"} {
        if {[llength $nets] != 3} {
            Refuse "extraction $shown has a resistor without its two ends at line $number"
        }
        set nets [lrange $nets 1 end]
    }
    if {[dict get $devices $type mos]} {
        if {[llength $nets] < 2} {
            Refuse "extraction $shown has a transistor without source or drain at line $number"
        }
        set gate [lindex $nets 0]
        set nets [lrange $nets 1 end]
    } else {
        set gate ""
    }
    dict create type $type x $x1 y $y1 gate $gate nets $nets line $number
}

# Union-find over integer ids
proc ::lubra::check::Find {parentName id} {
    upvar 1 $parentName parent
    set root $id
    while {$parent($root) != $root} {
        set root $parent($root)
    }
    while {$parent($id) != $root} {
        set next $parent($id)
        set parent($id) $root
        set id $next
    }
    return $root
}

proc ::lubra::check::Union {parentName a b} {
    upvar 1 $parentName parent
    set ra [Find parent $a]
    set rb [Find parent $b]
    if {$ra != $rb} {
        set parent($ra) $rb
    }
}

# Touching with a shared edge or area, as Magic joins shapes
proc ::lubra::check::Touch {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set ox [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set oy [expr {min($ay2, $by2) - max($ay1, $by1)}]
    expr {$ox >= 0 && $oy >= 0 && ($ox > 0 || $oy > 0)}
}

# Join shapes of each plane and across contacts, then hang the labels on them
proc ::lubra::check::Connect {mag} {
    variable residues
    variable joins
    variable inert
    set bin 400

    # List shapes with their planes
    set shapes {}
    dict for {layer list} [dict get $mag rects] {
        if {$layer in $inert} {
            continue
        }
        if {![dict exists $residues $layer]} {
            Refuse "layout type [Show $layer] is not known to the checker"
        }
        foreach rect $list {
            lappend shapes [list $layer $rect [dict get $residues $layer]]
        }
    }

    # Bin each shape by plane, with joined planes in one bin
    set id 0
    foreach shape $shapes {
        set parent($id) $id
        lassign $shape layer rect planes
        lassign $rect x1 y1 x2 y2
        foreach plane $planes {
            set key [expr {[dict exists $joins $plane] ? [dict get $joins $plane] : $plane}]
            for {set bx [expr {$x1 / $bin}]} {$bx <= $x2 / $bin} {incr bx} {
                for {set by [expr {$y1 / $bin}]} {$by <= $y2 / $bin} {incr by} {
                    lappend bins([list $key $bx $by]) $id
                }
            }
        }
        incr id
    }
    foreach key [array names bins] {
        set members [lsort -unique -integer $bins($key)]
        set count [llength $members]
        for {set i 0} {$i < $count} {incr i} {
            set a [lindex $members $i]
            set ra [lindex $shapes $a 1]
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                set b [lindex $members $j]
                if {[Touch $ra [lindex $shapes $b 1]]} {
                    Union parent $a $b
                }
            }
        }
    }

    # Hang each label on the shapes of its type that it touches
    set nets [dict create]
    set ports [dict create]
    set groups [dict create]
    foreach label [dict get $mag labels] {
        set layer [dict get $label layer]
        set box [dict get $label box]
        set text [dict get $label text]
        if {![dict exists $residues $layer] || [dict get $residues $layer] eq ""} {
            Refuse "label [Show $text] is on [Show $layer], which carries no net"
        }
        set planes [dict get $residues $layer]
        set found 0
        for {set k 0} {$k < [llength $shapes]} {incr k} {
            lassign [lindex $shapes $k] - rect shape_planes
            set common 0
            foreach plane $planes {
                if {$plane in $shape_planes} {
                    set common 1
                }
            }
            lassign $rect x1 y1 x2 y2
            lassign $box lx1 ly1 lx2 ly2
            if {$common && $lx1 <= $x2 && $lx2 >= $x1 && $ly1 <= $y2 && $ly2 >= $y1} {
                set root [Find parent $k]
                dict lappend nets $root $text
                if {[dict get $label port]} {
                    dict lappend ports $root $text
                }
                dict lappend groups $text $root
                set found 1
            }
        }
        if {!$found} {
            Refuse "label [Show $text] on $layer at [join $box { }] lies on no $layer"
        }
    }
    set roots {}
    for {set k 0} {$k < [llength $shapes]} {incr k} {
        lappend roots [Find parent $k]
    }
    dict for {text list} $groups {
        dict set groups $text [lsort -unique -integer $list]
    }
    set wells [expr {[dict exists $mag rects nwell] ? [dict get $mag rects nwell] : {}}]
    dict create shapes $shapes roots $roots nets $nets ports $ports groups $groups wells [Wells $wells] unit [dict get $mag unit]
}

# Join n-well shapes into wells
proc ::lubra::check::Wells {rects} {
    lmap rect $rects root [Pieces $rects] {list $rect $root}
}

# Give each rect the root of the piece of touching rects it belongs to, comparing only
# rects that share a bin
proc ::lubra::check::Pieces {rects} {
    set bin 400
    set count [llength $rects]
    for {set k 0} {$k < $count} {incr k} {
        set parent($k) $k
        lassign [lindex $rects $k] x1 y1 x2 y2
        for {set bx [expr {int(floor($x1 / $bin))}]} {$bx <= int(floor($x2 / $bin))} {incr bx} {
            for {set by [expr {int(floor($y1 / $bin))}]} {$by <= int(floor($y2 / $bin))} {incr by} {
                lappend bins([list $bx $by]) $k
            }
        }
    }
    foreach key [array names bins] {
        set members $bins($key)
        set size [llength $members]
        for {set i 0} {$i < $size} {incr i} {
            set a [lindex $members $i]
            for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
                set b [lindex $members $j]
                if {[Touch [lindex $rects $a] [lindex $rects $b]]} {
                    Union parent $a $b
                }
            }
        }
    }
    set roots {}
    for {set k 0} {$k < $count} {incr k} {
        lappend roots [Find parent $k]
    }
    return $roots
}

# Tell whether a rect lies wholly under the union of other rects
proc ::lubra::check::Covered {rect others} {
    lassign $rect x1 y1 x2 y2
    set clipped {}
    set xs [list $x1 $x2]
    set ys [list $y1 $y2]
    foreach other $others {
        lassign $other ox1 oy1 ox2 oy2
        set cx1 [expr {max($x1, $ox1)}]
        set cy1 [expr {max($y1, $oy1)}]
        set cx2 [expr {min($x2, $ox2)}]
        set cy2 [expr {min($y2, $oy2)}]
        if {$cx1 < $cx2 && $cy1 < $cy2} {
            lappend clipped [list $cx1 $cy1 $cx2 $cy2]
            lappend xs $cx1 $cx2
            lappend ys $cy1 $cy2
        }
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]

    # Require every cell of the compressed grid under some clipped rect
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set mx [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            set my [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
            set under 0
            foreach other $clipped {
                lassign $other cx1 cy1 cx2 cy2
                if {$mx > $cx1 && $mx < $cx2 && $my > $cy1 && $my < $cy2} {
                    set under 1
                    break
                }
            }
            if {!$under} {
                return 0
            }
        }
    }
    return 1
}

# List the wells that overlap any of the rects
proc ::lubra::check::WellsUnder {wells rects} {
    set found {}
    foreach well $wells {
        lassign $well shape id
        lassign $shape wx1 wy1 wx2 wy2
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            if {max($x1, $wx1) < min($x2, $wx2) && max($y1, $wy1) < min($y2, $wy2)} {
                lappend found $id
                break
            }
        }
    }
    lsort -unique -integer $found
}

# List the wells that hold a point in layout units
proc ::lubra::check::WellsAt {wells x y} {
    set found {}
    foreach well $wells {
        lassign $well shape id
        lassign $shape x1 y1 x2 y2
        if {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} {
            lappend found $id
        }
    }
    lsort -unique -integer $found
}

# Group tap shapes of one kind into pieces and find which are closed loops
proc ::lubra::check::Rings {connection} {
    variable taps
    set shapes [dict get $connection shapes]
    set wells [dict get $connection wells]
    set well_rects [lmap well $wells {lindex $well 0}]
    set body_groups [expr {[dict exists $connection groups body] ? [llength [dict get $connection groups body]] : 0}]
    set rings {}
    foreach kind $taps {
        set ids {}
        for {set k 0} {$k < [llength $shapes]} {incr k} {
            if {$kind in [lindex $shapes $k 2]} {
                lappend ids $k
            }
        }
        set pieces [dict create]
        foreach k $ids root [Pieces [lmap k $ids {lindex $shapes $k 1}]] {
            dict lappend pieces $root $k
        }
        dict for {root members} $pieces {
            set rects [lmap k $members {lindex $shapes $k 1}]
            set net_root [lindex [dict get $connection roots] [lindex $members 0]]
            set names [expr {[dict exists $connection nets $net_root] ? [lsort -unique [dict get $connection nets $net_root]] : {}}]
            set ports [expr {[dict exists $connection ports $net_root] ? [lsort -unique [dict get $connection ports $net_root]] : {}}]
            set covered 1
            foreach rect $rects {
                if {![Covered $rect $well_rects]} {
                    set covered 0
                    break
                }
            }
            set ring [dict create kind $kind rects $rects nets $names ports $ports inside [Inside $rects] \
                covered $covered wells [WellsUnder $wells $rects] body_groups $body_groups]
            dict set ring faults [RingFaults $ring]
            lappend rings $ring
        }
    }
    return $rings
}

# Mark the cells of a compressed grid that a closed loop of rects encloses
proc ::lubra::check::Inside {rects} {
    set xs {}
    set ys {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [concat [expr {[lindex $xs 0] - 1}] $xs [expr {[lindex $xs end] + 1}]]
    set ys [concat [expr {[lindex $ys 0] - 1}] $ys [expr {[lindex $ys end] + 1}]]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]

    # Cover the cells under the tap
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set i1 [lsearch -sorted -integer $xs $x1]
        set i2 [lsearch -sorted -integer $xs $x2]
        set j1 [lsearch -sorted -integer $ys $y1]
        set j2 [lsearch -sorted -integer $ys $y2]
        for {set i $i1} {$i < $i2} {incr i} {
            for {set j $j1} {$j < $j2} {incr j} {
                set cell($i,$j) tap
            }
        }
    }

    # Flood the outside from a corner
    set cell(0,0) out
    set queue [list [list 0 0]]
    set head 0
    while {$head < [llength $queue]} {
        lassign [lindex $queue $head] i j
        incr head
        foreach {di dj} {1 0 -1 0 0 1 0 -1} {
            set a [expr {$i + $di}]
            set b [expr {$j + $dj}]
            if {$a < 0 || $b < 0 || $a >= $nx || $b >= $ny || [info exists cell($a,$b)]} {
                continue
            }
            set cell($a,$b) out
            lappend queue [list $a $b]
        }
    }
    set enclosed [expr {$nx * $ny - [array size cell]}]
    dict create xs $xs ys $ys enclosed $enclosed cells [array get cell]
}

# Tell whether a point lies in a cell that the loop encloses
proc ::lubra::check::Encloses {inside x y} {
    if {[dict get $inside enclosed] == 0} {
        return 0
    }
    set i [lsearch -sorted -real -bisect [dict get $inside xs] $x]
    set j [lsearch -sorted -real -bisect [dict get $inside ys] $y]
    if {$i < 0 || $j < 0 || $i >= [llength [dict get $inside xs]] - 1 || $j >= [llength [dict get $inside ys]] - 1} {
        return 0
    }
    expr {![dict exists [dict get $inside cells] $i,$j]}
}

# Find the gate or body shape under each device, and its centre and extent in um
proc ::lubra::check::Place {mag ext} {
    variable devices
    set unit [dict get $mag unit]
    set factor [expr {[dict get $ext unit] / $unit}]
    set placed {}
    foreach device [dict get $ext devices] {
        set type [dict get $device type]
        set layers [dict get $devices $type layers]
        set layer [join $layers " or "]
        set x [expr {[dict get $device x] * $factor}]
        set y [expr {[dict get $device y] * $factor}]
        set rects {}
        foreach name $layers {
            if {[dict exists $mag rects $name]} {
                lappend rects {*}[dict get $mag rects $name]
            }
        }

        # Start from the shape under the device's point and take the shapes that touch it
        set region {}
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            if {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} {
                set region [list $rect]
                break
            }
        }
        if {$region eq ""} {
            Refuse "device $type of extraction line [dict get $device line] at [Um $x $unit], [Um $y $unit] um has no $layer shape in the layout"
        }
        set grown 1
        while {$grown} {
            set grown 0
            foreach rect $rects {
                if {$rect in $region} {
                    continue
                }
                foreach member $region {
                    if {[Touch $rect $member]} {
                        lappend region $rect
                        set grown 1
                        break
                    }
                }
            }
        }

        # Weigh each shape by its area
        set area 0.0
        set sx 0.0
        set sy 0.0
        set box {}
        foreach rect $region {
            lassign $rect x1 y1 x2 y2
            set a [expr {double($x2 - $x1) * ($y2 - $y1)}]
            set area [expr {$area + $a}]
            set sx [expr {$sx + $a * ($x1 + $x2) / 2.0}]
            set sy [expr {$sy + $a * ($y1 + $y2) / 2.0}]
            set box [lubra::mirror::union $box $rect]
        }
        dict set device cx [expr {$sx / $area * $unit}]
        dict set device cy [expr {$sy / $area * $unit}]
        dict set device left [expr {[lindex $box 0] * $unit}]
        dict set device low [expr {[lindex $box 1] * $unit}]
        dict set device right [expr {[lindex $box 2] * $unit}]
        dict set device high [expr {[lindex $box 3] * $unit}]
        dict set device area [expr {$area * $unit * $unit}]
        dict set device mx [expr {$sx / $area}]
        dict set device my [expr {$sy / $area}]
        lappend placed $device
    }
    return $placed
}

proc ::lubra::check::Um {value unit} {
    format %.4f [expr {$value * $unit}]
}

# Tell whether gate, source and drain of a device are all on body
proc ::lubra::check::Tied {device} {
    set all [concat [dict get $device gate] [dict get $device nets]]
    set all [lsearch -all -inline -not -exact $all ""]
    expr {[lsort -unique $all] eq "body"}
}

# Name each device by the letter of its unit, or dummy for a device that conducts into no letter
proc ::lubra::check::Letters {placed ports marks} {
    # Mark dummies and units that reach a marking port
    set letters {}
    foreach device $placed {
        set nets [dict get $device nets]

        # Count a device as a dummy when its gate on body holds it off or its source
        # and drain on body carry nothing, so the dummies rule reports a miswired one
        set diffusion [lsort -unique [lsearch -all -inline -not -exact $nets ""]]
        if {[dict get $device gate] eq "body" || $diffusion eq "body"} {
            lappend letters dummy
            continue
        }
        set found {}
        foreach net $nets {
            if {[dict exists $marks $net]} {
                lappend found [dict get $marks $net]
            }
        }
        set found [lsort -unique $found]
        if {[llength $found] > 1} {
            Refuse "device [Where $device] reaches the ports of letters [join $found { and }]"
        }
        lappend letters $found
    }

    # Hand letters on through inner nets until nothing changes
    set changed 1
    while {$changed} {
        set changed 0
        set owner [dict create]
        foreach device $placed letter $letters {
            if {$letter in {"" dummy}} {
                continue
            }
            foreach net [dict get $device nets] {
                if {$net in $ports} {
                    continue
                }
                if {[dict exists $owner $net] && [dict get $owner $net] ne $letter} {
                    Refuse "inner net [Show $net] joins units of letters [dict get $owner $net] and $letter"
                }
                dict set owner $net $letter
            }
        }
        set index 0
        foreach device $placed letter $letters {
            if {$letter eq ""} {
                foreach net [dict get $device nets] {
                    if {$net ni $ports && [dict exists $owner $net]} {
                        lset letters $index [dict get $owner $net]
                        set changed 1
                        break
                    }
                }
            }
            incr index
        }
    }
    foreach device $placed letter $letters {
        if {$letter eq ""} {
            Refuse "device [Where $device] on nets [join [concat [dict get $device gate] [dict get $device nets]] {, }] belongs to no letter"
        }
    }
    return $letters
}

proc ::lubra::check::Where {device} {
    format "%s at %.4f, %.4f um" [dict get $device type] [dict get $device cx] [dict get $device cy]
}

# Rule: the centroids of matched letters coincide in each tier
proc ::lubra::check::Centroid {case declaration ports placed} {
    variable grid_um
    set letters [Letters $placed $ports [dict get $declaration marks]]
    set pattern [lubra::pattern::rows [dict get $case pattern]]
    set unused [lmap letter $lubra::unused {expr {[lubra::pattern::count $pattern $letter] > 0 ? $letter : [continue]}}]
    set wanted [lmap letter [lsort -unique [concat {*}$pattern]] {expr {$letter in $unused ? [continue] : $letter}}]

    # Count the dummies: the row ends and every unused unit of the pattern
    if {[llength $unused] > 0} {
        set asked [expr {2 * [dict get $case dummies] * [llength $pattern]}]
        foreach letter $unused {
            incr asked [lubra::pattern::count $pattern $letter]
        }
        set count [llength [lsearch -all -exact $letters dummy]]
        if {$count != $asked} {
            Refuse "the layout has $count dummy units, and the pattern asks for $asked with its row ends"
        }
    }

    # Sort devices into tiers
    set tiers [dict create]
    foreach device $placed letter $letters {
        if {$letter eq "dummy"} {
            continue
        }
        if {$letter ni $wanted} {
            Refuse "device [Where $device] is of letter $letter, which pattern [dict get $case pattern] lacks"
        }
        set tier [expr {[dict get $declaration tiers] eq "gate" ? [dict get $device gate] : "all"}]
        dict lappend tiers $tier [list $letter [dict get $device cx] [dict get $device cy] [dict get $device area]]
    }

    set worst {-1 -1 "" ""}
    set failures {}
    dict for {tier members} $tiers {
        set sums [dict create]
        foreach member $members {
            lassign $member letter x y area
            dict lappend sums $letter [list $x $y $area]
        }
        foreach letter $wanted {
            if {![dict exists $sums $letter]} {
                Refuse "the layout has no device of letter $letter in the tier of gate [Show $tier]"
            }
        }
        set per_unit [Fingers $case $declaration [list $tier]]
        foreach letter $wanted {
            set count [llength [dict get $sums $letter]]
            set asked [expr {[lubra::pattern::count $pattern $letter] * $per_unit}]
            if {$count != $asked} {
                Refuse "the tier of gate [Show $tier] has $count devices of letter $letter, and the pattern asks for $asked"
            }
        }
        set centres [dict create]
        dict for {letter points} $sums {
            set sx 0.0
            set sy 0.0
            set total 0.0
            foreach point $points {
                lassign $point x y area
                set sx [expr {$sx + $area * $x}]
                set sy [expr {$sy + $area * $y}]
                set total [expr {$total + $area}]
            }
            dict set centres $letter [list [expr {$sx / $total}] [expr {$sy / $total}]]
        }
        set matched [lmap letter [dict get $declaration matched] {expr {$letter in $wanted ? $letter : [continue]}}]
        if {[dict exists $declaration centre] && [dict get $declaration centre]} {
            lassign [Centre $placed] cx cy
            foreach a $matched {
                lassign [dict get $centres $a] ax ay
                lappend failures {*}[Offset worst $tier "$a and the array centre" "$a is off the array centre" \
                    [expr {abs($ax - $cx)}] [expr {abs($ay - $cy)}]]
            }
            continue
        }
        foreach a $matched {
            foreach b $matched {
                if {[string compare $a $b] >= 0} {
                    continue
                }
                lassign [dict get $centres $a] ax ay
                lassign [dict get $centres $b] bx by
                lappend failures {*}[Offset worst $tier "$a and $b" "$a and $b in the tier of gate $tier differ" \
                    [expr {abs($ax - $bx)}] [expr {abs($ay - $by)}]]
            }
        }
    }
    if {[llength $failures] > 0} {
        return [list fail [join $failures "; "]]
    }
    lassign $worst dx dy pair tier
    if {$pair eq ""} {
        return [list pass "no matched letters"]
    }
    list pass [format "largest offset %.4f um in x and %.4f um in y (%s, tier of gate %s), within %.3f um" $dx $dy $pair $tier $grid_um]
}

# Keep the largest offset in WORST, and return the failure where it passes one grid
proc ::lubra::check::Offset {worstName tier pair failure dx dy} {
    variable grid_um
    upvar 1 $worstName worst
    if {max($dx, $dy) > max([lindex $worst 0], [lindex $worst 1])} {
        set worst [list $dx $dy $pair $tier]
    }
    if {$dx > $grid_um + 1e-9 || $dy > $grid_um + 1e-9} {
        return [list [format "%s by %.4f um in x and %.4f um in y, more than one grid of %.3f um" $failure $dx $dy $grid_um]]
    }
    return {}
}

# Centre of the array: the middle of the span of every unit's centre, dummies included
proc ::lubra::check::Centre {placed} {
    set xs [lmap device $placed {dict get $device cx}]
    set ys [lmap device $placed {dict get $device cy}]
    list [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}] \
        [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
}

# Rule: every row starts and ends with dummy units tied to body, of the unit size and
# gate geometry of most of the row's inner units and at the pitch of its unit size. TAPS lists the
# tap rects in um, so that a gap that holds an inner tap strip does not count as pitch.
proc ::lubra::check::Dummies {case declaration placed {taps {}}} {
    variable grid_um
    set dummies [dict get $case dummies]
    set limit [expr {$grid_um + 1e-9}]

    # Gather devices into rows of overlapping height
    set order [lsort -real -index 0 [lmap device $placed {list [dict get $device low] $device}]]
    set rows {}
    set row {}
    set top ""
    foreach entry $order {
        lassign $entry low device
        if {$top ne "" && $low >= $top} {
            lappend rows $row
            set row {}
            set top ""
        }
        lappend row $device
        set top [expr {$top eq "" ? [dict get $device high] : max($top, [dict get $device high])}]
    }
    if {[llength $row] > 0} {
        lappend rows $row
    }

    # Require tied dummies at both ends of each row, and split the row into units
    set failures {}
    set whole {}
    set sizes {}
    foreach row $rows {
        set row [lmap entry [lsort -real -index 0 [lmap device $row {list [dict get $device left] $device}]] {lindex $entry 1}]
        set y [format %.4f [dict get [lindex $row 0] low]]
        set count [llength $row]
        set per_unit [Fingers $case $declaration [lmap device $row {dict get $device gate}]]
        set ends [expr {$dummies * $per_unit}]
        lappend sizes $per_unit
        if {$count < 2 * $ends} {
            lappend failures "the row at y $y um has $count devices, fewer than the [expr {2 * $ends}] dummy devices of its two ends"
            continue
        }
        if {$count % $per_unit != 0} {
            lappend failures "the row at y $y um has $count devices, which do not make whole units of $per_unit device(s)"
            continue
        }
        foreach side {start end} span [list [lrange $row 0 $ends-1] [lrange $row end-[expr {$ends - 1}] end]] {
            foreach device $span {
                if {![Tied $device]} {
                    lappend failures "the row at y $y um ${side}s with [Where $device] on nets [join [concat [dict get $device gate] [dict get $device nets]] {, }], not a dummy tied to body"
                    break
                }
            }
        }
        set units {}
        for {set k 0} {$k < $count} {incr k $per_unit} {
            lappend units [lrange $row $k [expr {$k + $per_unit - 1}]]
        }
        lappend whole [list $y $units [StripGaps $units $taps]]
    }

    # Pool the unit spacings of the rows by unit size, inner units apart from all, leaving out strip gaps
    set measured {}
    set inner_pool [dict create]
    set all_pool [dict create]
    foreach entry $whole {
        lassign $entry y units gaps
        set count [llength $units]
        set inner [expr {$count > 2 * $dummies}]
        set size [UnitSize [lindex $units [expr {$inner ? $dummies : 0}]]]
        for {set k 0} {$k < $count - 1} {incr k} {
            if {$k in $gaps} {
                continue
            }
            set spacing [expr {[UnitLeft [lindex $units $k+1]] - [UnitLeft [lindex $units $k]]}]
            dict lappend all_pool $size $spacing
            if {$k >= $dummies && $k + 1 < $count - $dummies} {
                dict lappend inner_pool $size $spacing
            }
        }
        lappend measured [list $y $units $gaps $inner $size]
    }

    # Hold each end unit to the pitch of its unit size, and to the geometry of most inner units
    foreach entry $measured {
        lassign $entry y units gaps inner size
        set count [llength $units]
        if {[dict exists $inner_pool $size]} {
            set pitch [LowerMedian [dict get $inner_pool $size]]
        } else {
            set pitch [LowerMedian [dict get $all_pool $size]]
        }
        set first [expr {$inner ? $dummies : 0}]
        set last [expr {$inner ? $count - $dummies - 1 : $count - 1}]
        set shapes [CommonShapes [lrange $units $first $last]]

        for {set k 0} {$k < $count} {incr k} {
            if {$k >= $dummies && $k < $count - $dummies} {
                continue
            }
            set side [expr {$k < $dummies ? "start" : "end"}]
            set unit [lindex $units $k]
            set left [UnitLeft $unit]

            # Anchor the pitch on the inner units that no strip parts from this end
            set segment [Segment $k $gaps $count]
            set anchors {}
            for {set j [lindex $segment 0]} {$j <= [lindex $segment 1]} {incr j} {
                if {$j >= $first && $j <= $last} {
                    lappend anchors [expr {[UnitLeft [lindex $units $j]] - $j * $pitch}]
                }
            }
            if {[llength $anchors] == 0} {
                lappend failures [format "the row at y %s um %ss with a dummy unit at x %.4f um that a tap column parts from the row's inner units" $y $side $left]
                continue
            }
            set off [expr {$left - [LowerMedian $anchors] - $k * $pitch}]
            if {abs($off) > $limit} {
                lappend failures [format "the row at y %s um %ss with a dummy unit at x %.4f um, %.4f um off the row's unit pitch of %.4f um" \
                    $y $side $left $off $pitch]
                continue
            }

            # Compare its gates with those of most inner units
            set own [Shape $unit]
            set matched 0
            set differs ""
            foreach shape $shapes {
                set differs ""
                foreach mine $own theirs $shape device $unit {
                    foreach a $mine b $theirs {
                        if {$a eq "" || $b eq "" || abs($a - $b) > $limit} {
                            set differs $device
                            break
                        }
                    }
                    if {$differs ne ""} {
                        break
                    }
                }
                if {$differs eq ""} {
                    set matched 1
                    break
                }
            }
            if {!$matched} {
                lappend failures "the row at y $y um ${side}s with a dummy unit whose gate [Where $differs] differs from the row's units by more than one grid in size or place"
            }
        }
    }
    if {[llength $failures] > 0} {
        return [list fail [join $failures "; "]]
    }
    list pass "[llength $rows] rows, each ends in $dummies dummy unit(s) of [join [lsort -integer -unique $sizes] { or }] device(s) tied to body, at the row's pitch and unit size"
}

# List the gaps of a row of units, by the index of the unit before each, that hold a
# tap rect spanning the height of both units
proc ::lubra::check::StripGaps {units taps} {
    set gaps {}
    for {set k 0} {$k < [llength $units] - 1} {incr k} {
        set before [lindex $units $k]
        set after [lindex $units $k+1]
        set x1 [tcl::mathfunc::max {*}[lmap device $before {dict get $device right}]]
        set x2 [tcl::mathfunc::min {*}[lmap device $after {dict get $device left}]]
        set low [tcl::mathfunc::min {*}[lmap device [concat $before $after] {dict get $device low}]]
        set high [tcl::mathfunc::max {*}[lmap device [concat $before $after] {dict get $device high}]]
        foreach tap $taps {
            lassign $tap tx1 ty1 tx2 ty2
            if {$tx1 >= $x1 - 1e-9 && $tx2 <= $x2 + 1e-9 && $ty1 <= $low + 1e-9 && $ty2 >= $high - 1e-9} {
                lappend gaps $k
                break
            }
        }
    }
    return $gaps
}

# First and last unit of the run between strip gaps that holds unit K
proc ::lubra::check::Segment {k gaps count} {
    set from 0
    set to [expr {$count - 1}]
    foreach gap $gaps {
        if {$gap < $k} {
            set from [expr {max($from, $gap + 1)}]
        } else {
            set to [expr {min($to, $gap)}]
        }
    }
    list $from $to
}

# Gate geometry of a unit in um: each device's place from the unit's left, its width, its low and high edges
proc ::lubra::check::Shape {unit} {
    set left [UnitLeft $unit]
    lmap device $unit {
        list [expr {[dict get $device left] - $left}] [expr {[dict get $device right] - [dict get $device left]}] \
            [dict get $device low] [dict get $device high]
    }
}

# Gate geometries shared by the most units, in grids, as shapes in um
proc ::lubra::check::CommonShapes {units} {
    variable grid_um
    set counts [dict create]
    foreach unit $units {
        set shape [Shape $unit]
        set key [lmap device $shape {lmap value $device {expr {round($value / $grid_um)}}}]
        if {![dict exists $counts $key]} {
            dict set counts $key [list 0 $shape]
        }
        dict set counts $key [list [expr {[lindex [dict get $counts $key] 0] + 1}] $shape]
    }
    set most [tcl::mathfunc::max {*}[lmap {key entry} $counts {lindex $entry 0}]]
    lmap {key entry} $counts {expr {[lindex $entry 0] == $most ? [lindex $entry 1] : [continue]}}
}

# Devices of one unit on any of the given gate nets: the key that the generator names for the net, or fingers
proc ::lubra::check::Fingers {case declaration gates} {
    set key fingers
    dict for {net name} [dict get $declaration fingers] {
        if {$net in $gates} {
            set key $name
            break
        }
    }
    expr {[dict exists $case $key] ? [dict get $case $key] : 1}
}

# Left edge in um of a unit's first gate
proc ::lubra::check::UnitLeft {unit} {
    dict get [lindex $unit 0] left
}

# Size of a unit in grids: its devices' gate widths and heights
proc ::lubra::check::UnitSize {unit} {
    variable grid_um
    lmap device $unit {
        list [expr {round(([dict get $device right] - [dict get $device left]) / $grid_um)}] \
            [expr {round(([dict get $device high] - [dict get $device low]) / $grid_um)}]
    }
}

proc ::lubra::check::LowerMedian {values} {
    lindex [lsort -real $values] [expr {([llength $values] - 1) / 2}]
}

# Rule: the rings asked for are closed, of their kind, tied to body, in their well and around their devices
proc ::lubra::check::Ring {case placed connection} {
    variable devices
    set kind [dict get $case ring]
    if {$kind eq "none"} {
        return [list pass "the dict asks for no ring"]
    }
    set rings [Rings $connection]
    set closed {}
    set pieces 0
    foreach ring $rings {
        if {[dict get $ring kind] ne $kind} {
            continue
        }
        incr pieces
        if {[dict get $ring inside enclosed] > 0} {
            lappend closed $ring
        }
    }
    if {[llength $closed] == 0} {
        set detail [expr {$pieces == 0 ? "no $kind diffusion at all" : "$pieces open piece(s) of $kind diffusion"}]
        return [list fail "the dict asks for a $kind ring and the layout has no closed $kind ring ($detail)"]
    }

    set failures {}
    foreach ring $closed {
        lappend failures {*}[dict get $ring faults]
    }

    # Hold every other piece of tap inside a closed ring to body, as an inner strip of its tie
    set unit [dict get $connection unit]
    foreach ring $rings {
        if {[dict get $ring kind] ne $kind || [dict get $ring inside enclosed] > 0} {
            continue
        }
        set box {}
        foreach rect [dict get $ring rects] {
            set box [lubra::mirror::union $box $rect]
        }
        lassign $box x1 y1 x2 y2
        set within 0
        foreach other $closed {
            if {[Encloses [dict get $other inside] [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]} {
                set within 1
            }
        }
        set names [dict get $ring nets]
        if {$within && ("body" ni [dict get $ring ports] || $names ne "body")} {
            set shown [expr {$names eq "" ? "no port" : [join $names { and }]}]
            lappend failures [format "an inner %s strip from %.4f, %.4f to %.4f, %.4f um is tied to %s, not body" \
                $kind [expr {$x1 * $unit}] [expr {$y1 * $unit}] [expr {$x2 * $unit}] [expr {$y2 * $unit}] $shown]
        }
    }

    # Require each device inside a sound ring of its kind, PMOS in that ring's well
    set wells [dict get $connection wells]
    set strays [dict create]
    set count 0
    foreach device $placed {
        set need [dict get $devices [dict get $device type] kind]
        set mx [dict get $device mx]
        set my [dict get $device my]
        set around {}
        foreach ring $rings {
            if {[dict get $ring kind] eq $need && [dict get $ring inside enclosed] > 0
                && [llength [dict get $ring faults]] == 0 && [Encloses [dict get $ring inside] $mx $my]} {
                lappend around $ring
            }
        }
        set own [WellsAt $wells $mx $my]
        if {[llength $around] == 0} {
            dict lappend strays "is not enclosed by a closed $need ring tied to body" [Where $device]
            continue
        }
        if {$need eq "ntap"} {
            set joined 0
            foreach ring $around {
                foreach well $own {
                    if {$well in [dict get $ring wells]} {
                        set joined 1
                    }
                }
            }
            if {!$joined} {
                dict lappend strays "does not sit in the n-well of the ntap ring around it" [Where $device]
                continue
            }
        } elseif {[llength $own] > 0} {
            dict lappend strays "lies in an n-well, away from the substrate that its ptap ring ties" [Where $device]
            continue
        }
        incr count
    }

    # Name the first device of each fault and count the rest
    dict for {fault names} $strays {
        set more [expr {[llength $names] - 1}]
        if {$more == 0} {
            lappend failures "device [lindex $names 0] $fault"
        } else {
            lappend failures "device [lindex $names 0] and $more more [string map {"is not" "are not" "does not sit" "do not sit" "lies in" "lie in"} $fault]"
        }
    }
    if {[llength $failures] > 0} {
        return [list fail [join $failures "; "]]
    }
    list pass "[llength $closed] closed $kind ring(s) tied to body, enclosing $count devices"
}

# List what keeps one closed ring from tying body: its nets and its well
proc ::lubra::check::RingFaults {ring} {
    set kind [dict get $ring kind]
    set names [dict get $ring nets]
    set ports [dict get $ring ports]
    set faults {}

    # Only a drawn path to the body port ties a ring, since the extraction joins equal labels by name
    if {"body" ni $ports} {
        if {"body" in $names} {
            lappend faults "a closed $kind ring carries a body label that is not the port, and no drawn shape joins it to the body port"
        } else {
            set shown [expr {$names eq "" ? "no port" : [join $names { and }]}]
            lappend faults "a closed $kind ring is tied to $shown, not body"
        }
    } elseif {$names ne "body"} {
        lappend faults "a closed $kind ring is tied to [join $names { and }], not body"
    } elseif {[dict get $ring body_groups] > 1} {
        lappend faults "a closed $kind ring reaches a body port, but body lies on [dict get $ring body_groups] groups of shapes that no drawn shape joins"
    }

    # An ntap ring ties the n-well it sits in, and a ptap ring the substrate outside every n-well
    if {$kind eq "ntap" && ![dict get $ring covered]} {
        lappend faults "a closed ntap ring is not wholly inside an n-well"
    }
    if {$kind eq "ptap" && [llength [dict get $ring wells]] > 0} {
        lappend faults "a closed ptap ring lies partly in an n-well"
    }
    return $faults
}

# Rule: every MOS active region lies within reach of a body-tied tap of its ring kind,
# NMOS by its nearest point (LU.b) and PMOS by every point (LU.a)
proc ::lubra::check::Reach {case placed connection} {
    variable devices
    variable active
    variable grid_um
    set limit $lubra::mirror::latchup_reach
    if {[dict get $case ring] eq "none"} {
        return [list pass "the dict asks for no ring"]
    }
    set unit [dict get $connection unit]
    set shapes [dict get $connection shapes]
    set roots [dict get $connection roots]
    set ports [dict get $connection ports]

    # Gather the body-tied taps of each kind
    set tied [dict create ptap {} ntap {}]
    for {set k 0} {$k < [llength $shapes]} {incr k} {
        lassign [lindex $shapes $k] layer rect planes
        set root [lindex $roots $k]
        foreach kind {ptap ntap} {
            if {$kind in $planes && [dict exists $ports $root] && "body" in [dict get $ports $root]} {
                dict lappend tied $kind $rect
            }
        }
    }

    dict for {kind rects} $tied {
        dict set tied $kind [MergeRects $rects]
    }

    # Merge the active shapes of each device type into regions, and keep those that hold a device
    set regions {}
    dict for {type layers} $active {
        set rects {}
        foreach shape $shapes {
            if {[lindex $shape 0] in $layers} {
                lappend rects [lindex $shape 1]
            }
        }
        set pieces [dict create]
        set owners [Pieces $rects]
        foreach rect $rects root $owners {
            dict lappend pieces $root $rect
        }
        set seen [dict create]
        foreach device $placed {
            if {[dict get $device type] ne $type} {
                continue
            }
            set mx [dict get $device mx]
            set my [dict get $device my]
            foreach rect $rects root $owners {
                lassign $rect x1 y1 x2 y2
                if {$mx >= $x1 && $mx <= $x2 && $my >= $y1 && $my <= $y2} {
                    if {![dict exists $seen $root]} {
                        dict set seen $root 1
                        lappend regions [list $device [dict get $pieces $root]]
                    }
                    break
                }
            }
        }
    }

    # Measure each region to its nearest tied tap, and keep the farthest of each type
    set failures {}
    set worst [dict create]
    foreach entry $regions {
        lassign $entry device members
        set type [dict get $device type]
        set kind [dict get $devices $type kind]
        set taps [dict get $tied $kind]
        if {[llength $taps] == 0} {
            lappend failures "device [Where $device] has no $kind tap tied to body"
            continue
        }
        if {$type eq "sg13_hv_pmos"} {
            set distance 0
            foreach rect $members {
                set distance [Deepest $rect $taps $distance [expr {$grid_um / $unit}]]
            }
            set rule LU.a
        } else {
            set distance ""
            foreach rect $members {
                foreach tap $taps {
                    set gap [Gap $rect $tap]
                    if {$distance eq "" || $gap < $distance} {
                        set distance $gap
                    }
                }
            }
            set rule LU.b
        }
        set distance [expr {$distance * $unit}]
        if {![dict exists $worst $type] || $distance > [lindex [dict get $worst $type] 0]} {
            dict set worst $type [list $distance $rule $kind]
        }
        if {$distance > $limit + 1e-9} {
            lappend failures [format "the active region of %s lies %.3f um from the nearest %s tap tied to body, beyond the %g um of %s" \
                [Where $device] $distance $kind $limit $rule]
        }
    }
    if {[llength $failures] > 0} {
        return [list fail [join $failures "; "]]
    }
    if {[dict size $worst] == 0} {
        return [list pass "no MOS device"]
    }
    set parts {}
    dict for {type entry} $worst {
        lassign $entry distance rule kind
        lappend parts [format "%s within %.3f um of a %s tap tied to body (%s, %g um)" $type $distance $kind $rule $limit]
    }
    list pass [join $parts "; "]
}

# Join rects that share a whole side into larger ones, as a tap cut into bands by its
# contacts, so that distances are taken to few rects
proc ::lubra::check::MergeRects {rects} {
    set changed 1
    while {$changed} {
        set changed 0
        foreach {low high} {1 3 0 2} {
            # Sort on the span held equal, then join neighbours that touch along the other axis
            set along [expr {$low == 1 ? 0 : 1}]
            set sorted [lsort -integer -index $low [lsort -integer -index $high [lsort -integer -index $along $rects]]]
            set joined {}
            foreach rect $sorted {
                set last [lindex $joined end]
                if {$last ne "" && [lindex $last $low] == [lindex $rect $low] && [lindex $last $high] == [lindex $rect $high]
                    && [lindex $last [expr {$along + 2}]] >= [lindex $rect $along]} {
                    lset joined end [expr {$along + 2}] [expr {max([lindex $last [expr {$along + 2}]], [lindex $rect [expr {$along + 2}]])}]
                    set changed 1
                } else {
                    lappend joined $rect
                }
            }
            set rects $joined
        }
    }
    return $rects
}

# Euclidean gap between two rects
proc ::lubra::check::Gap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0, $bx1 - $ax2, $ax1 - $bx2)}]
    set dy [expr {max(0, $by1 - $ay2, $ay1 - $by2)}]
    expr {hypot($dx, $dy)}
}

# Largest distance from a point of RECT to the nearest tap, at least FLOOR, found to
# within TOLERANCE by splitting the rect where a corner bound still exceeds the best
proc ::lubra::check::Deepest {rect taps floor tolerance} {
    set best $floor

    # Keep the taps that can be the nearest to some point of the rect
    set reach [Bound $rect $taps]
    set taps [lmap tap $taps {expr {[Gap $rect $tap] <= $reach ? $tap : [continue]}}]
    set stack [list $rect]
    while {[llength $stack] > 0} {
        set box [lindex $stack end]
        set stack [lrange $stack 0 end-1]
        if {[Bound $box $taps] <= $best + $tolerance} {
            continue
        }

        # Measure the corners and the centre
        lassign $box x1 y1 x2 y2
        set cx [expr {($x1 + $x2) / 2.0}]
        set cy [expr {($y1 + $y2) / 2.0}]
        foreach point [list [list $x1 $y1] [list $x1 $y2] [list $x2 $y1] [list $x2 $y2] [list $cx $cy]] {
            set best [expr {max($best, [Nearest $point $taps])}]
        }

        # Split across the side whose halves bound lower, so that a box along a ridge
        # between two taps is cut only across the ridge
        set wide [list [list $x1 $y1 $cx $y2] [list $cx $y1 $x2 $y2]]
        set tall [list [list $x1 $y1 $x2 $cy] [list $x1 $cy $x2 $y2]]
        set across [tcl::mathfunc::max {*}[lmap half $wide {Bound $half $taps}]]
        set along [tcl::mathfunc::max {*}[lmap half $tall {Bound $half $taps}]]
        if {$across < $along || ($across == $along && $x2 - $x1 >= $y2 - $y1)} {
            set halves $wide
        } else {
            set halves $tall
        }
        foreach half $halves {
            if {[Bound $half $taps] > $best + $tolerance} {
                lappend stack $half
            }
        }
    }
    return $best
}

# Distance from a point to the nearest tap
proc ::lubra::check::Nearest {point taps} {
    lassign $point x y
    set near ""
    foreach tap $taps {
        lassign $tap tx1 ty1 tx2 ty2
        set gap [expr {hypot(max(0, $tx1 - $x, $x - $tx2), max(0, $ty1 - $y, $y - $ty2))}]
        if {$near eq "" || $gap < $near} {
            set near $gap
        }
    }
    return $near
}

# Bound a box's distance to the nearest tap by each tap's farthest corner, since the
# distance to a rect is convex
proc ::lubra::check::Bound {box taps} {
    lassign $box x1 y1 x2 y2
    set bound ""
    foreach tap $taps {
        # The farthest corner lies on the far side in each axis
        lassign $tap tx1 ty1 tx2 ty2
        set dx [expr {max(abs(max(0, $tx1 - $x1, $x1 - $tx2)), abs(max(0, $tx1 - $x2, $x2 - $tx2)))}]
        set dy [expr {max(abs(max(0, $ty1 - $y1, $y1 - $ty2)), abs(max(0, $ty1 - $y2, $y2 - $ty2)))}]
        set far [expr {hypot($dx, $dy)}]
        if {$bound eq "" || $far < $bound} {
            set bound $far
        }
    }
    return $bound
}

# Rule: each label lies on one group of joined shapes
proc ::lubra::check::Nets {connection} {
    set failures {}
    dict for {text roots} [dict get $connection groups] {
        if {[llength $roots] > 1} {
            lappend failures "label [Show $text] lies on [llength $roots] groups of shapes that no drawn shape joins, which the extraction merges by name"
        }
    }
    if {[llength $failures] > 0} {
        return [list fail [join $failures "; "]]
    }
    list pass "[dict size [dict get $connection groups]] label name(s), each on one group of joined shapes"
}

# Tap rects of either kind in um, joined where they share a whole side
proc ::lubra::check::Taps {connection} {
    variable taps
    set unit [dict get $connection unit]
    set found {}
    foreach shape [dict get $connection shapes] {
        lassign $shape layer rect planes
        foreach kind $taps {
            if {$kind in $planes} {
                lappend found $rect
                break
            }
        }
    }
    lmap rect [MergeRects $found] {lmap value $rect {expr {$value * $unit}}}
}

# Check one case against its layout and extraction
proc ::lubra::check::run {case_path ext_path mag_path} {
    variable devices
    lassign [lubra::case::read $case_path] generator parameters
    set case [lubra::validate $generator $parameters]
    set declaration [dict get $::lubra::generators $generator]
    foreach key {marks matched tiers fingers rows} {
        if {![dict exists $declaration $key]} {
            Refuse "generator $generator declares no $key to the checker"
        }
    }
    set mag [ReadMag $mag_path]
    set ext [ReadExt $ext_path]
    if {[dict get $mag tech] ne [dict get $ext tech]} {
        Refuse "layout is of kit [dict get $mag tech] and extraction of kit [dict get $ext tech]"
    }

    # Require the case's ports, labelled where the extraction found them
    set ports [lubra::Ports $generator $case]
    if {[lsort [dict keys [dict get $ext ports]]] ne [lsort $ports]} {
        Refuse "extraction has ports [lsort [dict keys [dict get $ext ports]]], and the case asks for [lsort $ports]"
    }
    set factor [expr {[dict get $ext unit] / [dict get $mag unit]}]
    dict for {port box} [dict get $ext ports] {
        set box [lmap value $box {expr {$value * $factor}}]
        set found 0
        foreach label [dict get $mag labels] {
            if {[dict get $label text] eq $port && [dict get $label port]} {
                set same 1
                foreach a $box b [dict get $label box] {
                    if {abs($a - $b) > 1e-6} {
                        set same 0
                    }
                }
                set found [expr {$found || $same}]
            }
        }
        if {!$found} {
            Refuse "port $port of the extraction is not labelled at the same place in the layout"
        }
    }

    set placed [Place $mag $ext]
    set connection [Connect $mag]

    # Run each rule, and keep a refusal inside one rule as that rule's error
    set rules {}
    if {[dict get $declaration matched] ne ""} {
        lappend rules centroid [list Centroid $case $declaration $ports $placed]
    }
    if {[dict get $declaration rows]} {
        lappend rules dummies [list Dummies $case $declaration $placed [Taps $connection]]
    }
    lappend rules ring [list Ring $case $placed $connection]
    set mos 0
    foreach type [expr {[dict exists $declaration devices] ? [dict get $declaration devices] : {}}] {
        set mos [expr {$mos || [dict get $devices $type mos]}]
    }
    if {$mos} {
        lappend rules reach [list Reach $case $placed $connection]
    }
    lappend rules nets [list Nets $connection]
    set results {}
    foreach {rule command} $rules {
        try {
            lappend results [list $rule {*}[{*}$command]]
        } trap {LUBRA REFUSED} message {
            lappend results [list $rule error $message]
        }
    }
    return $results
}
