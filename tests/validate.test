# Generator input check tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {body pass skip error} {*}$argv
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require lubra

set base {name mirror_n_abba device sg13_hv_nmos w 10 l 2 fingers 2 pattern ABBA}

# Validate the base dict with some keys replaced
proc check {args} {
    lubra::validate cascode_mirror [dict merge $::base $args]
}

# Return the errorcode and message of a refusal, after checking its form
proc refusal {generator parameters key args} {
    if {![catch {lubra::validate $generator $parameters} message options]} {
        return "accepted: $message"
    }
    if {[string first \n $message] >= 0} {
        return "message has a newline: $message"
    }
    if {[string first $key $message] < 0} {
        return "message does not name key $key: $message"
    }
    if {[llength $args] > 0 && [string first [lubra::Show [lindex $args 0]] $message] < 0} {
        return "message does not name value [lindex $args 0]: $message"
    }
    list [dict get $options -errorcode] $message
}

# Accepted dicts
test validate-1.1 {defaults are filled in, tap_pitch stays absent} {
    check
} {name mirror_n_abba device sg13_hv_nmos w 10 l 2 fingers 2 pattern ABBA dummies 1 ring ptap cascode_w 10 cascode_l 2 cascode_fingers 2}
test validate-1.2 {fingers defaults to 1} {
    dict get [lubra::validate cascode_mirror [dict remove $base fingers]] fingers
} 1
test validate-1.3 {PMOS ring defaults to ntap} {
    dict get [check device sg13_hv_pmos] ring
} ntap
test validate-1.4 {given values are kept} {
    check dummies 2 ring none tap_pitch 0.5
} {name mirror_n_abba device sg13_hv_nmos w 10 l 2 fingers 2 pattern ABBA dummies 2 ring none tap_pitch 0.5 cascode_w 10 cascode_l 2 cascode_fingers 2}
test validate-1.6 {patterns whose centroids coincide} {
    lmap pattern {AB/BA BBABB BABAB AABB/BBAA ABBAABBA ABAB/BABA} {dict get [check pattern $pattern] pattern}
} {AB/BA BBABB BABAB AABB/BBAA ABBAABBA ABAB/BABA}
test validate-1.7 {mirror patterns with outputs C and D whose centroids coincide} {
    lmap pattern {BACCAB CBAABC/CBAABC BCDAADCB BCDA/ADCB BBBBCBBBCBBBACABBBCBBBCBBBB} {dict get [check pattern $pattern] pattern}
} {BACCAB CBAABC/CBAABC BCDAADCB BCDA/ADCB BBBBCBBBCBBBACABBBCBBBCBBBB}
test validate-1.5 {two-row pattern with unequal counts} {
    dict get [check pattern ABBB/BBBA] pattern
} ABBB/BBBA

# Keys
set cases {
    2.1 {finger 2} finger 2 {lubra: unknown key finger with value 2}
    2.2 {rings ptap} rings ptap {lubra: unknown key rings with value ptap}
    2.3 {Name x} Name x {lubra: unknown key Name with value x}
    2.4 {finger "a\nb"} finger "a\nb" {lubra: unknown key finger with value "a\nb"}
}
foreach {number change key value expected} $cases {
    test validate-$number "refuse unknown key $key" {
        refusal cascode_mirror [dict merge $base $change] $key $value
    } [list {LUBRA REFUSED} $expected]
}
set number 0
foreach key {name device w l pattern} {
    test validate-2.1[incr number] "refuse missing key $key" {
        refusal cascode_mirror [dict remove $base $key] $key
    } [list {LUBRA REFUSED} "lubra: missing key $key, no value given"]
}
test validate-2.20 {refuse a key given twice} {
    refusal cascode_mirror [concat $base {w 12}] w 12
} {{LUBRA REFUSED} {lubra: key w is given twice, again with value 12}}
test validate-2.21 {refuse a dict of odd length} {
    refusal cascode_mirror {name a device} dict
} {{LUBRA REFUSED} {lubra: dict "name a device" for cascode_mirror has odd length or is a broken list}}
test validate-2.22 {refuse an unknown generator} {
    refusal mirror $base generator mirror
} {{LUBRA REFUSED} {lubra: generator mirror is not known}}

# Name
set cases {
    3.1 1mirror {lubra: name 1mirror is not a letter followed by letters, digits or _}
    3.2 mirror-n {lubra: name mirror-n is not a letter followed by letters, digits or _}
    3.3 {} {lubra: name "" is not a letter followed by letters, digits or _}
    3.4 "mirror\n" {lubra: name "mirror\n" is not a letter followed by letters, digits or _}
    3.5 {mirror n} {lubra: name "mirror n" is not a letter followed by letters, digits or _}
    3.6 _mirror {lubra: name _mirror is not a letter followed by letters, digits or _}
}
foreach {number value expected} $cases {
    test validate-$number "refuse name [lubra::Show $value]" {
        refusal cascode_mirror [dict merge $base [list name $value]] name $value
    } [list {LUBRA REFUSED} $expected]
}
test validate-3.7 {accept a name with digits and _} {
    dict get [check name M2_cascode_9] name
} M2_cascode_9

