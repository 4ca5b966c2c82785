# Layout checker tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {body pass skip error} {*}$argv
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require lubra

set directory [makeDirectory check_files]

# Layout units are 2.5 nm (magscale 1 4), so one grid of 5 nm is 2 units
set unit_pitch 400
set row_pitch 1000
set origin 1000

proc write_text {name text} {
    set path [file join $::directory $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Write a mirror case with some keys replaced
proc case_file {args} {
    set dict [dict merge {name fx device sg13_hv_nmos w 1 l 1 pattern ABBA} $args]
    write_text fx.tcl "cascode_mirror {$dict}\n"
}

# Write a pair case with some keys replaced
proc pair_file {args} {
    set dict [dict merge {name fx device sg13_hv_nmos w 1 l 1 pattern ABBA} $args]
    write_text fx.tcl "pair {$dict}\n"
}

# Draw a synthetic cell: rows of letters under their gate net, a ring around them
# and a pad for each port. Letters: A and B units, D a dummy tied to body, X a unit
# of no letter, G a dummy whose gate is on the row's gate net, K a dummy whose
# drain is on iout. Options: shift {ROW UNIT DX DY ...} moves units, resize {ROW
# UNIT FINGER DW DH} grows one gate, fingers draws each unit as that many gates,
# gap cuts the ring, ring gives its kind or none, ring_ports the pads that metal
# joins to the ring, ring_labels plain labels and ring_port_labels port labels on
# the ring, device the transistor,
# wells the n-well rects (auto: one well over an ntap ring), far moves one unit
# out of the ring, extra adds layers. Also C, a unit on iout2, and Q, a unit on
# iout3; row_fingers {ROW N ...} gives some rows their own fingers, letters
# {LETTER {GATE SOURCE DRAIN} ...} adds letters, ports lists the port pads.
proc fixture {rows args} {
    global unit_pitch row_pitch origin
    set options [dict merge {shift {} resize {} fingers 1 gap 0 ring ptap ring_ports body ring_labels {}
        ring_port_labels {} device sg13_hv_nmos wells auto extra {} far {} row_fingers {} letters {}
        ports {iin iout vcas body}} $args]

    set gates {}
    set devices {}
    set columns 0
    set k 0
    foreach row $rows {
        lassign $row gate letters
        set fingers [dict get $options fingers]
        if {[dict exists $options row_fingers $k]} {
            set fingers [dict get $options row_fingers $k]
        }
        set columns [expr {max($columns, [string length $letters])}]
        set i 0
        foreach letter [split $letters ""] {
            set ux [expr {$origin + $i * $unit_pitch}]
            set uy [expr {$origin + $k * $row_pitch}]
            foreach {row_index unit_index dx dy} [dict get $options shift] {
                if {$row_index == $k && $unit_index == $i} {
                    incr ux $dx
                    incr uy $dy
                }
            }
            if {[dict get $options far] eq [list $k $i]} {
                set ux [expr {$ux + 100000}]
            }
            switch -- $letter {
                C {set nets [list $gate nc_$k iout2]}
                Q {set nets [list $gate nd_$k iout3]}
                A {set nets [list $gate na_$k iin]}
                B {set nets [list $gate nb_$k iout]}
                D {set nets {body body body}}
                X {set nets [list $gate nx_$k nx_$k]}
                G {set nets [list $gate body body]}
                K {set nets {body body iout}}
            }
            if {[dict exists $options letters $letter]} {
                set nets [dict get $options letters $letter]
            }
            for {set f 0} {$f < $fingers} {incr f} {
                set x [expr {$ux + $f * 100}]
                set gx2 [expr {$x + 40}]
                set gy2 [expr {$uy + 400}]
                set resize [dict get $options resize]
                if {$resize ne "" && [lrange $resize 0 2] eq [list $k $i $f]} {
                    incr gx2 [lindex $resize 3]
                    incr gy2 [lindex $resize 4]
                }
                lappend gates [list $x $uy $gx2 $gy2]
                lappend devices [list $x $uy $nets]
            }
            incr i
        }
        incr k
    }

    # Ring centre lines around the rows
    set left [expr {$origin - 500}]
    set bottom [expr {$origin - 500}]
    set right [expr {$origin + $columns * $unit_pitch + 500}]
    set top [expr {$origin + [llength $rows] * $row_pitch + 500}]
    set sides [list [list $left $bottom $left $top] [list $right $bottom $right $top] \
        [list $left $bottom $right $bottom] [list $left $top $right $top]]
    set tap {}
    set contact {}
    set metal {}
    foreach side $sides {
        lassign $side x1 y1 x2 y2
        lappend tap [list [expr {$x1 - 72}] [expr {$y1 - 72}] [expr {$x2 + 72}] [expr {$y2 + 72}]]
        lappend contact [list [expr {$x1 - 32}] [expr {$y1 - 32}] [expr {$x2 + 32}] [expr {$y2 + 32}]]
        lappend metal [list [expr {$x1 - 56}] [expr {$y1 - 56}] [expr {$x2 + 56}] [expr {$y2 + 56}]]
    }

    # Cut one tap's length out of the lower side
    if {[dict get $options gap]} {
        set middle [expr {($left + $right) / 2}]
        set cut {}
        foreach list [list $tap $contact] {
            set lower [lindex $list 2]
            lassign $lower x1 y1 x2 y2
            lappend cut [lreplace $list 2 2 [list $x1 $y1 [expr {$middle - 32}] $y2] [list [expr {$middle + 32}] $y1 $x2 $y2]]
        }
        lassign $cut tap contact
    }

    # Pads for the ports, below the ring, and a metal2 stub with a via up to the ring for each joined pad
    set pads {}
    set stubs {}
    set vias {}
    set index 0
    foreach port [dict get $options ports] {
        set x [expr {$left + $index * 400}]
        lappend pads $port [list $x [expr {$bottom - 1000}] [expr {$x + 200}] [expr {$bottom - 800}]]
        if {$port in [dict get $options ring_ports] && [dict get $options ring] ne "none"} {
            lappend stubs [list $x [expr {$bottom - 800}] [expr {$x + 200}] [expr {$bottom + 20}]]
            lappend vias [list [expr {$x + 40}] [expr {$bottom - 20}] [expr {$x + 160}] [expr {$bottom + 20}]]
        }
        incr index
    }

    # Wells
    set wells [dict get $options wells]
    if {$wells eq "auto"} {
        set grow [expr {72 + 124}]
        set wells [expr {[dict get $options ring] eq "ntap" ? [list [list [expr {$left - $grow}] [expr {$bottom - $grow}] [expr {$right + $grow}] [expr {$top + $grow}]]] : {}}]
    }

    # Write the layout
    set gate_layer [expr {[dict get $options device] eq "sg13_hv_pmos" ? "hvpmos" : "hvnmos"}]
    set lines {magic "tech ihp-sg13g2" "magscale 1 4" "timestamp 1"}
    set layers [list nwell $wells $gate_layer $gates metal2 [concat [dict values $pads] $stubs] via1 $vias]
    if {[dict get $options ring] ne "none"} {
        set names [expr {[dict get $options ring] eq "ptap" ? {hvpsubdiff hvpsubdiffcont} : {hvnsubdiff hvnsubdiffcont}}]
        lappend layers [lindex $names 0] $tap [lindex $names 1] $contact metal1 $metal
    }
    foreach {layer rects} [concat $layers [dict get $options extra]] {
        if {[llength $rects] == 0} {
            continue
        }
        lappend lines "<< $layer >>"
        foreach rect $rects {
            lappend lines "rect [join $rect { }]"
        }
    }
    lappend lines "<< labels >>"
    set number 0
    dict for {port box} $pads {
        lappend lines "rlabel metal2 [join $box { }] 0 $port" "port [incr number] nsew"
    }
    set ring_box [list [expr {$left - 10}] [expr {$top - 10}] [expr {$left + 10}] [expr {$top + 10}]]
    foreach label [expr {[dict get $options ring] eq "none" ? {} : [dict get $options ring_labels]}] {
        lappend lines "rlabel metal1 [join $ring_box { }] 0 $label"
    }
    foreach label [expr {[dict get $options ring] eq "none" ? {} : [dict get $options ring_port_labels]}] {
        lappend lines "rlabel metal1 [join $ring_box { }] 0 $label" "port [incr number] nsew"
    }
    lappend lines "<< end >>"
    set mag [write_text fx.mag [join $lines \n]\n]

    # Write the extraction
    set lines {"timestamp 1" "version 8.3" "tech ihp-sg13g2" "style ngspice()" "scale 1000 1 0.25"}
    set number 0
    dict for {port box} $pads {
        lappend lines "port \"$port\" [incr number] [join $box { }] m2"
    }
    foreach device $devices {
        lassign $device x y nets
        lassign $nets gate source drain
        lappend lines "device msubckt [dict get $options device] $x $y [expr {$x + 1}] [expr {$y + 1}] l=400 w=400 \"body\" \"$gate\" 800 0 \"$source\" 400 0 \"$drain\" 400 0"
    }
    set ext [write_text fx.ext [join $lines \n]\n]
    return [list $ext $mag]
}

# Run the checker and keep each rule's status, or the refusal
proc check {case files} {
    lassign $files ext mag
    if {[catch {lubra::check::run $case $ext $mag} results]} {
        return [list error $results]
    }
    lmap result $results {lrange $result 0 1}
}

proc message {case files rule} {
    lassign $files ext mag
    foreach result [lubra::check::run $case $ext $mag] {
        if {[lindex $result 0] eq $rule} {
            return [lindex $result 2]
        }
    }
}

# Keep the status of one rule
proc status {case files rule} {
    foreach result [check $case $files] {
        if {[lindex $result 0] eq $rule} {
            return [lindex $result 1]
        }
    }
    return "no $rule result"
}

set good {{vcas DABBAD} {iin DABBAD}}
set passing {{centroid pass} {dummies pass} {ring pass} {nets pass}}

test check-1.1 {a clean cell passes every rule} {
    check [case_file] [fixture $good]
} $passing
test check-1.2 {the report names the largest offset and the ring} {
    list [message [case_file] [fixture $good] centroid] [message [case_file] [fixture $good] ring]
} {{largest offset 0.0000 um in x and 0.0000 um in y (A and B, tier of gate vcas), within 0.005 um} {1 closed ptap ring(s) tied to body, enclosing 12 devices}}
test check-1.3 {a clean PMOS cell in the well of its ntap ring passes every rule} {
    check [case_file device sg13_hv_pmos] [fixture $good device sg13_hv_pmos ring ntap]
} $passing
test check-1.4 {a clean cell of two fingers a unit passes every rule} {
    check [case_file fingers 2] [fixture $good fingers 2]
} $passing

# Centroid offsets of one grid pass, and 1.25 grids fail, whichever letter moves
set cases {
    2.1 {0 1 4 0} ABBA pass
    2.2 {0 1 5 0} ABBA fail
    2.3 {0 2 4 0} ABBA pass
    2.4 {0 2 5 0} ABBA fail
    2.5 {0 1 0 4} ABBA pass
    2.6 {0 1 0 5} ABBA fail
    2.7 {0 2 0 -4} ABBA pass
    2.8 {0 2 0 -5} ABBA fail
    2.9 {1 1 -4 0} BAAB pass
    2.10 {1 1 -5 0} BAAB fail
    2.11 {1 2 -4 0} BAAB pass
    2.12 {1 2 -5 0} BAAB fail
    2.13 {0 1 -5 0} ABBA fail
    2.14 {0 1 0 -5} ABBA fail
    2.15 {0 2 0 5} ABBA fail
    2.16 {0 2 0 4} ABBA pass
}
foreach {number shift pattern status} $cases {
    test check-$number "centroid with unit [lrange $shift 0 1] moved by [lrange $shift 2 3] in $pattern" {
        set rows [list [list vcas D${pattern}D] [list iin D${pattern}D]]
        lindex [check [case_file pattern $pattern] [fixture $rows shift $shift]] 0
    } [list centroid $status]
}
test check-2.20 {a failed centroid names the letters, tier and offset} {
    message [case_file] [fixture $good shift {1 1 5 0}] centroid
} {A and B in the tier of gate iin differ by 0.0062 um in x and 0.0000 um in y, more than one grid of 0.005 um}
test check-2.21 {the largest offset is reported when the worse tier comes first} {
    message [case_file] [fixture $good shift {0 1 4 0}] centroid
} {largest offset 0.0050 um in x and 0.0000 um in y (A and B, tier of gate vcas), within 0.005 um}
test check-2.22 {the largest offset is reported when the worse tier comes last} {
    message [case_file] [fixture $good shift {1 1 4 0}] centroid
} {largest offset 0.0050 um in x and 0.0000 um in y (A and B, tier of gate iin), within 0.005 um}
test check-2.23 {the larger of two offsets is reported in both orders} {
    set low [fixture {{vcas DABBAD} {iin DABBAD}} shift {0 1 2 0}]
    set first [message [case_file] $low centroid]
    set high [fixture {{vcas DABBAD} {iin DABBAD}} shift {1 4 -4 0}]
    list $first [message [case_file] $high centroid]
} {{largest offset 0.0025 um in x and 0.0000 um in y (A and B, tier of gate vcas), within 0.005 um} {largest offset 0.0050 um in x and 0.0000 um in y (A and B, tier of gate iin), within 0.005 um}}
test check-2.24 {A's centroid below B's is measured as far as above it} {
    list [message [case_file] [fixture $good shift {1 1 0 -6}] centroid] [message [case_file] [fixture $good shift {1 1 0 6}] centroid]
} {{A and B in the tier of gate iin differ by 0.0000 um in x and 0.0075 um in y, more than one grid of 0.005 um} {A and B in the tier of gate iin differ by 0.0000 um in x and 0.0075 um in y, more than one grid of 0.005 um}}
test check-2.25 {A's centroid left of B's is measured as far as right of it} {
    list [message [case_file] [fixture $good shift {1 1 -6 0}] centroid] [message [case_file] [fixture $good shift {1 2 -6 0}] centroid]
} {{A and B in the tier of gate iin differ by 0.0075 um in x and 0.0000 um in y, more than one grid of 0.005 um} {A and B in the tier of gate iin differ by 0.0075 um in x and 0.0000 um in y, more than one grid of 0.005 um}}

# Dummies: tied to body
test check-3.1 {a row whose last unit is not a dummy fails} {
    set result [check [case_file] [fixture {{vcas DABBAD} {iin DABBA}}]]
    list [lindex $result 1] [message [case_file] [fixture {{vcas DABBAD} {iin DABBA}}] dummies]
} {{dummies fail} {the row at y 5.0000 um ends with sg13_hv_nmos at 6.5500, 5.5000 um on nets iin, na_1, iin, not a dummy tied to body}}
test check-3.2 {a row whose first unit is not a dummy fails} {
    lindex [check [case_file] [fixture {{vcas ABBAD} {iin DABBAD}}]] 1
} {dummies fail}
test check-3.3 {two dummies asked, one drawn, fails} {
    lindex [check [case_file dummies 2] [fixture {{vcas DDABBADD} {iin DABBAD}}]] 1
} {dummies fail}
test check-3.4 {two dummies asked and drawn passes} {
    lindex [check [case_file dummies 2] [fixture {{vcas DDABBADD} {iin DDABBADD}}]] 1
} {dummies pass}
test check-3.5 {an end dummy whose gate is on a signal net fails the dummies rule, and only it} {
    set files [fixture {{vcas DABBAG} {iin DABBAD}}]
    list [check [case_file] $files] [message [case_file] $files dummies]
} {{{centroid pass} {dummies fail} {ring pass} {nets pass}} {the row at y 2.5000 um ends with sg13_hv_nmos at 7.5500, 3.0000 um on nets vcas, body, body, not a dummy tied to body}}
test check-3.6 {a first dummy whose gate is on a signal net fails the dummies rule} {
    message [case_file] [fixture {{vcas DABBAD} {iin GABBAD}}] dummies
} {the row at y 5.0000 um starts with sg13_hv_nmos at 2.5500, 5.5000 um on nets iin, body, body, not a dummy tied to body}
test check-3.7 {an end dummy whose drain is on an output fails the dummies rule, and only it} {
    set files [fixture {{vcas DABBAD} {iin DABBAK}}]
    list [check [case_file] $files] [message [case_file] $files dummies]
} {{{centroid pass} {dummies fail} {ring pass} {nets pass}} {the row at y 5.0000 um ends with sg13_hv_nmos at 7.5500, 5.5000 um on nets body, body, iout, not a dummy tied to body}}

# Dummies: at the row's pitch and of its unit size, within one grid of 2 units
set cases {
    3.10 {} {shift {1 5 2 0}} pass
    3.11 {} {shift {1 5 3 0}} fail
    3.12 {} {shift {1 5 -3 0}} fail
    3.13 {} {shift {0 0 -2 0}} pass
    3.14 {} {shift {0 0 -3 0}} fail
    3.15 {} {shift {0 0 3 0}} fail
    3.16 {} {shift {1 5 0 2}} pass
    3.17 {} {shift {1 5 0 3}} fail
    3.18 {} {shift {0 0 0 -3}} fail
    3.19 {} {resize {1 5 0 2 0}} pass
    3.20 {} {resize {1 5 0 3 0}} fail
    3.21 {} {resize {0 0 0 0 3}} fail
    3.22 {} {resize {0 0 0 0 -3}} fail
    3.23 {fingers 2} {fingers 2 resize {1 5 1 3 0}} fail
    3.24 {fingers 2} {fingers 2 resize {1 5 1 2 0}} pass
    3.25 {fingers 2} {fingers 2 shift {1 5 3 0}} fail
}
foreach {number keys options status} $cases {
    test check-$number "dummies with $options" {
        status [case_file {*}$keys] [fixture $good {*}$options] dummies
    } $status
}
test check-3.26 {a dummy pushed out of its row names its offset and the row's pitch} {
    message [case_file] [fixture $good shift {1 5 200 0}] dummies
} {the row at y 5.0000 um ends with a dummy unit at x 8.0000 um, 0.5000 um off the row's unit pitch of 1.0000 um}
test check-3.27 {a dummy moved in y names its gate} {
    message [case_file] [fixture $good shift {1 5 0 3}] dummies
} {the row at y 5.0000 um ends with a dummy unit whose gate sg13_hv_nmos at 7.5500, 5.5075 um differs from the row's units by more than one grid in size or place}
test check-3.28 {of two dummies a row end, the outer one off pitch fails} {
    status [case_file dummies 2] [fixture {{vcas DDABBADD} {iin DDABBADD}} shift {1 7 3 0}] dummies
} fail
test check-3.29 {of two dummies a row end, the inner one off pitch fails} {
    status [case_file dummies 2] [fixture {{vcas DDABBADD} {iin DDABBADD}} shift {1 6 3 0}] dummies
} fail
test check-3.30 {a unit moved inside the row fails the centroid, and the dummies still pass} {
    lrange [check [case_file] [fixture $good shift {0 1 20 0}]] 0 1
} {{centroid fail} {dummies pass}}
test check-3.35 {the last inner unit moved fails the centroid, and the dummies still pass} {
    lrange [check [case_file] [fixture $good shift {1 4 20 0}]] 0 1
} {{centroid fail} {dummies pass}}
test check-3.31 {rows of one unit take their pitch from each other} {
    set rows {{vcas DAD} {vcas DBD} {vcas DBD} {vcas DAD}}
    list [check [case_file pattern A/B/B/A] [fixture $rows]] \
        [status [case_file pattern A/B/B/A] [fixture $rows shift {0 2 3 0}] dummies]
} [list $passing fail]
# Listed miss: with one inner unit in every row, no row shows the pitch, so dummies
# moved out by the same amount at every row end pass
test check-3.34 {end dummies all moved out alike, in rows of one unit, fail} -constraints missNoInnerPitch -body {
    set rows {{vcas DAD} {vcas DBD} {vcas DBD} {vcas DAD}}
    set moves {}
    foreach row {0 1 2 3} {
        lappend moves $row 0 -200 0 $row 2 200 0
    }
    status [case_file pattern A/B/B/A] [fixture $rows shift $moves] dummies
} -result fail
test check-3.32 {a row of exactly twice the dummies, and no unit, passes} {
    status [case_file] [fixture {{vcas DABBAD} {iin DABBAD} {body DD}}] dummies
} pass
test check-3.33 {a row of fewer devices than its two ends need fails} {
    message [case_file] [fixture {{vcas DABBAD} {iin DABBAD} {body D}}] dummies
} {the row at y 7.5000 um has 1 devices, fewer than the 2 dummy devices of its two ends}

# Rings
test check-4.1 {a ring with a gap of one tap fails} {
    list [lindex [check [case_file] [fixture $good gap 1]] 2] [message [case_file] [fixture $good gap 1] ring]
} {{ring fail} {the dict asks for a ptap ring and the layout has no closed ptap ring (1 open piece(s) of ptap diffusion)}}
test check-4.2 {a ring tied to another net fails} {
    set files [fixture $good ring_ports iin]
    list [lindex [check [case_file] $files] 2] [lindex [split [message [case_file] $files ring] ";"] 0]
} {{ring fail} {a closed ptap ring is tied to iin, not body}}
test check-4.3 {a ring tied to body and another net fails} {
    lindex [split [message [case_file] [fixture $good ring_ports {body vcas}] ring] ";"] 0
} {a closed ptap ring is tied to body and vcas, not body}
test check-4.4 {a ring tied to no port fails} {
    lindex [split [message [case_file] [fixture $good ring_ports {}] ring] ";"] 0
} {a closed ptap ring is tied to no port, not body}
test check-4.5 {a dict that asks for a ring fails a layout with none} {
    message [case_file] [fixture $good ring none] ring
} {the dict asks for a ptap ring and the layout has no closed ptap ring (no ptap diffusion at all)}
test check-4.6 {ring none passes a layout with no ring} {
    check [case_file ring none] [fixture $good ring none]
} $passing
test check-4.7 {an ntap ring does not stand for the ptap ring asked for} {
    lindex [check [case_file] [fixture $good ring ntap]] 2
} {ring fail}
test check-4.8 {a device outside the ring fails} {
    lindex [split [message [case_file] [fixture $good far {1 5}] ring] ";"] 0
} {device sg13_hv_nmos at 257.5500, 5.5000 um is not enclosed by a closed ptap ring tied to body}
test check-4.9 {a ring that carries a plain body label but no drawn path to the body port fails} {
    set files [fixture $good ring_ports {} ring_labels body]
    list [check [case_file] $files] [message [case_file] $files ring]
} {{{centroid pass} {dummies pass} {ring fail} {nets fail}} {a closed ptap ring carries a body label that is not the port, and no drawn shape joins it to the body port; device sg13_hv_nmos at 2.5500, 3.0000 um and 11 more are not enclosed by a closed ptap ring tied to body}}
test check-4.10 {a plain body label on a ring joined to the body port passes} {
    check [case_file] [fixture $good ring_labels body]
} $passing
test check-4.11 {a plain label of another net on a ring joined to body fails} {
    set files [fixture $good ring_labels iin]
    list [check [case_file] $files] [lindex [split [message [case_file] $files ring] ";"] 0]
} {{{centroid pass} {dummies pass} {ring fail} {nets fail}} {a closed ptap ring is tied to body and iin, not body}}

test check-4.20 {a ring with a second body port of its own, not joined to the first, fails} {
    set files [fixture $good ring_ports {} ring_port_labels body]
    list [check [case_file] $files] [lindex [split [message [case_file] $files ring] ";"] 0]
} {{{centroid pass} {dummies pass} {ring fail} {nets fail}} {a closed ptap ring reaches a body port, but body lies on 2 groups of shapes that no drawn shape joins}}

# Rings and wells, with the ring's centre lines at 500 and 3900 in x and 500 and 3500 in y
set band {{304 304 600 3696} {3800 304 4096 3696} {600 304 3800 600} {600 3400 3800 3696}}
set pmos {device sg13_hv_pmos ring ntap}
test check-4.12 {an ntap ring with no n-well fails} {
    lindex [split [message [case_file device sg13_hv_pmos] [fixture $good {*}$pmos wells {}] ring] ";"] 0
} {a closed ntap ring is not wholly inside an n-well}
test check-4.13 {an ntap ring outside the n-well of its devices fails} {
    lindex [split [message [case_file device sg13_hv_pmos] [fixture $good {*}$pmos wells {{900 900 3100 2500}}] ring] ";"] 0
} {a closed ntap ring is not wholly inside an n-well}
test check-4.14 {an ntap ring in a well apart from its devices' well fails} {
    set wells [concat $band {{900 900 3100 2500}}]
    message [case_file device sg13_hv_pmos] [fixture $good {*}$pmos wells $wells] ring
} {device sg13_hv_pmos at 2.5500, 3.0000 um and 11 more do not sit in the n-well of the ntap ring around it}
test check-4.15 {an ntap ring whose well abuts its devices' well passes} {
    set wells [concat $band {{600 600 3800 3400}}]
    status [case_file device sg13_hv_pmos] [fixture $good {*}$pmos wells $wells] ring
} pass
test check-4.16 {an ntap ring with one corner out of its well fails} {
    set wells {{304 304 600 3696} {3800 304 4096 3500} {600 304 3800 600} {600 3400 3800 3696} {600 600 3800 3400}}
    lindex [split [message [case_file device sg13_hv_pmos] [fixture $good {*}$pmos wells $wells] ring] ";"] 0
} {a closed ntap ring is not wholly inside an n-well}
test check-4.17 {a ptap ring in an n-well fails} {
    lindex [split [message [case_file] [fixture $good wells {{304 304 4096 3696}}] ring] ";"] 0
} {a closed ptap ring lies partly in an n-well}
test check-4.18 {NMOS devices in an n-well inside a ptap ring fail} {
    message [case_file] [fixture $good wells {{900 900 3100 2500}}] ring
} {device sg13_hv_nmos at 2.5500, 3.0000 um and 11 more lie in an n-well, away from the substrate that its ptap ring ties}
test check-4.19 {one PMOS device outside the n-well fails alone} {
    set wells [concat $band {{600 600 3800 3400}}]
    message [case_file device sg13_hv_pmos] [fixture $good {*}$pmos wells $wells far {1 5}] ring
} {device sg13_hv_pmos at 257.5500, 5.5000 um is not enclosed by a closed ntap ring tied to body}

# Nets
test check-4.30 {each label on one group passes with its count} {
    message [case_file] [fixture $good] nets
} {4 label name(s), each on one group of joined shapes}
test check-4.31 {a label on two unjoined groups fails} {
    message [case_file] [fixture $good ring_ports {} ring_labels vcas] nets
} {label vcas lies on 2 groups of shapes that no drawn shape joins, which the extraction merges by name}

# Inputs that are errors, never a pass
test check-5.1 {a missing dict is an error} {
    lindex [check [file join $directory none.tcl] [fixture $good]] 0
} error
test check-5.2 {a missing extraction is an error} {
    set files [fixture $good]
    lindex [check [case_file] [list [file join $directory none.ext] [lindex $files 1]]] 0
} error
test check-5.3 {a missing layout is an error} {
    set files [fixture $good]
    lindex [check [case_file] [list [lindex $files 0] [file join $directory none.mag]]] 0
} error
test check-5.4 {a garbled dict is an error} {
    lindex [check [write_text bad.tcl "cascode_mirror \{name fx device\n"] [fixture $good]] 0
} error
test check-5.5 {a garbled layout line is an error} -body {
    set files [fixture $good]
    set text [tcltest::viewFile [lindex $files 1]]
    write_text fx.mag [string map {"rect 1000 1000 1040 1400" "rect 1x 1000 1040 1400"} $text]
    check [case_file] $files
} -match glob -result {error {lubra: layout */fx.mag has a garbled rect at line 6: "rect 1x 1000 1040 1400"}}
test check-5.6 {an unknown layout line is an error} {
    set files [fixture $good]
    write_text fx.mag [string map {"<< end >>" "flurb 1\n<< end >>"} [tcltest::viewFile [lindex $files 1]]]
    lindex [check [case_file] $files] 0
} error
test check-5.7 {a layout cut short is an error} -body {
    set files [fixture $good]
    write_text fx.mag [string map {"<< end >>" ""} [tcltest::viewFile [lindex $files 1]]]
    lindex [check [case_file] $files] 1
} -match glob -result {lubra: layout */fx.mag has no << end >> line}
test check-5.8 {a garbled extraction line is an error} {
    set files [fixture $good]
    write_text fx.ext [string map {"\"body\" \"vcas\"" "\"body\" \"vcas"} [tcltest::viewFile [lindex $files 0]]]
    lindex [check [case_file] $files] 0
} error
test check-5.9 {an extraction without its scale is an error} -body {
    set files [fixture $good]
    write_text fx.ext [string map {"scale 1000 1 0.25" ""} [tcltest::viewFile [lindex $files 0]]]
    lindex [check [case_file] $files] 1
} -match glob -result {lubra: extraction */fx.ext has no scale line}
test check-5.10 {a device with no position in the layout is an error} {
    set files [fixture $good]
    write_text fx.ext [string map {"sg13_hv_nmos 1400 1000 1401 1001" "sg13_hv_nmos 1300 1000 1301 1001"} [tcltest::viewFile [lindex $files 0]]]
    lindex [check [case_file] $files] 1
} {lubra: device sg13_hv_nmos of extraction line 11 at 3.2500, 2.5000 um has no hvnmos shape in the layout}
test check-5.11 {a letter that the layout lacks is the centroid rule's error} {
    set files [fixture {{vcas DAAAAD} {iin DAAAAD}}]
    list [check [case_file] $files] [message [case_file] $files centroid]
} {{{centroid error} {dummies pass} {ring pass} {nets pass}} {lubra: the layout has no device of letter B in the tier of gate vcas}}
test check-5.12 {a device of no letter is the centroid rule's error} {
    message [case_file] [fixture {{vcas DABXBAD} {iin DABBAD}}] centroid
} {lubra: device sg13_hv_nmos at 5.5500, 3.0000 um on nets vcas, nx_0, nx_0 belongs to no letter}
test check-5.13 {a count of units unlike the pattern is the centroid rule's error} {
    message [case_file] [fixture {{vcas DABBBAD} {iin DABBAD}}] centroid
} {lubra: the tier of gate vcas has 3 devices of letter B, and the pattern asks for 2}
test check-5.14 {a port labelled elsewhere than the extraction says is an error} {
    set files [fixture $good]
    write_text fx.ext [string map {"port \"iin\" 1 500" "port \"iin\" 1 510"} [tcltest::viewFile [lindex $files 0]]]
    lindex [check [case_file] $files] 1
} {lubra: port iin of the extraction is not labelled at the same place in the layout}
test check-5.15 {a label on no shape of its layer is an error} {
    set files [fixture $good]
    write_text fx.mag [string map {"rlabel metal2 " "rlabel metal3 "} [tcltest::viewFile [lindex $files 1]]]
    string match "lubra: label iin on metal3 at * lies on no metal3" [lindex [check [case_file] $files] 1]
} 1
test check-5.16 {a layout of another kit is an error} -body {
    set files [fixture $good]
    write_text fx.mag [string map {"tech ihp-sg13g2" "tech nokit"} [tcltest::viewFile [lindex $files 1]]]
    lindex [check [case_file] $files] 1
} -match glob -result {lubra: layout */fx.mag is of kit nokit, which the checker does not know}
test check-5.17 {a layout type unknown to the checker is an error} {
    lindex [check [case_file] [fixture $good extra {glass {{0 0 10 10}}}]] 1
} {lubra: layout type glass is not known to the checker}
foreach {number scale} {5.18 {1 0} 5.19 {0 1} 5.20 {1 x} 5.21 {-1 4}} {
    test check-$number "a garbled magscale $scale is an error" -body {
        set files [fixture $good]
        write_text fx.mag [string map [list "magscale 1 4" "magscale $scale"] [tcltest::viewFile [lindex $files 1]]]
        lindex [check [case_file] $files] 1
    } -match glob -result {lubra: layout */fx.mag has a garbled magscale at line 3}
}

# Pairs: letters marked by their drains, and by their sources where split
set common {A {ga s da} B {gb s db}}
set split {A {ga sa da} B {gb sb db} Y {ga sb da}}
set pair_ports {da db ga gb s body}
set split_ports {da db ga gb sa sb body}
set up_rows {{- DAABAAAABAAD} {- DAAAABBAAAAD}}
test check-8.1 {a clean pair of common source passes every rule} {
    check [pair_file] [fixture {{- DABBAD}} letters $common ports $pair_ports]
} $passing
test check-8.2 {a clean split pair in two rows passes every rule} {
    check [pair_file pattern AB/BA sources split] [fixture {{- DABD} {- DBAD}} letters $split ports $split_ports]
} $passing
test check-8.3 {a split pair with one A unit on the source of B is the centroid rule's error} {
    message [pair_file pattern AB/BA sources split] [fixture {{- DYBD} {- DBAD}} letters $split ports $split_ports] centroid
} {lubra: device sg13_hv_nmos at 3.5500, 3.0000 um reaches the ports of letters A and B}
test check-8.4 {a pair drawn with a mirror's ports is an error} {
    check [pair_file] [fixture {{- DABBAD}} letters $common]
} {error {lubra: extraction has ports body iin iout vcas, and the case asks for body da db ga gb s}}
test check-8.5 {a split pair drawn with a common source is an error} {
    check [pair_file sources split] [fixture {{- DABBAD}} letters $common ports $pair_ports]
} {error {lubra: extraction has ports body da db ga gb s, and the case asks for body da db ga gb sa sb}}
test check-8.6 {a 16:4 pair passes every rule} {
    check [pair_file pattern AABAAAABAA/AAAABBAAAA] [fixture $up_rows letters $common ports $pair_ports]
} $passing

# Unequal counts: a B unit of four moved by two grids and by 2.25, an A unit of sixteen by two and by 2.0625
set cases {
    8.7 {0 3 8 0} pass
    8.8 {0 3 9 0} fail
    8.9 {1 6 -8 0} pass
    8.10 {1 6 -9 0} fail
    8.11 {0 1 0 32} pass
    8.12 {0 1 0 33} fail
    8.13 {1 10 0 -33} fail
}
foreach {number shift expected} $cases {
    test check-$number "16:4 pair with unit [lrange $shift 0 1] moved by [lrange $shift 2 3]" {
        status [pair_file pattern AABAAAABAA/AAAABBAAAA] [fixture $up_rows letters $common ports $pair_ports shift $shift] centroid
    } $expected
}

# Mirrors with outputs C (iout2) and D (fixture letter Q, iout3)
set three_ports {iin iout iout2 iout3 vcas body}
test check-9.1 {a clean mirror with a second output passes every rule} {
    check [case_file pattern BACCAB] [fixture {{vcas DBACCABD} {iin DBACCABD}} ports {iin iout iout2 vcas body}]
} $passing
test check-9.2 {a clean mirror with three outputs in two rows passes every rule} {
    check [case_file pattern BCDA/ADCB] [fixture {{vcas DBCQAD} {vcas DAQCBD} {iin DBCQAD} {iin DAQCBD}} ports $three_ports]
} $passing
test check-9.3 {a C unit moved by 1.25 grids fails with its letter named} {
    message [case_file pattern BACCAB] [fixture {{vcas DBACCABD} {iin DBACCABD}} ports {iin iout iout2 vcas body} shift {1 3 5 0}] centroid
} {A and C in the tier of gate iin differ by 0.0063 um in x and 0.0000 um in y, more than one grid of 0.005 um; B and C in the tier of gate iin differ by 0.0062 um in x and 0.0000 um in y, more than one grid of 0.005 um}
test check-9.4 {a D unit moved by one grid passes} {
    status [case_file pattern BCDA/ADCB] [fixture {{vcas DBCQAD} {vcas DAQCBD} {iin DBCQAD} {iin DAQCBD}} ports $three_ports shift {0 3 0 4}] centroid
} pass
test check-9.5 {a D unit moved by 1.25 grids fails} {
    status [case_file pattern BCDA/ADCB] [fixture {{vcas DBCQAD} {vcas DAQCBD} {iin DBCQAD} {iin DAQCBD}} ports $three_ports shift {0 3 0 5}] centroid
} fail
test check-9.6 {a mirror drawn without its iout2 port is an error} {
    check [case_file pattern BACCAB] [fixture {{vcas DBACCABD} {iin DBACCABD}}]
} {error {lubra: extraction has ports body iin iout vcas, and the case asks for body iin iout iout2 vcas}}

# Cascode rows with their own fingers, and a case that names the other count, both ways
set rows {{vcas DABBAD} {iin DABBAD}}
test check-9.7 {cascodes of one finger over mirror units of two pass} {
    check [case_file fingers 2 cascode_fingers 1] [fixture $rows fingers 2 row_fingers {0 1}]
} $passing
test check-9.8 {cascodes of two fingers over mirror units of one pass} {
    check [case_file fingers 1 cascode_fingers 2] [fixture $rows fingers 1 row_fingers {0 2}]
} $passing
test check-9.9 {a case of two cascode fingers on cascodes drawn with one fails} {
    check [case_file fingers 2] [fixture $rows fingers 2 row_fingers {0 1}]
} {{centroid error} {dummies fail} {ring pass} {nets pass}}
test check-9.10 {a case of one cascode finger on cascodes drawn with two fails} {
    check [case_file fingers 1] [fixture $rows fingers 1 row_fingers {0 2}]
} {{centroid error} {dummies fail} {ring pass} {nets pass}}
test check-9.11 {the dummies report names both unit sizes} {
    message [case_file fingers 2 cascode_fingers 1] [fixture $rows fingers 2 row_fingers {0 1}] dummies
} {2 rows, each ends in 1 dummy unit(s) of 1 or 2 device(s) tied to body, at the row's pitch and unit size}

# Parts of the checker on their own
set cases {
    7.1 {0 0 10 10} {0 10 10 20} 1
    7.2 {0 10 10 20} {0 0 10 10} 1
    7.3 {0 0 10 10} {10 0 20 10} 1
    7.4 {10 0 20 10} {0 0 10 10} 1
    7.5 {0 0 10 10} {10 10 20 20} 0
    7.6 {0 0 10 10} {0 11 10 20} 0
    7.7 {0 0 10 10} {11 0 20 10} 0
    7.8 {0 0 10 10} {5 5 15 15} 1
}
foreach {number a b joined} $cases {
    test check-$number "Touch of $a and $b" {
        lubra::check::Touch $a $b
    } $joined
}

# Two metal1 shapes, each with a label p, joined only where the first reaches the second's bin of 400 units
proc joined {first second} {
    lassign $second x1 y1 x2 y2
    lassign $first fx1 fy1
    set labels [list [dict create layer metal1 box [list $fx1 $fy1 $fx1 $fy1] text p port 0] \
        [dict create layer metal1 box [list $x2 $y2 $x2 $y2] text p port 0]]
    set mag [dict create tech ihp-sg13g2 unit 0.0025 rects [dict create metal1 [list $first $second]] labels $labels]
    llength [dict get [lubra::check::Connect $mag] groups p]
}
set cases {
    7.10 {0 0 100 500} {0 500 100 600} 1
    7.11 {0 500 100 600} {0 0 100 500} 1
    7.12 {0 0 500 100} {500 0 600 100} 1
    7.13 {0 0 100 400} {0 400 100 450} 1
    7.14 {-500 0 -400 100} {-400 0 -300 100} 1
    7.15 {0 0 100 500} {0 501 100 600} 2
}
foreach {number first second groups} $cases {
    test check-$number "shapes $first and $second across bins give $groups group(s)" {
        joined $first $second
    } $groups
}

set cases {
    7.20 {0 0 100 100} {{0 0 50 100} {50 0 100 100}} 1
    7.21 {0 0 100 100} {{50 0 100 100} {0 0 50 100}} 1
    7.22 {0 0 100 100} {{0 0 50 100} {60 0 100 100}} 0
    7.23 {0 0 100 100} {{-10 -10 200 200}} 1
    7.24 {0 0 100 100} {} 0
    7.25 {0 0 100 100} {{0 0 100 99}} 0
}
foreach {number rect others covered} $cases {
    test check-$number "Covered of $rect by $others" {
        lubra::check::Covered $rect $others
    } $covered
}

# A gate of two shapes, given in both orders, bounds the device
proc placed {rects} {
    set mag [dict create unit 0.0025 rects [dict create hvnmos $rects]]
    set ext [dict create unit 0.0025 devices [list [dict create type sg13_hv_nmos x 1000 y 1000 gate g nets {s d} line 1]]]
    set device [lindex [lubra::check::Place $mag $ext] 0]
    lmap key {left low right high} {format %.4f [dict get $device $key]}
}
test check-7.30 {the bounding box takes the least left and low edges} {
    list [placed {{1000 1000 1040 1200} {990 1200 1040 1400}}] [placed {{990 1200 1040 1400} {1000 1000 1040 1200}}]
} {{2.4750 2.5000 2.6000 3.5000} {2.4750 2.5000 2.6000 3.5000}}
test check-7.31 {the bounding box takes the greatest right and high edges} {
    list [placed {{1000 1000 1040 1200} {1000 1200 1060 1450}}] [placed {{1000 1200 1060 1450} {1000 1000 1040 1200}}]
} {{2.5000 2.5000 2.6500 3.6250} {2.5000 2.5000 2.6500 3.6250}}

test check-7.40 {the lower median of an odd count, unsorted} {
    lubra::check::LowerMedian {3 1 2}
} 2
test check-7.41 {the lower median of an even count is the lower middle value} {
    list [lubra::check::LowerMedian {4 1 3 2}] [lubra::check::LowerMedian {2 3 1 4}]
} {2 2}

# Driver
proc driver {files} {
    set build [file join $::directory build]
    file delete -force $build
    file mkdir [file join $build rc] [file join $build mag]
    lassign $files ext mag
    if {$ext ne ""} {
        file copy $ext [file join $build rc fx.ext]
    }
    file copy $mag [file join $build mag fx.mag]
    set script [file join [file dirname [file dirname [file normalize [info script]]]] tcl check_layout.tcl]
    set code [catch {exec [info nameofexecutable] $script $build [case_file]} output]
    set lines [lsearch -all -inline -not -exact [split $output \n] "child process exited abnormally"]
    list $code [lmap line $lines {regsub { in [0-9.]+ s$} $line ""}]
}
test check-6.1 {the driver prints each rule and a verdict and exits 0} {
    driver [fixture $good]
} {0 {{check-layout fx: centroid: PASS largest offset 0.0000 um in x and 0.0000 um in y (A and B, tier of gate vcas), within 0.005 um} {check-layout fx: dummies: PASS 2 rows, each ends in 1 dummy unit(s) of 1 device(s) tied to body, at the row's pitch and unit size} {check-layout fx: ring: PASS 1 closed ptap ring(s) tied to body, enclosing 12 devices} {check-layout fx: nets: PASS 4 label name(s), each on one group of joined shapes} {check-layout fx: PASS}}}
test check-6.2 {the driver fails a cell that fails a rule} {
    lassign [driver [fixture $good gap 1]] code lines
    list $code [lindex $lines end]
} {1 {check-layout fx: FAIL}}
test check-6.3 {the driver fails a cell whose extraction is missing} {
    lassign [driver [list "" [lindex [fixture $good] 1]]] code lines
    list $code [string match "check-layout fx: ERROR lubra: extraction * cannot be read*" [lindex $lines 0]]
} {1 1}
test check-6.4 {the driver refuses to run without a case} {
    set script [file join [file dirname [file dirname [file normalize [info script]]]] tcl check_layout.tcl]
    catch {exec [info nameofexecutable] $script build} output
    set output
} {usage: tclsh tcl/check_layout.tcl BUILD CASE...}
test check-6.5 {the driver prints a rule's error and fails the cell} {
    lassign [driver [fixture {{vcas DAAAAD} {iin DAAAAD}}]] code lines
    list $code [lindex $lines 0] [lindex $lines end]
} {1 {check-layout fx: centroid: ERROR lubra: the layout has no device of letter B in the tier of gate vcas} {check-layout fx: FAIL}}

cleanupTests
