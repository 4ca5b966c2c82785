# Guard ring contact placement and reach tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {body pass skip error} {*}$argv
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require lubra

# Sides are in 5 nm units, pitches in um
set cases {
    1.1 {} 0 2000 {no pitch gives a strip of contacts} 0
    1.2 2.0 0 2000 {a 10 um side at 2 um has five gaps} 5
    1.3 2.0 0 2001 {one unit more needs a sixth gap} 6
    1.4 0.34 0 136 {gaps of exactly the densest pitch are kept} 2
    1.5 0.34 0 135 {gaps just below the densest pitch fall back to the strip} 0
    1.6 0.34 0 172 {uneven gaps under the densest pitch fall back to the strip} 0
    1.7 100 0 172 {a pitch longer than the side leaves one gap} 1
    1.8 0.35 0 140 {a pitch of one unit over the densest keeps its gaps} 2
}
foreach {number pitch x1 x2 title expected} $cases {
    test ring-$number $title {
        list [lubra::ring::Count $pitch $x1 0 $x2 0] [lubra::ring::Count $pitch 0 $x1 0 $x2]
    } [list $expected $expected]
}

# Latch-up reach of a mirror's taps, on a frame of 10000 by 20000 units of 5 nm whose
# ring has its inner tap edges at x 66 and 9934 and at y 6 and 19994, and whose inner
# strips and columns are 72 units wide about the given centres
proc reach {device boxes {strips {}} {columns {}}} {
    set case [list pattern ABBA w 10 fingers 2 device $device ring [expr {$device eq "sg13_hv_pmos" ? "ntap" : "ptap"}]]
    set frame [list left 0 right 10000 bottom 0 top 20000 diffusion $boxes strips $strips columns $columns]
    if {[catch {lubra::mirror::reach $case $frame} message]} {
        return $message
    }
    return accepted
}
proc refused {device distance} {
    set kind [expr {$device eq "sg13_hv_pmos" ? "ntap" : "ptap"}]
    set rule [expr {$device eq "sg13_hv_pmos" ? "LU.a" : "LU.b"}]
    return "lubra: pattern ABBA with w 10 and fingers 2 puts diffusion $distance um from the nearest $kind tap, beyond the 20 um of $rule"
}
set near {100 100 200 200}

# NMOS needs the nearest point of each unit within reach, PMOS every point; the farthest
# unit lies left, right, below or above the centre, 4000 units (20 um) from its nearest side
set cases {
    2.1  sg13_hv_nmos {4066 4100 4500 15900} left
    2.2  sg13_hv_nmos {5500 4100 5934 15900} right
    2.3  sg13_hv_nmos {4100 4006 5900 9000} below
    2.4  sg13_hv_nmos {4100 11000 5900 15994} above
    2.5  sg13_hv_pmos {100 9000 4066 11000} left
    2.6  sg13_hv_pmos {5934 9000 9900 11000} right
    2.7  sg13_hv_pmos {4000 100 6000 4006} below
    2.8  sg13_hv_pmos {4000 15994 6000 19900} above
}
foreach {number device box side} $cases {
    # Move the binding edge one unit farther from its side
    lassign $box x1 y1 x2 y2
    if {$device eq "sg13_hv_nmos"} {
        set past [dict get [list left [list [expr {$x1 + 1}] $y1 $x2 $y2] right [list $x1 $y1 [expr {$x2 - 1}] $y2] \
            below [list $x1 [expr {$y1 + 1}] $x2 $y2] above [list $x1 $y1 $x2 [expr {$y2 - 1}]]] $side]
    } else {
        set past [dict get [list left [list $x1 $y1 [expr {$x2 + 1}] $y2] right [list [expr {$x1 - 1}] $y1 $x2 $y2] \
            below [list $x1 $y1 $x2 [expr {$y2 + 1}]] above [list $x1 [expr {$y1 - 1}] $x2 $y2]] $side]
    }
    test ring-$number "latch-up reach of $device diffusion $side of the centre, at and one unit past 20 um" {
        list [reach $device [list $box]] [reach $device [list $past]]
    } [list accepted [refused $device 20.005]]
}
test ring-2.9 {an NMOS unit across the whole frame is within reach} {
    reach sg13_hv_nmos {{100 4007 9900 15993}}
} accepted
test ring-2.10 {the farthest unit is reported when it comes first or last} {
    set far {100 9000 4067 9100}
    list [reach sg13_hv_pmos [list $far $near]] [reach sg13_hv_pmos [list $near $far]]
} [lrepeat 2 [refused sg13_hv_pmos 20.005]]
test ring-2.11 {a mirror without a ring is not measured} {
    lubra::mirror::reach {pattern ABBA w 10 fingers 2 device sg13_hv_pmos ring none} {left 0 right 10000 bottom 0 top 20000 diffusion {{4067 4007 5933 15993}}}
} {}