# Device
set cases {
    4.1 nokit {lubra: device nokit is not a known device}
    4.2 cap_cmim {lubra: device cap_cmim is not taken by cascode_mirror, which takes sg13_hv_nmos or sg13_hv_pmos}
    4.3 rppd {lubra: device rppd is not taken by cascode_mirror, which takes sg13_hv_nmos or sg13_hv_pmos}
    4.4 sg13_lv_nmos {lubra: device sg13_lv_nmos is not a known device}
}
foreach {number value expected} $cases {
    test validate-$number "refuse device $value" {
        refusal cascode_mirror [dict merge $base [list device $value]] device $value
    } [list {LUBRA REFUSED} $expected]
}

# Counts
set cases {
    5.1 fingers 0 {lubra: fingers 0 is not a positive integer}
    5.2 fingers -1 {lubra: fingers -1 is not a positive integer}
    5.3 fingers 1.5 {lubra: fingers 1.5 is not a positive integer}
    5.4 fingers two {lubra: fingers two is not a positive integer}
    5.5 fingers 010 {lubra: fingers 010 is not a positive integer}
    5.6 fingers {} {lubra: fingers "" is not a positive integer}
    5.7 dummies -1 {lubra: dummies -1 is not a non-negative integer}
    5.8 dummies 0.5 {lubra: dummies 0.5 is not a non-negative integer}
    5.9 dummies x {lubra: dummies x is not a non-negative integer}
}
foreach {number key value expected} $cases {
    test validate-$number "refuse $key [lubra::Show $value]" {
        refusal cascode_mirror [dict merge $base [list $key $value]] $key $value
    } [list {LUBRA REFUSED} $expected]
}
test validate-5.10 {accept dummies 1 and fingers 1} {
    dict get [check dummies 1 fingers 1 w 5] dummies
} 1
test validate-5.11 {refuse dummies 0, which leaves rows without a dummy end} {
    refusal cascode_mirror [dict merge $base {dummies 0}] dummies 0
} {{LUBRA REFUSED} {lubra: dummies 0 leaves the rows without the dummy unit that must end each of them}}

