# Layout checker tests of the capacitor and resistor arrays

package require tcltest
namespace import ::tcltest::*
configure -verbose {body pass skip error} {*}$argv
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require lubra

set directory [makeDirectory check_array_files]

# Layout units are 2.5 nm (magscale 1 4), so one grid of 5 nm is 2 units
set unit_pitch 1000
set row_pitch 2000
set origin 1000

proc write_text {name text} {
    set path [file join $::directory $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Write an array case with some keys replaced
proc cap_file {args} {
    set dict [dict merge {name fx device cap_cmim w 2 l 2 pattern UCB/CAC/BCU} $args]
    write_text fx.tcl "cmim_array {$dict}\n"
}

proc res_file {args} {
    set dict [dict merge {name fx device rppd w 0.5 l 2 pattern ABBA/BAAB} $args]
    write_text fx.tcl "rppd_array {$dict}\n"
}

# Draw a synthetic array: rows of letters, a ptap ring around them and a pad for each
# port. Letters: A to E bit units of a capacitor bank, U and D dummies with both plates
# on body, T a dummy whose top plate is on top; for resistors, units named by the
# nets option. Options: shift {ROW UNIT DX DY ...} moves units, gap cuts the ring,
# ring gives its kind or none, ports the port pads, device cap_cmim or rppd, nets
# {LETTER {NET NET} ...} sets the nets of a letter, ends the count of terminals
# that a resistor line gives (3 with its body node).
proc fixture {rows args} {
    global unit_pitch row_pitch origin
    set options [dict merge {shift {} gap 0 ring ptap device cap_cmim ends 3 nets {}
        ports {top b0 b1 b2 body}} $args]
    set device [dict get $options device]
    set bits {A b0 B b1 C b2 D b3 E b4}

    set bodies {}
    set devices {}
    set columns 0
    set k 0
    foreach letters $rows {
        set columns [expr {max($columns, [string length $letters])}]
        set i 0
        foreach letter [split $letters ""] {
            set x [expr {$origin + $i * $unit_pitch}]
            set y [expr {$origin + $k * $row_pitch}]
            foreach {row_index unit_index dx dy} [dict get $options shift] {
                if {$row_index == $k && $unit_index == $i} {
                    incr x $dx
                    incr y $dy
                }
            }
            if {[dict exists $options nets $letter]} {
                set nets [dict get $options nets $letter]
            } elseif {$letter in {U D}} {
                set nets {body body}
            } elseif {$letter eq "T"} {
                set nets {top body}
            } else {
                set nets [list top [dict get $bits $letter]]
            }
            lappend bodies [list $x $y [expr {$x + 400}] [expr {$y + 800}]]
            lappend devices [list $x $y $nets]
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
    if {[dict get $options gap]} {
        set middle [expr {($left + $right) / 2}]
        set cut {}
        foreach list [list $tap $contact] {
            lassign [lindex $list 2] x1 y1 x2 y2
            lappend cut [lreplace $list 2 2 [list $x1 $y1 [expr {$middle - 32}] $y2] [list [expr {$middle + 32}] $y1 $x2 $y2]]
        }
        lassign $cut tap contact
    }

    # Pads below the ring, body joined to it
    set pads {}
    set stubs {}
    set vias {}
    set index 0
    foreach port [dict get $options ports] {
        set x [expr {$left + $index * 400}]
        lappend pads $port [list $x [expr {$bottom - 1000}] [expr {$x + 200}] [expr {$bottom - 800}]]
        if {$port eq "body" && [dict get $options ring] ne "none"} {
            lappend stubs [list $x [expr {$bottom - 800}] [expr {$x + 200}] [expr {$bottom + 20}]]
            lappend vias [list [expr {$x + 40}] [expr {$bottom - 20}] [expr {$x + 160}] [expr {$bottom + 20}]]
        }
        incr index
    }

    # Write the layout
    set body_layer [expr {$device eq "cap_cmim" ? "mimcap" : "ppolyres"}]
    set lines {magic "tech ihp-sg13g2" "magscale 1 4" "timestamp 1"}
    set layers [list $body_layer $bodies metal2 [concat [dict values $pads] $stubs] via1 $vias]
    if {[dict get $options ring] ne "none"} {
        lappend layers hvpsubdiff $tap hvpsubdiffcont $contact metal1 $metal
    }
    foreach {layer rects} $layers {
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
    lappend lines "<< end >>"
    set mag [write_text fx.mag [join $lines \n]\n]

    # Write the extraction
    set lines {"timestamp 1" "version 8.3" "tech ihp-sg13g2" "style ngspice()" "scale 1000 1 0.25"}
    set number 0
    dict for {port box} $pads {
        lappend lines "port \"$port\" [incr number] [join $box { }] m2"
    }
    foreach entry $devices {
        lassign $entry x y nets
        lassign $nets first second
        set point "$x $y [expr {$x + 1}] [expr {$y + 1}]"
        if {$device eq "cap_cmim"} {
            lappend lines "device csubckt cap_cmim $point w=400 l=800 \"None\" \"$first\" 800 0 \"$second\" 0 0"
        } else {
            set ends [list "\"$first\" 100 0" "\"$second\" 100 0"]
            if {[dict get $options ends] == 3} {
                set ends [linsert $ends 0 "\"a_${x}_$y#\" 0 0"]
            } else {
                set ends [lrange $ends 0 0]
            }
            lappend lines "device rsubckt rppd $point w=100 l=800 \"body\" [join $ends { }]"
        }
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

set good {DUCBD DCACD DBCUD}
set passing {{centroid pass} {dummies pass} {ring pass} {nets pass}}

# Capacitor banks
test check-array-1.1 {a clean 3-bit bank passes every rule} {
    check [cap_file] [fixture $good]
} $passing
test check-array-1.2 {the report names the largest offset from the array centre} {
    message [cap_file] [fixture $good] centroid
} {largest offset 0.0000 um in x and 0.0000 um in y (A and the array centre, tier of gate all), within 0.005 um}
test check-array-1.3 {bit 0 one grid off the centre passes} {
    lindex [check [cap_file] [fixture $good shift {1 2 2 0}]] 0
} {centroid pass}
test check-array-1.4 {bit 0 just past one grid off the centre fails} {
    list [lindex [check [cap_file] [fixture $good shift {1 2 3 0}]] 0] [message [cap_file] [fixture $good shift {1 2 3 0}] centroid]
} {{centroid fail} {A is off the array centre by 0.0075 um in x and 0.0000 um in y, more than one grid of 0.005 um}}
test check-array-1.18 {bit 0 just past one grid left of the centre fails} {
    list [lindex [check [cap_file] [fixture $good shift {1 2 -3 0}]] 0] [message [cap_file] [fixture $good shift {1 2 -3 0}] centroid]
} {{centroid fail} {A is off the array centre by 0.0075 um in x and 0.0000 um in y, more than one grid of 0.005 um}}

# The pitch comes from the inner spacings of every row of the unit size, so a middle
# unit moved in a row of three inner units does not set it
test check-array-1.17 {a middle unit moved in a row of three inner units leaves the dummies passing} {
    lindex [check [cap_file] [fixture $good shift {1 2 3 0}]] 1
} {dummies pass}
test check-array-1.5 {bit 0 off the centre in y fails} {
    message [cap_file] [fixture $good shift {1 2 0 -3}] centroid
} {A is off the array centre by 0.0000 um in x and 0.0075 um in y, more than one grid of 0.005 um}
test check-array-1.6 {the larger of two offsets is reported in both orders} {
    list [message [cap_file] [fixture $good shift {1 2 1 0 0 3 4 0}] centroid] \
        [message [cap_file] [fixture $good shift {1 2 2 0 0 3 2 0}] centroid]
} {{largest offset 0.0050 um in x and 0.0000 um in y (B and the array centre, tier of gate all), within 0.005 um} {largest offset 0.0050 um in x and 0.0000 um in y (A and the array centre, tier of gate all), within 0.005 um}}
test check-array-1.7 {an unused unit wired as bit 1 is refused} {
    check [cap_file] [fixture {DUCBD DCACD DBCBD}]
} {{centroid error} {dummies pass} {ring pass} {nets pass}}
test check-array-1.8 {an unused unit wired as bit 1 is named by the dummy count} {
    message [cap_file] [fixture {DUCBD DCACD DBCBD}] centroid
} {lubra: the layout has 7 dummy units, and the pattern asks for 8 with its row ends}
test check-array-1.9 {a bit unit drawn as a dummy is refused} {
    message [cap_file] [fixture {DUCBD DCUCD DBCUD}] centroid
} {lubra: the layout has 9 dummy units, and the pattern asks for 8 with its row ends}
test check-array-1.10 {a row whose last unit is a bit fails the dummies rule} {
    list [check [cap_file] [fixture {DUCBD DCACD DBCUB}]] [message [cap_file] [fixture {DUCBD DCACD DBCUB}] dummies]
} {{{centroid error} {dummies fail} {ring pass} {nets pass}} {the row at y 12.5000 um ends with cap_cmim at 13.0000, 13.5000 um on nets top, b1, not a dummy tied to body}}
test check-array-1.11 {a row end whose top plate is on top fails} {
    list [check [cap_file] [fixture {DUCBD DCACD DBCUT}]] [message [cap_file] [fixture {DUCBD DCACD DBCUT}] dummies]
} {{{centroid error} {dummies fail} {ring pass} {nets pass}} {the row at y 12.5000 um ends with cap_cmim at 13.0000, 13.5000 um on nets top, body, not a dummy tied to body}}
test check-array-1.12 {a row end dummy off the row's pitch fails} {
    message [cap_file] [fixture $good shift {0 4 40 0}] dummies
} {the row at y 2.5000 um ends with a dummy unit at x 12.6000 um, 0.1000 um off the row's unit pitch of 2.5000 um}
test check-array-1.13 {a ring with a gap fails} {
    lindex [check [cap_file] [fixture $good gap 1]] 2
} {ring fail}
test check-array-1.14 {a dict that asks for a ring fails a layout with none} {
    message [cap_file] [fixture $good ring none] ring
} {the dict asks for a ptap ring and the layout has no closed ptap ring (no ptap diffusion at all)}
test check-array-1.15 {ring none passes a bank drawn without one} {
    check [cap_file ring none] [fixture $good ring none]
} $passing
test check-array-1.16 {a bank whose ports miss a bit is refused} {
    check [cap_file] [fixture $good ports {top b0 b1 body}]
} {error {lubra: extraction has ports b0 b1 body top, and the case asks for b0 b1 b2 body top}}

# Resistor arrays
set series {A {a1 a_n1} B {b1 b_n1} F {a_n1 a2} G {b_n1 b2}}
test check-array-2.1 {a clean pair of series strings passes every rule} {
    check [res_file] [fixture {DABBAD DGFFGD} device rppd nets $series ports {a1 a2 b1 b2 body}]
} $passing
test check-array-2.2 {inner nets carry each string's letter to its centroid} {
    message [res_file] [fixture {DABBAD DGFFGD} device rppd nets $series ports {a1 a2 b1 b2 body}] centroid
} {largest offset 0.0000 um in x and 0.0000 um in y (A and the array centre, tier of gate all), within 0.005 um}
test check-array-2.3 {a string whose segments are not centred fails} {
    lindex [check [res_file] [fixture {DABBAD DGFFGD} device rppd nets $series ports {a1 a2 b1 b2 body} shift {1 1 40 0}]] 0
} {centroid fail}
test check-array-2.4 {a resistor line without its body node is refused} {
    lindex [check [res_file] [fixture {DABBAD DGFFGD} device rppd nets $series ports {a1 a2 b1 b2 body} ends 2]] 0
} error
test check-array-2.5 {an inner net that joins both strings is refused} {
    set nets {A {a1 x} B {b1 x} F {x a2} G {x b2}}
    message [res_file] [fixture {DABBAD DGFFGD} device rppd nets $nets ports {a1 a2 b1 b2 body}] centroid
} {lubra: inner net x joins units of letters A and B}

cleanupTests
