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

# Latch-up reach of a mirror's ring, on a frame of 10000 by 20000 units of 5 nm whose
# ring has its inner tap edges at x 66 and 9934 and at y 6 and 19994
proc reach {device boxes} {
    set case [list pattern ABBA w 10 fingers 2 device $device ring [expr {$device eq "sg13_hv_pmos" ? "ntap" : "ptap"}]]
    set frame [list left 0 right 10000 bottom 0 top 20000 diffusion $boxes]
    if {[catch {lubra::mirror::reach $case $frame} message]} {
        return $message
    }
    return accepted
}
set near {100 100 200 200}
set cases {
    2.1 sg13_hv_pmos {{100 9000 4066 9100}} accepted
    2.2 sg13_hv_pmos {{100 9000 4067 9100}} {lubra: pattern ABBA with w 10 and fingers 2 puts diffusion 20.005 um from the ntap ring, beyond the 20 um of LU.a}
    2.3 sg13_hv_nmos {{4066 4006 5934 15994}} accepted
    2.4 sg13_hv_nmos {{4067 4007 5933 15993}} {lubra: pattern ABBA with w 10 and fingers 2 puts diffusion 20.005 um from the ptap ring, beyond the 20 um of LU.b}
    2.5 sg13_hv_nmos {{100 4007 9900 15993}} accepted
}
foreach {number device boxes expected} $cases {
    test ring-$number "latch-up reach of $device diffusion $boxes" {
        reach $device $boxes
    } $expected
}
test ring-2.6 {the farthest unit is reported when it comes first or last} {
    set far {100 9000 4067 9100}
    list [reach sg13_hv_pmos [list $far $near]] [reach sg13_hv_pmos [list $near $far]]
} [lrepeat 2 {lubra: pattern ABBA with w 10 and fingers 2 puts diffusion 20.005 um from the ntap ring, beyond the 20 um of LU.a}]
test ring-2.7 {a mirror without a ring is not measured} {
    lubra::mirror::reach {pattern ABBA w 10 fingers 2 device sg13_hv_pmos ring none} {left 0 right 10000 bottom 0 top 20000 diffusion {{4067 4007 5933 15993}}}
} {}

cleanupTests