# Sizes
set cases {
    6.1 {w abc} w abc {lubra: w abc is not a number}
    6.2 {l {}} l {} {lubra: l "" is not a number}
    6.3 {w Inf} w Inf {lubra: w Inf is not a number}
    6.4 {l NaN} l NaN {lubra: l NaN is not a number}
    6.5 {w 0.295 fingers 1} w 0.295 {lubra: w 0.295 with fingers 1 gives 0.295 um per finger, below the sg13_hv_nmos minimum of 0.30 um}
    6.6 {w 0.59 fingers 2} w 0.59 {lubra: w 0.59 with fingers 2 gives 0.295 um per finger, below the sg13_hv_nmos minimum of 0.30 um}
    6.7 {device sg13_hv_pmos w 0.295 fingers 1} w 0.295 {lubra: w 0.295 with fingers 1 gives 0.295 um per finger, below the sg13_hv_pmos minimum of 0.30 um}
    6.8 {l 0.445} l 0.445 {lubra: l 0.445 is below the sg13_hv_nmos minimum of 0.45 um}
    6.9 {l 0.40} l 0.40 {lubra: l 0.40 is below the sg13_hv_nmos minimum of 0.45 um}
    6.10 {device sg13_hv_pmos l 0.395} l 0.395 {lubra: l 0.395 is below the sg13_hv_pmos minimum of 0.40 um}
    6.11 {w -1} w -1 {lubra: w -1 with fingers 2 gives -0.5 um per finger, below the sg13_hv_nmos minimum of 0.30 um}
    6.12 {w 0.3025 fingers 1} w 0.3025 {lubra: w 0.3025 with fingers 1 gives 0.3025 um per finger, off the 5 nm grid}
    6.13 {w 1.0 fingers 3} w 1.0 {lubra: w 1.0 with fingers 3 gives 0.333333 um per finger, off the 5 nm grid}
    6.14 {w 0.605 fingers 2} w 0.605 {lubra: w 0.605 with fingers 2 gives 0.3025 um per finger, off the 5 nm grid}
    6.15 {l 0.4525} l 0.4525 {lubra: l 0.4525 is off the 5 nm grid}
    6.16 {l 0.4550001} l 0.4550001 {lubra: l 0.4550001 is off the 5 nm grid}
    6.32 {w 0x10} w 0x10 {lubra: w 0x10 is not a number}
    6.33 {l 0o7} l 0o7 {lubra: l 0o7 is not a number}
    6.34 {w { 10}} w { 10} {lubra: w " 10" is not a number}
    6.35 {l +1} l +1 {lubra: l +1 is not a number}
    6.36 {w 1e400} w 1e400 {lubra: w 1e400 is not a number}
    6.17 {w 0.305 fingers 1} w 0.305 {lubra: w 0.305 with fingers 1 gives 0.305 um per finger, not a multiple of 10 nm, which the kit's generator needs, because it draws each half from the device's centre and rounds it up onto the 5 nm grid}
    6.18 {l 0.455} l 0.455 {lubra: l 0.455 is not a multiple of 10 nm, which the kit's generator needs, because it draws each half from the device's centre and rounds it up onto the 5 nm grid}
    6.19 {w 0.61 fingers 2} w 0.61 {lubra: w 0.61 with fingers 2 gives 0.305 um per finger, not a multiple of 10 nm, which the kit's generator needs, because it draws each half from the device's centre and rounds it up onto the 5 nm grid}
    6.27 {device sg13_hv_pmos l 0.405} l 0.405 {lubra: l 0.405 is not a multiple of 10 nm, which the kit's generator needs, because it draws each half from the device's centre and rounds it up onto the 5 nm grid}
}
foreach {number change key value expected} $cases {
    test validate-$number "refuse $change" {
        refusal cascode_mirror [dict merge $base $change] $key $value
    } [list {LUBRA REFUSED} $expected]
}
set cases {
    6.20 {w 0.300 fingers 1}
    6.21 {w 0.60 fingers 2}
    6.22 {device sg13_hv_pmos w 0.30 fingers 1}
    6.23 {l 0.45}
    6.24 {device sg13_hv_pmos l 0.40}
    6.25 {w 1.5 fingers 3}
    6.26 {w 0.35 fingers 1}
    6.28 {w 4.2 fingers 7 l 1.15}
    6.29 {w 0.62 fingers 2}
    6.37 {w 1e1 l .5}
    6.38 {w 10. l 5e-1}
    6.30 {w 0.31 fingers 1 l 0.46}
    6.31 {device sg13_hv_pmos l 0.41}
}
foreach {number change} $cases {
    test validate-$number "accept $change" {
        dict get [check {*}$change] w
    } [dict get [dict merge $base $change] w]
}

# Tap pitch
set cases {
    7.1 0 {lubra: tap_pitch 0 is not a positive number}
    7.2 -1 {lubra: tap_pitch -1 is not a positive number}
    7.3 dense {lubra: tap_pitch dense is not a positive number}
    7.4 {} {lubra: tap_pitch "" is not a positive number}
    7.5 0.335 {lubra: tap_pitch 0.335 is below the densest contact pitch of 0.34 um}
    7.7 12.005 {lubra: tap_pitch 12.005 is above 12 um, which leaves tap diffusion more than 6 um from a contact (LU.d1)}
}
foreach {number value expected} $cases {
    test validate-$number "refuse tap_pitch [lubra::Show $value]" {
        refusal cascode_mirror [dict merge $base [list tap_pitch $value]] tap_pitch $value
    } [list {LUBRA REFUSED} $expected]
}
test validate-7.6 {accept tap_pitch 0.34 and 12} {
    list [dict get [check tap_pitch 0.34] tap_pitch] [dict get [check tap_pitch 12] tap_pitch]
} {0.34 12}

# Ring
set cases {
    8.1 {ring xtap} xtap {lubra: ring xtap is not one of ptap ntap none}
    8.2 {ring PTAP} PTAP {lubra: ring PTAP is not one of ptap ntap none}
    8.3 {ring ntap} ntap {lubra: ring ntap does not suit sg13_hv_nmos, which takes ptap or none}
    8.4 {device sg13_hv_pmos ring ptap} ptap {lubra: ring ptap does not suit sg13_hv_pmos, which takes ntap or none}
}
foreach {number change value expected} $cases {
    test validate-$number "refuse $change" {
        refusal cascode_mirror [dict merge $base $change] ring $value
    } [list {LUBRA REFUSED} $expected]
}
test validate-8.5 {accept the right ring or none for each device} {
    lmap change {{ring ptap} {ring none} {device sg13_hv_pmos ring ntap} {device sg13_hv_pmos ring none}} {
        dict get [check {*}$change] ring
    }
} {ptap none ntap none}

