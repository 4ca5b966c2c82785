# Device row and channel routing tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {body pass skip error} {*}$argv
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require lubra

set directory [makeDirectory rows_files]

proc write {name text} {
    set path [file join $::directory $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Return the message of a refusal, after checking that it is one line
proc refusal {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "accepted"
    }
    if {[string first \n $message] >= 0} {
        return "message has a newline: $message"
    }
    if {[dict get $options -errorcode] ne {LUBRA REFUSED}} {
        return "not a refusal: $message"
    }
    return $message
}

# Netlists
test rows-1.1 {the PFD netlist gives its ports and 55 devices} {
    set netlist [lubra::netlist::devices [file join $root cells pfd.spice] pfd]
    list [dict get $netlist ports] [dict size [dict get $netlist devices]] [dict get $netlist devices XM_up_pkeep]
} {{vdd vss ref fb up upb dn dnb} 55 {model sg13_hv_pmos pins {d stateb_up g state_up s vdd b vdd} ng 1 m 1 w 0.3 l 1}}

test rows-1.2 {continuation lines, comments and keywords in capitals} {
    set path [write cont.spice "* title\n.SUBCKT inv a\n+ y vdd vss\nX1 y a vdd vdd sg13_hv_pmos\n+ w=1u l=0.4u ng=2 m=3\n* note\nX2 y a vss vss sg13_hv_nmos w=0.5u l=0.45u\n.ENDS\n"]
    set netlist [lubra::netlist::devices $path inv]
    list [dict get $netlist ports] [dict get $netlist devices X1]
} {{a y vdd vss} {model sg13_hv_pmos pins {d y g a s vdd b vdd} ng 2 m 3 w 1 l 0.4}}

set body ".subckt inv a y vdd vss\nX1 y a vdd vdd sg13_hv_pmos w=1u l=0.4u\nX2 y a vss vss sg13_hv_nmos w=0.5u l=0.45u\n"
set cases [list \
    1.3 {a missing file} "" {lubra: netlist * cannot be read: no such file or directory} \
    1.4 {no subcircuit of that name} ".subckt other a\n.ends\n" {lubra: netlist * has no .subckt inv line} \
    1.5 {no .ends} $body {lubra: netlist * has no .ends after .subckt inv} \
    1.6 {a device with three nodes} ".subckt inv a y vdd vss\nX1 y a vdd sg13_hv_pmos w=1u l=0.4u\n.ends\n" {lubra: netlist * line 2: device X1 is w=1u, not sg13_hv_nmos or sg13_hv_pmos} \
    1.7 {a thin-oxide model} ".subckt inv a y vdd vss\nX1 y a vdd vdd sg13_lv_pmos w=1u l=0.4u\n.ends\n" {lubra: netlist * line 2: device X1 is sg13_lv_pmos, not sg13_hv_nmos or sg13_hv_pmos} \
    1.8 {a width without its unit} ".subckt inv a y vdd vss\nX1 y a vdd vdd sg13_hv_pmos w=1 l=0.4u\n.ends\n" {lubra: netlist * line 2: device X1 has parameter w=1, but w and l take u and ng and m none} \
    1.9 {a fractional finger count} ".subckt inv a y vdd vss\nX1 y a vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1.5\n.ends\n" {lubra: netlist * line 2: device X1 has ng=1.5, not a whole number} \
    1.10 {an unknown parameter} ".subckt inv a y vdd vss\nX1 y a vdd vdd sg13_hv_pmos w=1u l=0.4u as=1p\n.ends\n" {lubra: netlist * line 2: device X1 has parameter as=1p, not w=, l= (in u), ng= or m=} \
    1.11 {a device named twice} ".subckt inv a y vdd vss\nX1 y a vdd vdd sg13_hv_pmos w=1u l=0.4u\nX1 y a vss vss sg13_hv_nmos w=1u l=0.45u\n.ends\n" {lubra: netlist * line 3 gives device X1 a second time} \
    1.12 {a resistor} ".subckt inv a y vdd vss\nR1 a y 1k\n.ends\n" {lubra: netlist * line 2 holds R1, which device rows cannot draw} \
    1.13 {a continuation of nothing} "+ w=1u\n.subckt inv a\n.ends\n" {lubra: netlist * line 1 continues no statement} \
    1.14 {a broken brace} ".subckt inv a y vdd vss\nX1 y a {vdd vdd sg13_hv_pmos w=1u l=0.4u\n.ends\n" {lubra: netlist * line 2 is not a list of words} \
    1.15 {no length} ".subckt inv a y vdd vss\nX1 y a vdd vdd sg13_hv_pmos w=1u\n.ends\n" {lubra: netlist * line 2: device X1 has no l=} \
    1.16 {no device} ".subckt inv a y vdd vss\n.ends\n" {lubra: netlist * has no device in inv} \
    1.17 {a zero width} ".subckt inv a y vdd vss\nX1 y a vdd vdd sg13_hv_pmos w=0u l=0.4u\n.ends\n" {lubra: netlist * line 2: device X1 has parameter w=0u, not a positive number} \
]
foreach {number title text pattern} $cases {
    test rows-$number "refuse $title" -body {
        set path [file join $directory missing.spice]
        if {$text ne ""} {
            set path [write case.spice $text]
        }
        string match $pattern [refusal {lubra::netlist::devices $path inv}]
    } -result 1
}

# Track order
proc levels {pins {pairs {}} {bands {}}} {
    lubra::channel::order $pins $pairs $bands
}

test rows-2.1 {two nets with no drops that meet get two levels} {
    levels {{a top 0} {a top 500} {b bottom 1000} {b top 2000}}
} {a 0 b 1}

test rows-2.2 {a top drop over a bottom drop puts its net two levels higher} {
    levels {{b bottom 0} {b top 2000} {a top 0} {a bottom 3000}}
} {a 0 b 2}

test rows-2.3 {the same drops in the other order give the same levels} {
    levels {{a bottom 3000} {a top 0} {b top 2000} {b bottom 0}}
} {a 0 b 2}

test rows-2.4 {a third net fills the level between two drops that meet} {
    levels {{b bottom 0} {b top 3000} {a top 0} {a bottom 4000} {c top 1000} {c bottom 2000}}
} {a 0 c 1 b 2}

test rows-2.5 {drops one pitch apart do not meet} {
    levels {{a top 0} {a top 500} {b bottom 84} {b top 2000}}
} {a 0 b 1}

test rows-2.6 {drops one unit under a pitch apart meet} {
    levels {{a bottom 500} {a top 83} {b bottom 0} {b top 2000}}
} {a 0 b 2}

test rows-2.7 {a loop of drops is refused} {
    refusal {levels {{a top 0} {b bottom 0} {b top 1000} {a bottom 1000}}}
} {lubra: channel drops need nets a, b each above another, in a loop; move a device or swap its source and drain}

test rows-2.8 {a pair keeps no other net between its levels, in the order its drops need} {
    levels {{x top 0} {x bottom 9000} {upb top 1000} {up bottom 1000} {y top 2000} {y bottom 3000} {up top 5000} {upb top 6000}} {{up upb}}
} {x 0 upb 1 up 3 y 4}

test rows-2.9 {a pair whose drops need each above the other is refused} {
    refusal {levels {{up top 0} {upb bottom 0} {upb top 1000} {up bottom 1000}} {{up upb}}}
} {lubra: nets up and upb must run side by side, but drops at x 0.000 and 5.000 um need each above the other}

test rows-2.10 {a pair with a net that has no pin is refused} {
    refusal {levels {{up top 0} {up bottom 500}} {{up upb}}}
} {lubra: channel pair "up upb" names net upb, which has no pin in the channel}

test rows-2.11 {a pin without an x is refused} {
    refusal {levels {{up top}}}
} {lubra: channel pin "up top" is not a net, top or bottom, and an x in internal units}

test rows-2.12 {a pin on a side that is not top or bottom is refused} {
    refusal {levels {{up left 0}}}
} {lubra: channel pin "up left 0" is not a net, top or bottom, and an x in internal units}

test rows-2.13 {levels are never shared, over random pins} {
    expr {srand(7)}
    set shared {}
    for {set trial 0} {$trial < 200} {incr trial} {
        set pins {}
        for {set k 0} {$k < 40} {incr k} {
            lappend pins [list n[expr {int(rand() * 12)}] [lindex {top bottom} [expr {int(rand() * 2)}]] [expr {int(rand() * 40) * 100}]]
        }
        if {[catch {levels $pins} result]} {
            continue
        }
        if {[llength [lsort -unique [dict values $result]]] != [dict size $result]} {
            lappend shared $result
        }
    }
    set shared
} {}

test rows-2.14 {nets in bands that do not meet share a level} {
    levels {{a top 0} {a bottom 500} {b top 2000} {b bottom 2500}} {} {a {0 0} b {1 1}}
} {a 0 b 0}

test rows-2.15 {nets whose bands meet in one band take two levels} {
    levels {{a top 0} {a bottom 500} {b top 2000} {b bottom 2500}} {} {a {0 1} b {1 2}}
} {a 0 b 1}

test rows-2.16 {a drop from above still keeps two levels over a net of another band} {
    levels {{a top 0} {a bottom 3000} {b bottom 0} {b top 2000} {c top 5000} {c bottom 5500}} {} {a {0 0} b {0 0} c {1 1}}
} {a 0 c 0 b 2}

test rows-2.17 {a pair holds the level between its members over its bands} {
    levels {{x top 0} {x bottom 9000} {upb top 1000} {up bottom 1000} {y top 2000} {y bottom 3000} {up top 5000} {upb top 6000}} {{up upb}} {x {0 0} up {0 0} upb {0 0} y {0 0}}
} {x 0 upb 1 up 3 y 4}

# Row tables against a small netlist: an inverter driving a transmission gate
set small [write small.spice [join {
    ".subckt small vdd vss a y"
    "XP1 n a vdd vdd sg13_hv_pmos w=1u l=0.4u"
    "XN1 n a vss vss sg13_hv_nmos w=0.5u l=0.45u"
    "XP2 y vss n vdd sg13_hv_pmos w=1u l=0.4u"
    "XN2 y vdd n vss sg13_hv_nmos w=0.5u l=0.45u"
    ".ends"
} \n]]
set table {name small netlist small.spice rails {top vdd bottom vss} ports {a left y right} top {XP1 XP2} bottom {XN1 XN2}}

proc check {table {path ""}} {
    if {$path eq ""} {
        set path $::small
    }
    lubra::rows::check $table [lubra::netlist::devices $path small]
}

test rows-3.1 {a good table gives its columns} {
    check $table
} {top {{XP1 0} {XP2 0}} bottom {{XN1 0} {XN2 0}}}

test rows-3.2 {a flipped device and an empty column} {
    check [dict merge $table {top {XP1 - XP2} bottom {{XN1 flip} XN2 -}}]
} {top {{XP1 0} {} {XP2 0}} bottom {{XN1 1} {XN2 0} {}}}

set cases {
    3.3 {a device the netlist lacks} {top {XP1 XP3}} {lubra: top row places device XP3, which the netlist lacks}
    3.4 {a port the netlist lacks} {ports {a left y right z left}} {lubra: port z is not a port of the netlist}
    3.5 {a pair net the netlist lacks} {pairs {{y w}}} {lubra: pair "y w" names net w, which the netlist lacks}
    3.6 {a device placed twice} {top {XP1 XP2 XP1} bottom {XN1 XN2 -}} {lubra: device XP1 has m=1 but is placed 2 times}
    3.7 {a device left out} {top {XP1 -}} {lubra: device XP2 has m=1 but is placed 0 times}
    3.8 {an NMOS in the top row} {top {XP1 XN2} bottom {XN1 XP2}} {lubra: top row places device XN2, a sg13_hv_nmos, in the row of sg13_hv_pmos}
    3.9 {rows of unequal length} {top {XP1 XP2 -}} {lubra: the top row has 3 columns and the bottom row 2}
    3.10 {a port without a side} {ports {a left}} {lubra: port y of the netlist has no side in the row table}
    3.11 {a side that is not left or right} {ports {a left y top}} {lubra: port y leaves by top, not left or right}
    3.12 {a rail labelled as a port} {ports {a left y right vdd left}} {lubra: port vdd is a rail, which is labelled on its Metal4 strap}
    3.13 {a rail that is no port} {rails {top vcc bottom vss}} {lubra: rail net vcc of the top row is not a port of the netlist}
    3.14 {the same net on both rails} {rails {top vss bottom vss}} {lubra: both rails are net vss}
    3.15 {a garbled entry} {top {XP1 {XP2 flop}}} {lubra: top row entry "XP2 flop" is not -, |, a device, or a device and flip}
    3.30 {bands split at different columns} {top {XP1 | XP2} bottom {XN1 XN2 |}} {lubra: the rows split their bands at columns 1 and 2}
    3.16 {a pair leaving by two sides} {pairs {{a y}}} {lubra: pair "a y" leaves by two sides}
}
foreach {number title change expected} $cases {
    test rows-$number "refuse $title" {
        refusal {check [dict merge $table $change]}
    } $expected
}

test rows-3.17 {refuse a net with one pin that is no port} {
    set path [write dangling.spice ".subckt small vdd vss a y\nXP1 n a vdd vdd sg13_hv_pmos w=1u l=0.4u\nXN1 n a vss vss sg13_hv_nmos w=0.5u l=0.45u\nXP2 y vss n vdd sg13_hv_pmos w=1u l=0.4u\nXN2 y vdd k vss sg13_hv_nmos w=0.5u l=0.45u\n.ends\n"]
    refusal {check $table $path}
} {lubra: net k reaches only device XN2 and is no port}

test rows-3.18 {refuse a body on another net than the rail} {
    set path [write body.spice ".subckt small vdd vss a y\nXP1 n a vdd y sg13_hv_pmos w=1u l=0.4u\nXN1 n a vss vss sg13_hv_nmos w=0.5u l=0.45u\nXP2 y vss n vdd sg13_hv_pmos w=1u l=0.4u\nXN2 y vdd n vss sg13_hv_nmos w=0.5u l=0.45u\n.ends\n"]
    refusal {check $table $path}
} {lubra: device XP1 has body y, but the top row is tied to vdd}

set cases {
    3.25 {fingers one grid step under the kit's least width} "w=0.58u l=0.4u ng=2" {lubra: device XP1 has fingers of 0.29 um, under 0.30 um or off the 10 nm grid}
    3.26 {fingers off the 10 nm grid} "w=0.61u l=0.4u ng=2" {lubra: device XP1 has fingers of 0.305 um, under 0.30 um or off the 10 nm grid}
    3.27 {a length under the kit's least} "w=1u l=0.395u" {lubra: device XP1 has l=0.395 um, under 0.40 um or off the 5 nm grid}
    3.28 {a length off the grid} "w=1u l=0.4025u" {lubra: device XP1 has l=0.4025 um, under 0.40 um or off the 5 nm grid}
}
foreach {number title size expected} $cases {
    test rows-$number "refuse $title" {
        set path [write size.spice ".subckt small vdd vss a y\nXP1 n a vdd vdd sg13_hv_pmos $size\nXN1 n a vss vss sg13_hv_nmos w=0.5u l=0.45u\nXP2 y vss n vdd sg13_hv_pmos w=1u l=0.4u\nXN2 y vdd n vss sg13_hv_nmos w=0.5u l=0.45u\n.ends\n"]
        refusal {check $table $path}
    } $expected
}

test rows-3.29 {accept fingers and a length exactly at the kit's least} {
    set path [write least.spice ".subckt small vdd vss a y\nXP1 n a vdd vdd sg13_hv_pmos w=0.6u l=0.4u ng=2\nXN1 n a vss vss sg13_hv_nmos w=0.3u l=0.45u\nXP2 y vss n vdd sg13_hv_pmos w=1u l=0.4u\nXN2 y vdd n vss sg13_hv_nmos w=0.5u l=0.45u\n.ends\n"]
    llength [dict get [check $table $path] top]
} 2

test rows-3.19 {refuse a port that reaches no device} {
    set path [write unused.spice ".subckt small vdd vss a y z\nXP1 n a vdd vdd sg13_hv_pmos w=1u l=0.4u\nXN1 n a vss vss sg13_hv_nmos w=0.5u l=0.45u\nXP2 y vss n vdd sg13_hv_pmos w=1u l=0.4u\nXN2 y vdd n vss sg13_hv_nmos w=0.5u l=0.45u\n.ends\n"]
    refusal {check [dict merge $table {ports {a left y right z left}}] $path}
} {lubra: port z of the netlist reaches no device}

set cases [list \
    3.20 {an unknown key} "name small\nnetlist small.spice\nrails {}\nports {}\ntop {}\nbottom {}\nshield vss\n" {lubra: row table * has unknown key shield} \
    3.21 {a missing key} "name small\nnetlist small.spice\nrails {}\nports {}\ntop {}\n" {lubra: row table * has no key bottom} \
    3.22 {a broken dict} "name small\nnetlist \{small.spice\n" {lubra: row table * is not a dict} \
    3.23 {a key given twice} "name small\nname other\nnetlist small.spice\nrails {}\nports {}\ntop {}\nbottom {}\n" {lubra: row table * gives key name twice} \
]
foreach {number title text pattern} $cases {
    test rows-$number "refuse a table with $title" {
        string match $pattern [refusal {lubra::rows::read [write table.tcl $text]}]
    } 1
}

test rows-3.24 {refuse a missing table} {
    string match {lubra: row table * cannot be read: no such file or directory} [refusal {lubra::rows::read [file join $directory none.tcl]}]
} 1

# Device shapes in the kit's manner, for plans without Magic: contacts 0.16 um wide
# beside the gate, the gate pad on the channel side
proc fake {model w l ng side} {
    set gate [expr {round($l * 200)}]
    set width [expr {round($w / $ng * 200)}]
    set offset [expr {$gate / 2 + 38}]
    set half [expr {$width / 2}]
    set contacts {}
    for {set k 0} {$k <= $ng} {incr k} {
        set x [expr {($k - $ng / 2.0) * 2 * $offset}]
        set x [expr {round($x)}]
        lappend contacts [list [expr {$x - 16}] [expr {-$half + 14}] [expr {$x + 16}] [expr {$half - 14}]]
    }
    set reach [expr {$ng * $offset + 30}]
    if {$side eq "top"} {
        set pad [list [expr {-$ng * $offset}] [expr {-$half - 60}] [expr {$ng * $offset}] [expr {-$half - 28}]]
        set box [list -$reach [expr {-$half - 60}] $reach [expr {$half + 36}]]
    } else {
        set pad [list [expr {-$ng * $offset}] [expr {$half + 28}] [expr {$ng * $offset}] [expr {$half + 60}]]
        set box [list -$reach [expr {-$half - 36}] $reach [expr {$half + 60}]]
    }
    set first [lindex $contacts 0 2]
    set gate_rect [list [expr {$first + 22}] [lindex $pad 1] [expr {$first + 22 + $gate - 28}] [lindex $pad 3]]
    dict create box $box diff [list -$reach -$half $reach $half] pad $pad gate $gate_rect contacts $contacts first_drain 1
}

proc plan {table netlist} {
    set units [dict create]
    dict for {name device} [dict get $netlist devices] {
        set side [expr {[dict get $device model] eq "sg13_hv_pmos" ? "top" : "bottom"}]
        dict set units $name [dict create unit u_$name geometry [fake [dict get $device model] [dict get $device w] [dict get $device l] [dict get $device ng] $side]]
    }
    lubra::rows::plan $table $netlist $units
}

# Join touching Metal2 and Metal3 shapes and their vias into nets, and return per
# component the nets of the pins that land on it
proc components {shapes pins} {
    set rects {}
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        if {$layer in {metal2 metal3 via2}} {
            lappend rects [list $layer $x1 $y1 $x2 $y2]
        }
    }
    set count [llength $rects]
    set parent {}
    for {set i 0} {$i < $count} {incr i} {
        lappend parent $i
    }
    proc find {i} {
        upvar 1 parent parent
        while {[lindex $parent $i] != $i} {
            set i [lindex $parent $i]
        }
        return $i
    }
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $rects $i] la ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $rects $j] lb bx1 by1 bx2 by2
            if {$la ne $lb && "via2" ni [list $la $lb]} {
                continue
            }
            if {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2} {
                lset parent [find $i] [find $j]
            }
        }
    }
    set nets [dict create]
    foreach pin $pins {
        lassign $pin net side x y
        set probe [expr {$side eq "top" ? $y - 1 : $y + 1}]
        set hit ""
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $rects $i] layer x1 y1 x2 y2
            if {$layer eq "metal2" && $x1 <= $x && $x <= $x2 && $y1 <= $probe && $probe <= $y2} {
                set hit [find $i]
                break
            }
        }
        if {$hit eq ""} {
            return "pin of $net at $x $y lands on no Metal2"
        }
        dict lappend nets $hit $net
    }
    dict map {root list} $nets {lsort -unique $list}
}

