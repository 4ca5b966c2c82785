#!/usr/bin/env tclsh
# Unit test runner

set here [file dirname [file normalize [info script]]]
set totals {Passed 0 Failed 0 Skipped 0}

# Keep scratch files of the tests under build/
set scratch [file join [file dirname $here] build tests]
file mkdir $scratch

# Run each test file in its own tclsh
foreach path [lsort [glob -directory $here *.test]] {
    set name [file tail $path]
    puts "== $name"
    flush stdout
    set channel [open |[list [info nameofexecutable] $path -tmpdir $scratch 2>@1] r]
    set counts {}
    while {[gets $channel line] >= 0} {
        puts $line
        flush stdout
        if {[regexp {^\S+:\s+Total\s+\d+\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> passed skipped failed]} {
            set counts [list Passed $passed Failed $failed Skipped $skipped]
        }
    }

    # Count a file that crashed or printed no totals as one failure
    set crashed [catch {close $channel} message]
    if {$counts eq "" || $crashed} {
        puts "== $name ended without tcltest totals or with an error: $message"
        dict incr totals Failed
    }
    foreach {key value} $counts {
        dict incr totals $key $value
    }
}

set summary "[dict get $totals Passed] passed, [dict get $totals Failed] failed"
if {[dict get $totals Skipped] > 0} {
    append summary ", [dict get $totals Skipped] skipped"
}
puts $summary
exit [expr {[dict get $totals Failed] > 0}]