# Pattern
set cases {
    9.1 ABCA {lubra: pattern ABCA puts the centroid of B -0.5 columns and 0 rows away from that of A}
    9.2 ABBA/BAAD {lubra: pattern ABBA/BAAD has D units for iout3 and no C unit for iout2, which D follows}
    9.3 AAAA {lubra: pattern AAAA has no B unit, which cascode_mirror needs}
    9.4 BB/BB {lubra: pattern BB/BB has no A unit, which cascode_mirror needs}
    9.5 ABBA/BAB {lubra: pattern ABBA/BAB has rows of unequal length}
    9.6 AB/ABBA {lubra: pattern AB/ABBA has rows of unequal length}
    9.7 {} {lubra: pattern "" is empty}
    9.8 ABBA/ {lubra: pattern ABBA/ has an empty row}
    9.9 /ABBA {lubra: pattern /ABBA has an empty row}
    9.10 AB//BA {lubra: pattern AB//BA has an empty row}
    9.11 abba {lubra: pattern abba has a character other than A to Z in row abba}
    9.12 {AB BA} {lubra: pattern "AB BA" has a character other than A to Z in row "AB BA"}
    9.13 A1BA {lubra: pattern A1BA has a character other than A to Z in row A1BA}
    9.14 "AB\nBA" {lubra: pattern "AB\nBA" has a character other than A to Z in row "AB\nBA"}
    9.15 ABBA, {lubra: pattern ABBA, has a character other than A to Z in row ABBA,}
    9.16 AB {lubra: pattern AB puts the centroid of B 1 columns and 0 rows away from that of A}
    9.17 AAB {lubra: pattern AAB puts the centroid of B 1.5 columns and 0 rows away from that of A}
    9.18 AA/BB {lubra: pattern AA/BB puts the centroid of B 0 columns and 1 rows away from that of A}
    9.19 ABAB {lubra: pattern ABAB puts the centroid of B 1 columns and 0 rows away from that of A}
    9.20 ABB {lubra: pattern ABB puts the centroid of B 1.5 columns and 0 rows away from that of A}
    9.21 BBA {lubra: pattern BBA puts the centroid of B -1.5 columns and 0 rows away from that of A}
    9.22 A/B/B {lubra: pattern A/B/B puts the centroid of B 0 columns and 1.5 rows away from that of A}
    9.23 B/B/A {lubra: pattern B/B/A puts the centroid of B 0 columns and -1.5 rows away from that of A}
    9.24 BB/AA {lubra: pattern BB/AA puts the centroid of B 0 columns and -1 rows away from that of A}
    9.25 BA/BB {lubra: pattern BA/BB puts the centroid of B -0.666667 columns and 0.666667 rows away from that of A}
    9.26 ABEA {lubra: pattern ABEA has letter E, which has no role in cascode_mirror (letters A, B, C, D)}
    9.27 BCAB {lubra: pattern BCAB puts the centroid of B -0.5 columns and 0 rows away from that of A}
    9.28 BCAACD {lubra: pattern BCAACD puts the centroid of B -2.5 columns and 0 rows away from that of A}
    9.29 CBAABD {lubra: pattern CBAABD puts the centroid of C -2.5 columns and 0 rows away from that of A}
    9.30 DBAABC {lubra: pattern DBAABC puts the centroid of C 2.5 columns and 0 rows away from that of A}
    9.31 CBAABD/CBAABD {lubra: pattern CBAABD/CBAABD puts the centroid of C -2.5 columns and 0 rows away from that of A}
}
foreach {number value expected} $cases {
    test validate-$number "refuse pattern [lubra::Show $value]" {
        refusal cascode_mirror [dict merge $base [list pattern $value]] pattern $value
    } [list {LUBRA REFUSED} $expected]
}