set pfd_table [lubra::rows::read [file join $root cells pfd_layout.tcl]]
set pfd_netlist [lubra::netlist::devices [file join $root cells pfd.spice] pfd]
set pfd_plan [plan $pfd_table $pfd_netlist]

test rows-4.1 {the PFD gets one track for each net, and nets on one level lie in bands that do not meet} {
    set levels [dict get $pfd_plan levels]
    set bands [dict get $pfd_plan bands]
    set meeting {}
    dict for {a level_a} $levels {
        dict for {b level_b} $levels {
            lassign [dict get $bands $a] a1 a2
            lassign [dict get $bands $b] b1 b2
            if {$a < $b && $level_a == $level_b && $a1 <= $b2 && $b1 <= $a2} {
                lappend meeting "$a $b"
            }
        }
    }
    list [dict size $levels] [llength [dict get $pfd_plan tracks]] $meeting
} {31 62 {}}

test rows-4.2 {every channel component of the PFD holds exactly one net, and every net one component} {
    set components [components [dict get $pfd_plan shapes] [dict get $pfd_plan drops]]
    set mixed [lmap nets [dict values $components] {expr {[llength $nets] > 1 ? $nets : [continue]}}]
    set split [lmap net [lsort -unique [concat {*}[dict values $components]]] {
        expr {[llength [lsearch -all [concat {*}[dict values $components]] $net]] > 1 ? $net : [continue]}
    }]
    list [dict size $components] $mixed $split
} {31 {} {}}

