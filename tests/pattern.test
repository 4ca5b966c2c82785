# Pattern tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {body pass skip error} {*}$argv
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require lubra

# Compare lists of numbers within 1e-9
proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach a $expected b $actual {
        if {![string is double -strict $b] || abs($a - $b) > 1e-9} {
            return 0
        }
    }
    return 1
}
customMatch near near

# Return the errorcode and message of a refusal, after checking its form
proc refusal {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "accepted: $message"
    }
    if {[string first \n $message] >= 0} {
        return "message has a newline: $message"
    }
    list [dict get $options -errorcode] $message
}

# Rows
test pattern-1.1 {one row} {
    lubra::pattern::rows ABBA
} {{A B B A}}
test pattern-1.2 {two rows} {
    lubra::pattern::rows ABBA/BAAB
} {{A B B A} {B A A B}}
test pattern-1.3 {one unit} {
    lubra::pattern::rows A
} {A}
test pattern-1.4 {three rows} {
    lubra::pattern::rows AB/BA/AB
} {{A B} {B A} {A B}}

set cases {
    2.1 {} {lubra: pattern "" is empty}
    2.2 / {lubra: pattern / has an empty row}
    2.3 AB/ {lubra: pattern AB/ has an empty row}
    2.4 /AB {lubra: pattern /AB has an empty row}
    2.5 AB//BA {lubra: pattern AB//BA has an empty row}
    2.6 abba {lubra: pattern abba has a character other than A to Z in row abba}
    2.7 aBBA {lubra: pattern aBBA has a character other than A to Z in row aBBA}
    2.8 {AB BA} {lubra: pattern "AB BA" has a character other than A to Z in row "AB BA"}
    2.9 { ABBA} {lubra: pattern " ABBA" has a character other than A to Z in row " ABBA"}
    2.10 {ABBA } {lubra: pattern "ABBA " has a character other than A to Z in row "ABBA "}
    2.11 A1BA {lubra: pattern A1BA has a character other than A to Z in row A1BA}
    2.12 "AB\nBA" {lubra: pattern "AB\nBA" has a character other than A to Z in row "AB\nBA"}
    2.13 "ABBA\n" {lubra: pattern "ABBA\n" has a character other than A to Z in row "ABBA\n"}
    2.14 AB-BA {lubra: pattern AB-BA has a character other than A to Z in row AB-BA}
    2.15 ABBA/BAB {lubra: pattern ABBA/BAB has rows of unequal length}
    2.16 BAB/ABBA {lubra: pattern BAB/ABBA has rows of unequal length}
    2.17 AB/AB/A {lubra: pattern AB/AB/A has rows of unequal length}
    2.18 \u00c4B "lubra: pattern \u00c4B has a character other than A to Z in row \u00c4B"
}
foreach {number value expected} $cases {
    test pattern-$number "refuse garbled pattern [lubra::Show $value]" {
        refusal {lubra::pattern::rows $value}
    } [list {LUBRA REFUSED} $expected]
}

# Centroids by hand
test pattern-3.1 {ABBA: A at columns 0 and 3} -match near -body {
    lubra::pattern::centroid [lubra::pattern::rows ABBA] A
} -result {1.5 0.0}
test pattern-3.2 {ABBA: B at columns 1 and 2} -match near -body {
    lubra::pattern::centroid [lubra::pattern::rows ABBA] B
} -result {1.5 0.0}
test pattern-3.3 {ABBA with pitch 2.0} -match near -body {
    lubra::pattern::centroid [lubra::pattern::rows ABBA] A 2.0
} -result {3.0 0.0}
test pattern-3.4 {ABBA/BAAB: A} -match near -body {
    lubra::pattern::centroid [lubra::pattern::rows ABBA/BAAB] A
} -result {1.5 0.5}
test pattern-3.5 {ABBA/BAAB: B} -match near -body {
    lubra::pattern::centroid [lubra::pattern::rows ABBA/BAAB] B
} -result {1.5 0.5}
test pattern-3.6 {ABBA/BAAB with pitches 2.0 and 3.0} -match near -body {
    lubra::pattern::centroid [lubra::pattern::rows ABBA/BAAB] B 2.0 3.0
} -result {3.0 1.5}
test pattern-3.7 {BBABB: A at column 2} -match near -body {
    lubra::pattern::centroid [lubra::pattern::rows BBABB] A
} -result {2.0 0.0}
test pattern-3.8 {BBABB: B at columns 0, 1, 3 and 4} -match near -body {
    lubra::pattern::centroid [lubra::pattern::rows BBABB] B
} -result {2.0 0.0}
test pattern-3.9 {AABB: A left of B} -match near -body {
    concat [lubra::pattern::centroid {{A A B B}} A] [lubra::pattern::centroid {{A A B B}} B]
} -result {0.5 0.0 2.5 0.0}
test pattern-3.10 {BBAA: A right of B} -match near -body {
    concat [lubra::pattern::centroid {{B B A A}} A] [lubra::pattern::centroid {{B B A A}} B]
} -result {2.5 0.0 0.5 0.0}
test pattern-3.11 {AB/BB: A in the first row only} -match near -body {
    concat [lubra::pattern::centroid {{A B} {B B}} A] [lubra::pattern::centroid {{A B} {B B}} B]
} -result [list 0.0 0.0 [expr {2.0 / 3}] [expr {2.0 / 3}]]
test pattern-3.12 {BB/AB: A in the second row only} -match near -body {
    lubra::pattern::centroid {{B B} {A B}} A
} -result {0.0 1.0}
test pattern-3.13 {refuse a letter with no unit} {
    refusal {lubra::pattern::centroid [lubra::pattern::rows ABBA] C}
} {{LUBRA REFUSED} {lubra: pattern ABBA has no unit of letter C}}

# Counts
test pattern-4.1 {count over two rows} {
    set rows [lubra::pattern::rows ABBB/BBBA]
    list [lubra::pattern::count $rows A] [lubra::pattern::count $rows B] [lubra::pattern::count $rows C]
} {2 6 0}

cleanupTests