# Guard ring
set ring {name ring_t ring ptap inner_w 0.6 inner_h 12}
test validate-11.1 {accept a ring at the smallest inner size} {
    lubra::validate guard_ring $ring
} {name ring_t ring ptap inner_w 0.6 inner_h 12}
test validate-11.2 {accept an ntap ring with a tap pitch} {
    lubra::validate guard_ring [dict merge $ring {ring ntap tap_pitch 0.34}]
} {name ring_t ring ntap inner_w 0.6 inner_h 12 tap_pitch 0.34}
set cases {
    11.3 {ring none} ring none {lubra: ring none asks guard_ring for no ring, which takes ptap or ntap}
    11.4 {ring xtap} ring xtap {lubra: ring xtap is not one of ptap ntap}
    11.5 {inner_w 0.595} inner_w 0.595 {lubra: inner_w 0.595 is below the guard_ring minimum of 0.6 um}
    11.6 {inner_h 0.5} inner_h 0.5 {lubra: inner_h 0.5 is below the guard_ring minimum of 0.6 um}
    11.7 {inner_h 12.0025} inner_h 12.0025 {lubra: inner_h 12.0025 is off the 5 nm grid}
    11.8 {inner_w wide} inner_w wide {lubra: inner_w wide is not a number}
    11.9 {inner_w -1} inner_w -1 {lubra: inner_w -1 is below the guard_ring minimum of 0.6 um}
    11.10 {tap_pitch 0.3} tap_pitch 0.3 {lubra: tap_pitch 0.3 is below the densest contact pitch of 0.34 um}
    11.11 {tap_pitch 0} tap_pitch 0 {lubra: tap_pitch 0 is not a positive number}
    11.12 {device sg13_hv_nmos} device sg13_hv_nmos {lubra: unknown key device with value sg13_hv_nmos}
    11.13 {pattern ABBA} pattern ABBA {lubra: unknown key pattern with value ABBA}
    11.14 {inner_W 2} inner_W 2 {lubra: unknown key inner_W with value 2}
}
foreach {number change key value expected} $cases {
    test validate-$number "refuse ring $change" {
        refusal guard_ring [dict merge $ring $change] $key $value
    } [list {LUBRA REFUSED} $expected]
}
set number 20
foreach key {name ring inner_w inner_h} {
    test validate-11.[incr number] "refuse a ring without $key" {
        refusal guard_ring [dict remove $ring $key] $key
    } [list {LUBRA REFUSED} "lubra: missing key $key, no value given"]
}

# Cascode sizes
test validate-12.1 {cascode sizes default to the mirror's} {
    dict filter [check fingers 4] key cascode_*
} {cascode_w 10 cascode_l 2 cascode_fingers 4}
test validate-12.2 {cascode sizes given are kept} {
    dict filter [check cascode_w 6 cascode_l 0.5 cascode_fingers 3] key cascode_*
} {cascode_w 6 cascode_l 0.5 cascode_fingers 3}
test validate-12.3 {cascodes at the NMOS and PMOS minimum} {
    list [dict get [check cascode_w 0.6 cascode_fingers 2 cascode_l 0.45] cascode_l] \
        [dict get [check device sg13_hv_pmos cascode_w 0.3 cascode_fingers 1 cascode_l 0.4] cascode_l]
} {0.45 0.4}
set cases {
    12.4 {cascode_w 0.595 cascode_fingers 2} cascode_w 0.595 {lubra: cascode_w 0.595 with cascode_fingers 2 gives 0.2975 um per finger, below the sg13_hv_nmos minimum of 0.30 um}
    12.5 {cascode_l 0.445} cascode_l 0.445 {lubra: cascode_l 0.445 is below the sg13_hv_nmos minimum of 0.45 um}
    12.6 {device sg13_hv_pmos cascode_l 0.395} cascode_l 0.395 {lubra: cascode_l 0.395 is below the sg13_hv_pmos minimum of 0.40 um}
    12.7 {cascode_l 0.5025} cascode_l 0.5025 {lubra: cascode_l 0.5025 is off the 5 nm grid}
    12.8 {cascode_w 10.0025 cascode_fingers 1} cascode_w 10.0025 {lubra: cascode_w 10.0025 with cascode_fingers 1 gives 10.0025 um per finger, off the 5 nm grid}
    12.9 {cascode_w 10 cascode_fingers 3} cascode_w 10 {lubra: cascode_w 10 with cascode_fingers 3 gives 3.33333 um per finger, off the 5 nm grid}
    12.10 {cascode_fingers 0} cascode_fingers 0 {lubra: cascode_fingers 0 is not a positive integer}
    12.11 {cascode_fingers 1.5} cascode_fingers 1.5 {lubra: cascode_fingers 1.5 is not a positive integer}
    12.12 {cascode_w wide} cascode_w wide {lubra: cascode_w wide is not a number}
    12.13 {cascode_l {}} cascode_l {} {lubra: cascode_l "" is not a number}
    12.14 {cascode_W 2} cascode_W 2 {lubra: unknown key cascode_W with value 2}
    12.15 {sources split} sources split {lubra: unknown key sources with value split}
    12.16 {cascode_l 0.505} cascode_l 0.505 {lubra: cascode_l 0.505 is not a multiple of 10 nm, which the kit's generator needs, because it draws each half from the device's centre and rounds it up onto the 5 nm grid}
    12.17 {cascode_w 1.23 cascode_fingers 2} cascode_w 1.23 {lubra: cascode_w 1.23 with cascode_fingers 2 gives 0.615 um per finger, not a multiple of 10 nm, which the kit's generator needs, because it draws each half from the device's centre and rounds it up onto the 5 nm grid}
}
foreach {number change key value expected} $cases {
    test validate-$number "refuse mirror $change" {
        refusal cascode_mirror [dict merge $base $change] $key $value
    } [list {LUBRA REFUSED} $expected]
}

