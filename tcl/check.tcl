# Layout checker

namespace eval ::lubra::check {
    namespace path ::lubra

    variable grid_um 0.005

    # Magic's lambda in um for each kit
    variable lambda {ihp-sg13g2 0.01}

    # Magic layer of each device's gate or body, and the ring kind it needs
    variable devices {
        sg13_hv_nmos {layer hvnmos kind ptap mos 1}
        sg13_hv_pmos {layer hvpmos kind ntap mos 1}
    }

    # Conducting planes of each Magic type
    variable residues {
        metal1 m1 metal2 m2 metal3 m3 metal4 m4 metal5 m5 metal6 m6 metal7 m7
        via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5} via5 {m5 m6} via6 {m6 m7}
        poly poly polycont {poly m1}
        nmos poly pmos poly hvnmos poly hvpmos poly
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
    foreach label [dict get $mag labels] {
        set layer [dict get $label layer]
        set box [dict get $label box]
        if {![dict exists $residues $layer] || [dict get $residues $layer] eq ""} {
            Refuse "label [Show [dict get $label text]] is on [Show $layer], which carries no net"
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
                dict lappend nets [Find parent $k] [dict get $label text]
                set found 1
            }
        }
        if {!$found} {
            Refuse "label [Show [dict get $label text]] on $layer at [join $box { }] lies on no $layer"
        }
    }
    set roots {}
    for {set k 0} {$k < [llength $shapes]} {incr k} {
        lappend roots [Find parent $k]
    }
    dict create shapes $shapes roots $roots nets $nets
}