test rows-4.3 {tracks and drops of different nets keep the Metal2 and Metal3 space} {
    set close {}
    set tracks [dict get $pfd_plan tracks]
    set extents [dict get $pfd_plan extents]
    foreach {a ya} $tracks {
        foreach {b yb} $tracks {
            lassign [dict get $extents $a] a1 a2
            lassign [dict get $extents $b] b1 b2
            if {$a ne $b && abs($ya - $yb) < 40 + 42 && $a1 < $b2 + 42 && $b1 < $a2 + 42} {
                lappend close "$a $b"
            }
        }
    }
    set drops [dict get $pfd_plan drops]
    foreach first $drops {
        lassign $first net_a side_a xa
        foreach second $drops {
            lassign $second net_b side_b xb
            if {$net_a ne $net_b && $side_a eq $side_b && abs($xa - $xb) < 40 + 42} {
                lappend close "$net_a $net_b"
            }
        }
    }
    set close
} {}

test rows-4.4 {up runs beside upb and dn beside dnb, each pair and its clock leaving by its side} {
    set levels [dict get $pfd_plan levels]
    set right [lindex [dict get $pfd_plan box] 2]
    set sides {}
    foreach label [dict get $pfd_plan labels] {
        lassign $label net layer x1
        dict set sides $net [expr {$x1 == $right - 40 ? "right" : ($x1 == [lindex [dict get $pfd_plan box] 0] ? "left" : "inside")}]
    }
    list [expr {abs([dict get $levels up] - [dict get $levels upb])}] [expr {abs([dict get $levels dn] - [dict get $levels dnb])}] \
        [dict get $sides up] [dict get $sides upb] [dict get $sides dn] [dict get $sides dnb] [dict get $sides ref] [dict get $sides fb]
} {1 1 left left right right left right}