# Pair
set pair {name pair_t device sg13_hv_nmos w 4 l 1 fingers 2 pattern ABBA}
test validate-13.1 {pair defaults: common sources, one dummy, the device's ring} {
    list [lubra::validate pair $pair] [dict get [lubra::validate pair [dict merge $pair {device sg13_hv_pmos}]] ring]
} {{name pair_t device sg13_hv_nmos w 4 l 1 fingers 2 pattern ABBA dummies 1 ring ptap sources common} ntap}
test validate-13.2 {pair patterns whose centroids coincide, unequal counts among them} {
    lmap pattern {ABBA ABBAABBA AB/BA ABBA/BAAB AABAAAABAA/AAAABBAAAA BAB AAABAAA/AAABAAA} {
        dict get [lubra::validate pair [dict merge $pair [list pattern $pattern sources split]]] pattern
    }
} {ABBA ABBAABBA AB/BA ABBA/BAAB AABAAAABAA/AAAABBAAAA BAB AAABAAA/AAABAAA}
test validate-13.3 {pair at the kit minimum} {
    dict get [lubra::validate pair [dict merge $pair {w 0.3 l 0.45 fingers 1}]] w
} 0.3
set cases {
    13.4 {pattern ABAB} pattern ABAB {lubra: pattern ABAB puts the centroid of B 1 columns and 0 rows away from that of A}
    13.5 {pattern AAB} pattern AAB {lubra: pattern AAB puts the centroid of B 1.5 columns and 0 rows away from that of A}
    13.6 {pattern BAA} pattern BAA {lubra: pattern BAA puts the centroid of B -1.5 columns and 0 rows away from that of A}
    13.7 {pattern AB/AB} pattern AB/AB {lubra: pattern AB/AB puts the centroid of B 1 columns and 0 rows away from that of A}
    13.8 {pattern ABBC} pattern ABBC {lubra: pattern ABBC has letter C, which has no role in pair (letters A, B)}
    13.9 {pattern AAAA} pattern AAAA {lubra: pattern AAAA has no B unit, which pair needs}
    13.10 {pattern BB/BB} pattern BB/BB {lubra: pattern BB/BB has no A unit, which pair needs}
    13.11 {sources both} sources both {lubra: sources both is not one of common split}
    13.12 {sources {}} sources {} {lubra: sources "" is not one of common split}
    13.13 {sources Split} sources Split {lubra: sources Split is not one of common split}
    13.14 {cascode_w 4} cascode_w 4 {lubra: unknown key cascode_w with value 4}
    13.15 {w 0.595} w 0.595 {lubra: w 0.595 with fingers 2 gives 0.2975 um per finger, below the sg13_hv_nmos minimum of 0.30 um}
    13.16 {l 0.445} l 0.445 {lubra: l 0.445 is below the sg13_hv_nmos minimum of 0.45 um}
    13.17 {device cap_cmim} device cap_cmim {lubra: device cap_cmim is not taken by pair, which takes sg13_hv_nmos or sg13_hv_pmos}
    13.18 {device nokit_nmos} device nokit_nmos {lubra: device nokit_nmos is not a known device}
    13.19 {ring ntap} ring ntap {lubra: ring ntap does not suit sg13_hv_nmos, which takes ptap or none}
    13.20 {dummies 0} dummies 0 {lubra: dummies 0 leaves the rows without the dummy unit that must end each of them}
    13.21 {fingers 0} fingers 0 {lubra: fingers 0 is not a positive integer}
    13.22 {tap_pitch 13} tap_pitch 13 {lubra: tap_pitch 13 is above 12 um, which leaves tap diffusion more than 6 um from a contact (LU.d1)}
    13.23 {pattern ABBA/BAB} pattern ABBA/BAB {lubra: pattern ABBA/BAB has rows of unequal length}
    13.24 {w 0.915 fingers 3} w 0.915 {lubra: w 0.915 with fingers 3 gives 0.305 um per finger, not a multiple of 10 nm, which the kit's generator needs, because it draws each half from the device's centre and rounds it up onto the 5 nm grid}
    13.25 {device sg13_hv_pmos l 0.405} l 0.405 {lubra: l 0.405 is not a multiple of 10 nm, which the kit's generator needs, because it draws each half from the device's centre and rounds it up onto the 5 nm grid}
}
foreach {number change key value expected} $cases {
    test validate-$number "refuse pair $change" {
        refusal pair [dict merge $pair $change] $key $value
    } [list {LUBRA REFUSED} $expected]
}
set number 30
foreach key {name device w l pattern} {
    test validate-13.[incr number] "refuse a pair without $key" {
        refusal pair [dict remove $pair $key] $key
    } [list {LUBRA REFUSED} "lubra: missing key $key, no value given"]
}