# Group tap shapes of one kind into pieces and find which are closed loops
proc ::lubra::check::Rings {connection} {
    variable taps
    set shapes [dict get $connection shapes]
    set rings {}
    foreach kind $taps {
        set ids {}
        for {set k 0} {$k < [llength $shapes]} {incr k} {
            if {$kind in [lindex $shapes $k 2]} {
                lappend ids $k
                set parent($k) $k
            }
        }
        foreach a $ids {
            foreach b $ids {
                if {$a < $b && [Touch [lindex $shapes $a 1] [lindex $shapes $b 1]]} {
                    Union parent $a $b
                }
            }
        }
        set pieces [dict create]
        foreach k $ids {
            dict lappend pieces [Find parent $k] $k
        }
        dict for {root members} $pieces {
            set rects [lmap k $members {lindex $shapes $k 1}]
            set net_root [lindex [dict get $connection roots] [lindex $members 0]]
            set names [expr {[dict exists $connection nets $net_root] ? [lsort -unique [dict get $connection nets $net_root]] : {}}]
            lappend rings [dict create kind $kind rects $rects nets $names inside [Inside $rects]]
        }
        array unset parent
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
        set layer [dict get $devices $type layer]
        set x [expr {[dict get $device x] * $factor}]
        set y [expr {[dict get $device y] * $factor}]
        set rects [expr {[dict exists $mag rects $layer] ? [dict get $mag rects $layer] : {}}]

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
            set box [expr {$box eq "" ? $rect : [list [expr {min([lindex $box 0], $x1)}] [expr {min([lindex $box 1], $y1)}] [expr {max([lindex $box 2], $x2)}] [expr {max([lindex $box 3], $y2)}]]}]
        }
        dict set device cx [expr {$sx / $area * $unit}]
        dict set device cy [expr {$sy / $area * $unit}]
        dict set device low [expr {[lindex $box 1] * $unit}]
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

# Name each device by the letter of its unit, or D for a dummy tied to body
proc ::lubra::check::Letters {placed ports marks} {
    # Mark dummies and units that reach a marking port
    set letters {}
    foreach device $placed {
        set nets [dict get $device nets]
        set all [concat [dict get $device gate] $nets]
        set all [lsearch -all -inline -not -exact $all ""]
        if {[lsort -unique $all] eq "body"} {
            lappend letters D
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
            if {$letter in {"" D}} {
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
proc ::lubra::check::Centroid {case declaration placed letters} {
    variable grid_um
    set pattern [lubra::pattern::rows [dict get $case pattern]]
    set wanted [lsort -unique [concat {*}$pattern]]
    set per_unit [expr {[dict exists $case fingers] ? [dict get $case fingers] : 1}]

    # Sort devices into tiers
    set tiers [dict create]
    foreach device $placed letter $letters {
        if {$letter eq "D"} {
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
        foreach a $matched {
            foreach b $matched {
                if {[string compare $a $b] >= 0} {
                    continue
                }
                lassign [dict get $centres $a] ax ay
                lassign [dict get $centres $b] bx by
                set dx [expr {abs($ax - $bx)}]
                set dy [expr {abs($ay - $by)}]
                if {max($dx, $dy) > max([lindex $worst 0], [lindex $worst 1])} {
                    set worst [list $dx $dy "$a and $b" $tier]
                }
                if {$dx > $grid_um + 1e-9 || $dy > $grid_um + 1e-9} {
                    lappend failures [format "%s and %s in the tier of gate %s differ by %.4f um in x and %.4f um in y, more than one grid of %.3f um" \
                        $a $b $tier $dx $dy $grid_um]
                }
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

# Rule: every row starts and ends with dummy units tied to body
proc ::lubra::check::Dummies {case placed letters} {
    set per_unit [expr {[dict exists $case fingers] ? [dict get $case fingers] : 1}]
    set ends [expr {[dict get $case dummies] * $per_unit}]

    # Gather devices into rows of overlapping height
    set order [lsort -real -index 1 [lmap device $placed letter $letters {
        list $letter [dict get $device low] [dict get $device high] [dict get $device cx] [Where $device]
    }]]
    set rows {}
    set row {}
    set top ""
    foreach entry $order {
        lassign $entry letter low high
        if {$top ne "" && $low >= $top} {
            lappend rows $row
            set row {}
            set top ""
        }
        lappend row $entry
        set top [expr {$top eq "" ? $high : max($top, $high)}]
    }
    if {[llength $row] > 0} {
        lappend rows $row
    }

    set failures {}
    foreach row $rows {
        set row [lsort -real -index 3 $row]
        set y [format %.4f [lindex $row 0 1]]
        if {[llength $row] < 2 * $ends} {
            lappend failures "the row at y $y um has [llength $row] devices, fewer than the $ends dummy devices at each end"
            continue
        }
        foreach side {start end} span [list [lrange $row 0 $ends-1] [lrange $row end-[expr {$ends - 1}] end]] {
            foreach entry $span {
                lassign $entry letter - - - where
                if {$letter ne "D"} {
                    lappend failures "the row at y $y um ${side}s with $where of letter $letter, not a dummy tied to body"
                    break
                }
            }
        }
    }
    if {[llength $failures] > 0} {
        return [list fail [join $failures "; "]]
    }
    list pass "[llength $rows] rows, each ends in [dict get $case dummies] dummy unit(s) of $per_unit device(s) tied to body"
}

# Rule: the rings asked for are closed, of their kind, tied to body and around their devices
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
        set nets [dict get $ring nets]
        if {$nets ne "body"} {
            set shown [expr {$nets eq "" ? "no port" : [join $nets { and }]}]
            lappend failures "a closed $kind ring is tied to $shown, not body"
        }
    }
    set count 0
    foreach device $placed {
        set need [dict get $devices [dict get $device type] kind]
        set found 0
        foreach ring $rings {
            if {[dict get $ring kind] eq $need && [dict get $ring nets] eq "body"
                && [Encloses [dict get $ring inside] [dict get $device mx] [dict get $device my]]} {
                set found 1
                break
            }
        }
        if {!$found} {
            lappend failures "device [Where $device] is not enclosed by a closed $need ring tied to body"
        } else {
            incr count
        }
    }
    if {[llength $failures] > 0} {
        return [list fail [join $failures "; "]]
    }
    list pass "[llength $closed] closed $kind ring(s) tied to body, enclosing $count devices"
}

# Check one case against its layout and extraction
proc ::lubra::check::run {case_path ext_path mag_path} {
    lassign [lubra::case::read $case_path] generator parameters
    set case [lubra::validate $generator $parameters]
    set declaration [dict get $::lubra::generators $generator]
    foreach key {ports marks matched tiers rows} {
        if {![dict exists $declaration $key]} {
            Refuse "generator $generator declares no $key to the checker"
        }
    }
    set mag [ReadMag $mag_path]
    set ext [ReadExt $ext_path]
    if {[dict get $mag tech] ne [dict get $ext tech]} {
        Refuse "layout is of kit [dict get $mag tech] and extraction of kit [dict get $ext tech]"
    }

    # Require the declared ports, labelled where the extraction found them
    set ports [dict get $declaration ports]
    if {[lsort [dict keys [dict get $ext ports]]] ne [lsort $ports]} {
        Refuse "extraction has ports [lsort [dict keys [dict get $ext ports]]], and $generator declares [lsort $ports]"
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
    set letters [Letters $placed $ports [dict get $declaration marks]]
    set connection [Connect $mag]

    set results {}
    if {[dict get $declaration matched] ne ""} {
        lappend results [list centroid {*}[Centroid $case $declaration $placed $letters]]
    }
    if {[dict get $declaration rows]} {
        lappend results [list dummies {*}[Dummies $case $placed $letters]]
    }
    lappend results [list ring {*}[Ring $case $placed $connection]]
    return $results
}