# Inner strips and columns: a strip centred at y 8000 has its edges at 7964 and 8036
test ring-3.1 {a PMOS unit beyond reach of the ring} {
    reach sg13_hv_pmos {{4000 4100 6000 7900}}
} [refused sg13_hv_pmos 24.670]
test ring-3.2 {an inner strip brings it within reach, its farthest point 3864 units from the strip} {
    reach sg13_hv_pmos {{4000 4100 6000 7900}} {8000}
} accepted
test ring-3.3 {strips are taken in any order, and the nearest one counts} {
    list [reach sg13_hv_pmos {{4000 4100 6000 7900}} {8000 16000}] [reach sg13_hv_pmos {{4000 4100 6000 7900}} {16000 8000}]
} {accepted accepted}
test ring-3.4 {a column brings a wide PMOS unit within reach, its farthest point midway to the ring} {
    list [reach sg13_hv_pmos {{3100 9000 6900 11000}}] [reach sg13_hv_pmos {{3100 9000 6900 11000}} {} {3000}]
} [list [refused sg13_hv_pmos 24.670] accepted]
test ring-3.5 {the farthest point midway between a column and the ring, at and just past 20 um} {
    list [reach sg13_hv_pmos {{2000 9000 9900 11000}} {} {1898}] [reach sg13_hv_pmos {{2000 9000 9900 11000}} {} {1896}]
} [list accepted [refused sg13_hv_pmos 20.005]]
test ring-3.6 {an NMOS unit beside an inner strip is within reach} {
    list [reach sg13_hv_nmos {{4100 4100 5900 6000}}] [reach sg13_hv_nmos {{4100 4100 5900 6000}} {10000}]
} [list [refused sg13_hv_nmos 20.170] accepted]

# Strip choice: evenly spread gaps, symmetric about the middle
set cases {
    4.1 {0 6} {}
    4.2 {1 6} {2}
    4.3 {2 6} {1 3}
    4.4 {3 6} {1 2 3}
    4.5 {2 5} {1 2}
    4.6 {1 5} none
    4.7 {5 6} {0 1 2 3 4}
    4.8 {4 5} {0 1 2 3}
    4.9 {3 10} {2 4 6}
    4.10 {2 9} {2 5}
    4.11 {3 9} none
}
foreach {number arguments expected} $cases {
    test ring-$number "spread $arguments" {
        if {[catch {lubra::mirror::spread {*}$arguments} gaps]} {
            set gaps none
        }
        return $gaps
    } $expected
}

# Centroids of each unit kind, as twice the centre of each unit
proc placed {units} {
    list placed $units
}
test ring-5.1 {letters of one kind on one centroid} {
    lubra::mirror::centred [placed {{pair A 0 0} {pair B 2 0} {pair B 4 0} {pair A 6 0} {pair dummy 20 0}}]
} 1
test ring-5.2 {a strip between the two B units keeps the centroids} {
    lubra::mirror::centred [placed {{pair A 0 0} {pair B 2 0} {pair B 8 0} {pair A 10 0}}]
} 1
test ring-5.3 {a strip after the first unit moves them apart, in x and in y} {
    list [lubra::mirror::centred [placed {{pair A 0 0} {pair B 8 0} {pair B 10 0} {pair A 12 0}}]] \
        [lubra::mirror::centred [placed {{pair A 0 0} {pair B 0 8} {pair B 0 10} {pair A 0 12}}]]
} {0 0}
test ring-5.4 {kinds are held apart, and a dummy does not count} {
    list [lubra::mirror::centred [placed {{mirror A 0 0} {mirror B 0 0} {cascode A 0 10} {cascode B 0 10} {cascode dummy 0 90}}]] \
        [lubra::mirror::centred [placed {{mirror A 0 0} {mirror B 0 0} {cascode A 0 10} {cascode B 0 12}}]]
} {1 0}

cleanupTests