# Ports of each case
test validate-14.1 {mirror ports follow the output letters} {
    lmap pattern {ABBA BACCAB BCDA/ADCB} {lubra::Ports cascode_mirror [check pattern $pattern]}
} {{iin iout vcas body} {iin iout iout2 vcas body} {iin iout iout2 iout3 vcas body}}
test validate-14.2 {pair ports follow the source kind} {
    lmap sources {common split} {lubra::Ports pair [lubra::validate pair [dict merge $pair [list sources $sources]]]}
} {{da db ga gb s body} {da db ga gb sa sb body}}
test validate-14.3 {ring port and an unknown generator} {
    list [lubra::Ports guard_ring {}] [catch {lubra::Ports mirror {}} message] $message
} {body 1 {lubra: generator mirror is not known}}

# Capacitor arrays
set bank {name bank_t device cap_cmim w 3 l 3 pattern UEDEDEU/ECEDECE/DEBABED/ECEDECE/UEDEDEU}
test validate-15.1 {a 5-bit bank takes the defaults of a passive array} {
    lubra::validate cmim_array $bank
} {name bank_t device cap_cmim w 3 l 3 pattern UEDEDEU/ECEDECE/DEBABED/ECEDECE/UEDEDEU dummies 1 ring ptap}
test validate-15.2 {banks of one to five bits, at the kit's smallest and largest sides} {
    lmap {pattern w} {A 2.0 BAB 30 UCB/CAC/BCU 2.01 DCDBD/DCACD/DBDCD 29.99} {
        dict get [lubra::validate cmim_array [dict merge $bank [list pattern $pattern w $w]]] pattern
    }
} {A BAB UCB/CAC/BCU DCDBD/DCACD/DBDCD}
set cases {
    15.3 {pattern UCB/CAC/BCC} pattern UCB/CAC/BCC {lubra: pattern UCB/CAC/BCC has 5 C units for bit 2, which takes 4}
    15.4 {pattern BAAB} pattern BAAB {lubra: pattern BAAB has 2 A units for bit 0, which takes 1}
    15.5 {pattern CAC} pattern CAC {lubra: pattern CAC has C units for bit 2 and no B unit for bit 1, which every higher bit needs}
    15.6 {pattern UBAB} pattern UBAB {lubra: pattern UBAB puts the centroid of A 0.5 columns and 0 rows away from the centre of the array}
    15.7 {pattern BAB/UUU} pattern BAB/UUU {lubra: pattern BAB/UUU puts the centroid of A 0 columns and -0.5 rows away from the centre of the array}
    15.8 {pattern BFAFB} pattern BFAFB {lubra: pattern BFAFB has letter F, which has no role in cmim_array (letters A, B, C, D, E, U)}
    15.9 {pattern UUU} pattern UUU {lubra: pattern UUU has no A unit, which cmim_array needs}
    15.10 {w 1.99} w 1.99 {lubra: w 1.99 is below the cap_cmim minimum of 2.0 um}
    15.11 {l 30.01} l 30.01 {lubra: l 30.01 is above the cap_cmim maximum of 30.0 um}
    15.12 {w 2.005} w 2.005 {lubra: w 2.005 is not a multiple of 10 nm, which the kit's generator needs, because it draws each half from the device's centre and rounds it up onto the 5 nm grid}
    15.13 {l 2.0025} l 2.0025 {lubra: l 2.0025 is off the 5 nm grid}
    15.14 {w 0x3} w 0x3 {lubra: w 0x3 is not a number}
    15.15 {fingers 2} fingers 2 {lubra: unknown key fingers with value 2}
    15.16 {device sg13_hv_nmos} device sg13_hv_nmos {lubra: device sg13_hv_nmos is not taken by cmim_array, which takes cap_cmim}
    15.17 {device nokit_cmim} device nokit_cmim {lubra: device nokit_cmim is not a known device}
    15.18 {ring ntap} ring ntap {lubra: ring ntap does not suit cap_cmim, which takes ptap or none}
    15.19 {dummies 0} dummies 0 {lubra: dummies 0 leaves the rows without the dummy unit that must end each of them}
    15.20 {tap_pitch 0.2} tap_pitch 0.2 {lubra: tap_pitch 0.2 is below the densest contact pitch of 0.34 um}
    15.21 {pattern UCB/CAC/BC} pattern UCB/CAC/BC {lubra: pattern UCB/CAC/BC has rows of unequal length}
    15.22 {join {A series}} join {A series} {lubra: unknown key join with value "A series"}
}
foreach {number change key value expected} $cases {
    test validate-$number "refuse cmim_array $change" {
        refusal cmim_array [dict merge $bank $change] $key $value
    } [list {LUBRA REFUSED} $expected]
}
set number 30
foreach key {name device w l pattern} {
    test validate-15.[incr number] "refuse a bank without $key" {
        refusal cmim_array [dict remove $bank $key] $key
    } [list {LUBRA REFUSED} "lubra: missing key $key, no value given"]
}

