# Layout checker on built cases

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require lubra

if {$argc < 2} {
    puts stderr "usage: tclsh tcl/check_layout.tcl BUILD CASE..."
    exit 2
}
set build [lindex $argv 0]
set failed 0

foreach case_path [lrange $argv 1 end] {
    set name [file rootname [file tail $case_path]]
    set start [clock milliseconds]

    # Check one case, and count an unreadable input as a failure
    set code [catch {
        lubra::check::run $case_path [file join $build rc $name.ext] [file join $build mag $name.mag]
    } results]
    set seconds [format %.2f [expr {([clock milliseconds] - $start) / 1000.0}]]
    if {$code} {
        puts "check-layout $name: ERROR [lindex [split $results \n] 0]"
        set failed 1
        continue
    }
    set verdict PASS
    foreach result $results {
        lassign $result rule status text
        puts "check-layout $name: $rule: [string toupper $status] $text"
        if {$status ne "pass"} {
            set verdict FAIL
            set failed 1
        }
    }
    puts "check-layout $name: $verdict in $seconds s"
}
exit $failed