test rows-4.5 {ports are labelled in netlist order, the rails on Metal4} {
    lmap label [dict get $pfd_plan labels] {lrange $label 0 1}
} {{vdd metal4} {vss metal4} {ref metal3} {fb metal3} {up metal3} {upb metal3} {dn metal3} {dnb metal3}}

test rows-4.6 {the small cell routes its rail nets through the channel to Metal4} {
    set netlist [lubra::netlist::devices $small small]
    set result [plan $table $netlist]
    set components [components [dict get $result shapes] [dict get $result drops]]
    list [lsort [dict keys [dict get $result levels]]] [lsort [concat {*}[dict values $components]]] \
        [llength [lsearch -all -index 0 [dict get $result shapes] via3]]
} {{a n vdd vss y} {a n vdd vss y} 6}

test rows-4.7 {a device with two fingers and m=2 places two copies with a drop on every contact} {
    set path [write fingers.spice ".subckt small vdd vss a y\nXP1 y a vdd vdd sg13_hv_pmos w=2u l=0.4u ng=2 m=2\nXN1 y a vss vss sg13_hv_nmos w=1u l=0.45u ng=2\n.ends\n"]
    set netlist [lubra::netlist::devices $path small]
    set result [plan [dict merge $table {top {XP1 XP1} bottom {XN1 -}}] $netlist]
    set components [components [dict get $result shapes] [dict get $result drops]]
    list [llength [dict get $result instances]] [lsort [lmap drop [dict get $result drops] {lindex $drop 0}]] [lsort [dict values $components]]
} {3 {a a a y y y y y y} {a y}}