# Resistor arrays
set resistor {name res_t device rppd w 0.5 l 2 pattern ABBA}
test validate-16.1 {joins default to series for every letter present} {
    list [dict get [lubra::validate rppd_array $resistor] join] \
        [dict get [lubra::validate rppd_array [dict merge $resistor {pattern A}]] join] \
        [dict get [lubra::validate rppd_array [dict merge $resistor {join {B parallel}}]] join]
} {{A series B series} {A series} {A series B parallel}}
test validate-16.2 {the kit's smallest segment} {
    dict get [lubra::validate rppd_array [dict merge $resistor {w 0.5 l 0.5}]] l
} 0.5
set cases {
    16.3 {join {A both}} join {A both} {lubra: join "A both" gives A the join both, which is not one of series parallel}
    16.4 {join {A}} join A {lubra: join A is not a list of letters and joins}
    16.5 {join {C series}} join {C series} {lubra: join "C series" names C, which is not a segment letter A or B}
    16.6 {join {A series A parallel}} join {A series A parallel} {lubra: join "A series A parallel" names A twice}
    16.7 {pattern A join {B series}} join {B series} {lubra: join "B series" names B, which the pattern has no segment of}
    16.8 {w 0.49} w 0.49 {lubra: w 0.49 is below the rppd minimum of 0.5 um}
    16.9 {l 0.495} l 0.495 {lubra: l 0.495 is below the rppd minimum of 0.5 um}
    16.10 {l 2.005} l 2.005 {lubra: l 2.005 is not a multiple of 10 nm, which the kit's generator needs, because it draws each half from the device's centre and rounds it up onto the 5 nm grid}
    16.11 {pattern ABBC} pattern ABBC {lubra: pattern ABBC has letter C, which has no role in rppd_array (letters A, B)}
    16.12 {pattern AB} pattern AB {lubra: pattern AB puts the centroid of A -0.5 columns and 0 rows away from the centre of the array}
    16.13 {pattern BB} pattern BB {lubra: pattern BB has no A unit, which rppd_array needs}
    16.14 {device cap_cmim} device cap_cmim {lubra: device cap_cmim is not taken by rppd_array, which takes rppd}
    16.15 {ring ntap} ring ntap {lubra: ring ntap does not suit rppd, which takes ptap or none}
    16.16 {fingers 1} fingers 1 {lubra: unknown key fingers with value 1}
    16.17 {dummies -1} dummies -1 {lubra: dummies -1 is not a non-negative integer}
}
foreach {number change key value expected} $cases {
    if {$number eq "16.7"} {
        set change [list pattern A {*}$change]
    }
    test validate-$number "refuse rppd_array $change" {
        refusal rppd_array [dict merge $resistor $change] $key $value
    } [list {LUBRA REFUSED} $expected]
}
set number 30
foreach key {name device w l pattern} {
    test validate-16.[incr number] "refuse a resistor array without $key" {
        refusal rppd_array [dict remove $resistor $key] $key
    } [list {LUBRA REFUSED} "lubra: missing key $key, no value given"]
}
test validate-16.40 {array ports follow the bits and the letters} {
    list [lubra::Ports cmim_array [lubra::validate cmim_array $bank]] \
        [lubra::Ports cmim_array [lubra::validate cmim_array [dict merge $bank {pattern UCB/CAC/BCU}]]] \
        [lubra::Ports rppd_array [lubra::validate rppd_array $resistor]] \
        [lubra::Ports rppd_array [lubra::validate rppd_array [dict merge $resistor {pattern A}]]]
} {{top b0 b1 b2 b3 b4 body} {top b0 b1 b2 body} {a1 a2 b1 b2 body} {a1 a2 body}}

# Purity
test validate-10.1 {validate writes no file and opens no channel} -setup {
    set directory [makeDirectory validate_pure]
    set home [pwd]
    cd $directory
    set channels [lsort [file channels]]
} -body {
    check
    catch {check finger 2}
    catch {check w 0.1}
    list [glob -nocomplain -directory $directory *] [expr {[lsort [file channels]] eq $channels}]
} -cleanup {
    cd $home
    removeDirectory validate_pure
} -result {{} 1}

cleanupTests
