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

# Draw a synthetic cell: rows of letters (D for a dummy) under their gate net, a
# ptap ring around them and a pad for each port. Options move one device
# (shift {ROW INDEX DX DY}), cut the ring, give the ring's labels, or drop the ring.
proc fixture {rows args} {
    global unit_pitch row_pitch origin
    set options [dict merge {shift {} gap 0 ring_labels body ring ptap extra {} far {}} $args]

    set gates {}
    set devices {}
    set columns 0
    set k 0
    foreach row $rows {
        lassign $row gate letters
        set columns [expr {max($columns, [string length $letters])}]
        set i 0
        foreach letter [split $letters ""] {
            set x [expr {$origin + $i * $unit_pitch}]
            set y [expr {$origin + $k * $row_pitch}]
            set shift [dict get $options shift]
            if {$shift ne "" && [lindex $shift 0] == $k && [lindex $shift 1] == $i} {
                incr x [lindex $shift 2]
                incr y [lindex $shift 3]
            }
            if {[dict get $options far] eq [list $k $i]} {
                set x [expr {$x + 100000}]
            }
            lappend gates [list $x $y [expr {$x + 40}] [expr {$y + 400}]]
            switch -- $letter {
                A {set nets [list $gate na_$k iin]}
                B {set nets [list $gate nb_$k iout]}
                D {set nets {body body body}}
                X {set nets [list $gate nx_$k nx_$k]}
            }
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

    # Pads for the ports, below the ring
    set pads {}
    set index 0
    foreach port {iin iout vcas body} {
        set x [expr {$left + $index * 400}]
        lappend pads $port [list $x [expr {$bottom - 1000}] [expr {$x + 200}] [expr {$bottom - 800}]]
        incr index
    }

    # Write the layout
    set lines {magic "tech ihp-sg13g2" "magscale 1 4" "timestamp 1"}
    set layers [list hvnmos $gates metal2 [dict values $pads]]
    if {[dict get $options ring] ne "none"} {
        set names [expr {[dict get $options ring] eq "ptap" ? {hvpsubdiff hvpsubdiffcont} : {hvnsubdiff hvnsubdiffcont}}]
        lappend layers [lindex $names 0] $tap [lindex $names 1] $contact metal1 $metal
    }
    foreach {layer rects} [concat $layers [dict get $options extra]] {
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
        lappend lines "device msubckt sg13_hv_nmos $x $y [expr {$x + 1}] [expr {$y + 1}] l=400 w=400 \"body\" \"$gate\" 800 0 \"$source\" 400 0 \"$drain\" 400 0"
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

set good {{vcas DABBAD} {iin DABBAD}}
set passing {{centroid pass} {dummies pass} {ring pass}}

test check-1.1 {a clean cell passes every rule} {
    check [case_file] [fixture $good]
} $passing
test check-1.2 {the report names the largest offset and the ring} {
    list [message [case_file] [fixture $good] centroid] [message [case_file] [fixture $good] ring]
} {{largest offset 0.0000 um in x and 0.0000 um in y (A and B, tier of gate vcas), within 0.005 um} {1 closed ptap ring(s) tied to body, enclosing 12 devices}}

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

# Dummies
test check-3.1 {a row whose last unit is not a dummy fails} {
    set result [check [case_file] [fixture {{vcas DABBAD} {iin DABBA}}]]
    list [lindex $result 1] [message [case_file] [fixture {{vcas DABBAD} {iin DABBA}}] dummies]
} {{dummies fail} {the row at y 5.0000 um ends with sg13_hv_nmos at 6.5500, 5.5000 um of letter A, not a dummy tied to body}}
test check-3.2 {a row whose first unit is not a dummy fails} {
    lindex [check [case_file] [fixture {{vcas ABBAD} {iin DABBAD}}]] 1
} {dummies fail}
test check-3.3 {two dummies asked, one drawn, fails} {
    lindex [check [case_file dummies 2] [fixture {{vcas DDABBADD} {iin DABBAD}}]] 1
} {dummies fail}
test check-3.4 {two dummies asked and drawn passes} {
    lindex [check [case_file dummies 2] [fixture {{vcas DDABBADD} {iin DDABBADD}}]] 1
} {dummies pass}

# Rings
test check-4.1 {a ring with a gap of one tap fails} {
    list [lindex [check [case_file] [fixture $good gap 1]] 2] [message [case_file] [fixture $good gap 1] ring]
} {{ring fail} {the dict asks for a ptap ring and the layout has no closed ptap ring (1 open piece(s) of ptap diffusion)}}
test check-4.2 {a ring tied to another net fails} {
    set files [fixture $good ring_labels iin]
    list [lindex [check [case_file] $files] 2] [lindex [split [message [case_file] $files ring] ";"] 0]
} {{ring fail} {a closed ptap ring is tied to iin, not body}}
test check-4.3 {a ring tied to body and another net fails} {
    lindex [split [message [case_file] [fixture $good ring_labels {body vcas}] ring] ";"] 0
} {a closed ptap ring is tied to body and vcas, not body}
test check-4.4 {a ring tied to no port fails} {
    lindex [split [message [case_file] [fixture $good ring_labels {}] ring] ";"] 0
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
    write_text fx.mag [string map {"rect " "rect 1x "} $text]
    check [case_file] $files
} -match glob -result {error {lubra: layout */fx.mag has a garbled rect at line 6: "rect 1x 1000 1000 1040 1400"}}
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
test check-5.11 {a letter that the layout lacks is an error} {
    check [case_file] [fixture {{vcas DAAAAD} {iin DAAAAD}}]
} {error {lubra: the layout has no device of letter B in the tier of gate vcas}}
test check-5.12 {a device of no letter is an error} {
    lindex [check [case_file] [fixture {{vcas DABXBAD} {iin DABBAD}}]] 1
} {lubra: device sg13_hv_nmos at 5.5500, 3.0000 um on nets vcas, nx_0, nx_0 belongs to no letter}
test check-5.13 {a count of units unlike the pattern is an error} {
    check [case_file] [fixture {{vcas DABBBAD} {iin DABBAD}}]
} {error {lubra: the tier of gate vcas has 3 devices of letter B, and the pattern asks for 2}}
test check-5.14 {a port labelled elsewhere than the extraction says is an error} {
    set files [fixture $good]
    write_text fx.ext [string map {"port \"iin\" 1 500" "port \"iin\" 1 510"} [tcltest::viewFile [lindex $files 0]]]
    lindex [check [case_file] $files] 1
} {lubra: port iin of the extraction is not labelled at the same place in the layout}
test check-5.15 {a label on no shape of its layer is an error} {
    set files [fixture $good]
    write_text fx.mag [string map {"rlabel metal1 " "rlabel metal3 "} [tcltest::viewFile [lindex $files 1]]]
    string match "lubra: label body on metal3 at * lies on no metal3" [lindex [check [case_file] $files] 1]
} 1
test check-5.16 {a layout of another kit is an error} -body {
    set files [fixture $good]
    write_text fx.mag [string map {"tech ihp-sg13g2" "tech nokit"} [tcltest::viewFile [lindex $files 1]]]
    lindex [check [case_file] $files] 1
} -match glob -result {lubra: layout */fx.mag is of kit nokit, which the checker does not know}
test check-5.17 {a layout type unknown to the checker is an error} {
    lindex [check [case_file] [fixture $good extra {glass {{0 0 10 10}}}]] 1
} {lubra: layout type glass is not known to the checker}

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
} {0 {{check-layout fx: centroid: PASS largest offset 0.0000 um in x and 0.0000 um in y (A and B, tier of gate vcas), within 0.005 um} {check-layout fx: dummies: PASS 2 rows, each ends in 1 dummy unit(s) of 1 device(s) tied to body} {check-layout fx: ring: PASS 1 closed ptap ring(s) tied to body, enclosing 12 devices} {check-layout fx: PASS}}}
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

cleanupTests