test rows-4.8 {a rail net whose connector lands in the next band keeps its level clear there} {
    set path [write bands.spice ".subckt bands vdd vss a y\nXP1 n a vdd vdd sg13_hv_pmos w=1u l=0.4u\nXN1 n a vss vss sg13_hv_nmos w=0.5u l=0.45u\nXP2 y vss n vdd sg13_hv_pmos w=1u l=0.4u\nXN2 y vdd n vss sg13_hv_nmos w=0.5u l=0.45u\nXP3 z y vdd vdd sg13_hv_pmos w=1u l=0.4u\nXN3 z y vss vss sg13_hv_nmos w=0.5u l=0.45u\n.ends\n"]
    set netlist [lubra::netlist::devices $path bands]
    set result [plan {name bands netlist bands.spice rails {top vdd bottom vss} ports {a left y right} top {XP1 XP2 | XP3} bottom {XN1 XN2 | XN3}} $netlist]
    set components [components [dict get $result shapes] [dict get $result drops]]
    list [lsort [dict values $components]] [dict get $result bands vdd] [dict get $result bands vss]
} {{a n vdd vss y z} {0 1} {0 1}}

test rows-4.9 {over a one-level channel the NMOS diffusion keeps NW.d1 from the n-well, and one oxide area covers both rows} {
    set netlist [lubra::netlist::devices [file join $root tests cases rows rows_shallow.spice] rows_shallow]
    set table [lubra::rows::read [file join $root tests cases rows rows_shallow_layout.tcl]]
    set result [plan $table $netlist]
    set well [lindex [lsearch -inline -index 0 [dict get $result shapes] nwell] 2]
    set nmos [lindex [dict get $result instances] 1]
    lassign [dict get [fake sg13_hv_nmos 0.3 0.45 1 bottom] diff] - - - top
    list [dict size [dict get $result levels]] [expr {$well - ([lindex $nmos 2] + $top) >= 124}] [llength [dict get $result oxide]]
} {1 1 1}

cleanupTests
