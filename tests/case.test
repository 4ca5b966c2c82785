# Case file reader tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {body pass skip error} {*}$argv
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require lubra

set directory [makeDirectory case_files]

# Write a case file and return its path
proc case_file {name text} {
    set path [file join $::directory $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Return the errorcode and message of a refusal, after checking its form
proc refusal {path} {
    if {![catch {lubra::case::read $path} message options]} {
        return "accepted: $message"
    }
    if {[string first \n $message] >= 0} {
        return "message has a newline: $message"
    }
    list [dict get $options -errorcode] $message
}

set good {cascode_mirror {
    name     mirror_n_abba
    device   sg13_hv_nmos
    w        10
    l        2
    fingers  2
    pattern  ABBA
}
}

# Readable files
test case-1.1 {read a case file} {
    lassign [lubra::case::read [case_file good.tcl $good]] generator parameters
    list $generator [dict get $parameters name] [dict get $parameters pattern] [dict size $parameters]
} {cascode_mirror mirror_n_abba ABBA 6}
test case-1.2 {a title comment is dropped} {
    lindex [lubra::case::read [case_file titled.tcl "# NMOS mirror\n$good"]] 0
} cascode_mirror
test case-1.3 {the dict is passed to validate as it is} {
    lassign [lubra::case::read [case_file good.tcl $good]] generator parameters
    dict get [lubra::validate $generator $parameters] ring
} ptap

# Missing and garbled files
test case-2.1 {refuse a missing file} {
    refusal [file join $directory absent.tcl]
} [list {LUBRA REFUSED} "lubra: case file [file join $directory absent.tcl] cannot be read: no such file or directory"]
test case-2.2 {refuse a directory} {
    refusal $directory
} [list {LUBRA REFUSED} "lubra: case file $directory cannot be read: illegal operation on a directory"]

set cases {
    2.3 empty.tcl {} {is not one command of a generator name and a dict}
    2.4 three.tcl {cascode_mirror {name a} extra} {is not one command of a generator name and a dict}
    2.5 open.tcl "cascode_mirror \{\n    name a\n" {is not one command of a generator name and a dict}
    2.6 command.tcl {cascode_mirror [set ::hit 1]} {is not one command of a generator name and a dict}
    2.7 generator.tcl {mirror {name a}} {names generator mirror, which is not known}
    2.8 script.tcl {set ::hit 1} {is not one command of a generator name and a dict}
    2.9 puts.tcl {puts hit} {names generator puts, which is not known}
    2.10 odd.tcl "cascode_mirror {name a device}" {has a dict of odd length or a broken list}
    2.11 broken.tcl {cascode_mirror {name "a}} {has a dict of odd length or a broken list}
    2.12 two.tcl "cascode_mirror {name a}\ncascode_mirror {name b}" {is not one command of a generator name and a dict}
}
foreach {number name text expected} $cases {
    test case-$number "refuse $name" -setup {
        unset -nocomplain ::hit
    } -body {
        list {*}[refusal [case_file $name $text]] [info exists ::hit]
    } -result [list {LUBRA REFUSED} "lubra: case file [file join $directory $name] $expected" 0]
}

removeDirectory case_files
cleanupTests
