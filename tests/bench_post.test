# Bench post scripts on written waveforms

package require tcltest
namespace import ::tcltest::*
configure -verbose {body pass skip error} {*}$argv
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# Write columns in the layout of ngspice's wrdata
proc write_table {path columns} {
    set out [open $path w]
    set rows [llength [lindex $columns 0]]
    for {set row 0} {$row < $rows} {incr row} {
        set line ""
        foreach column $columns {
            append line [format " % .10e" [lindex $column $row]]
        }
        puts $out $line
    }
    close $out
}

# Run one post script in a folder and return {code output}
proc run_post {script directory {vdd 3.3}} {
    global root env
    set env(SIGNOFF_DIR) $directory
    set env(SIGNOFF_VDD) $vdd
    set code [catch {exec tclsh [file join $root benches $script] 2>@1} output]
    unset env(SIGNOFF_DIR) env(SIGNOFF_VDD)
    list $code $output
}

# Static run: UP or DN held, vout ramps, current given by a formula of vout
proc static_run {path held current {level 3.3}} {
    set times {0.0 25e-9 49.9e-9}
    for {set step 0} {$step <= 290} {incr step} {
        lappend times [expr {50e-9 + $step * 1e-7}]
    }
    set time {}
    set vout {}
    set amps {}
    set up {}
    set dn {}
    foreach t $times {
        set v [expr {$t < 50e-9 ? 0.0 : ($t - 50e-9) / 29e-6 * 2.9}]
        lappend time $t
        lappend vout $v
        lappend amps [expr $current]
        lappend up [expr {$held eq "up" ? $level : 0.0}]
        lappend dn [expr {$held eq "dn" ? $level : 0.0}]
    }
    write_table $path [list $time $vout $time $amps $time $up $time $dn $time $vout]
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return [format %.3f $value]
    }
    return missing
}

test static-post-1.1 {Iup 2 % high above 2 V, Idn flat: mismatch, drift and floor} -setup {
    set directory [makeDirectory static_good]
    static_run [file join $directory static_up.txt] up {$v > 2.0 ? 102e-6 : 100e-6}
    static_run [file join $directory static_dn.txt] dn {-100e-6}
} -body {
    lassign [run_post static_post.tcl $directory] code output
    list $code [figure $output mismatch_pct] [figure $output mismatch_signed_pct] \
        [figure $output iup_drift_pct] [figure $output idn_drift_pct] [figure $output iup_floor_ua]
} -cleanup {
    removeDirectory static_good
} -result {0 2.000 2.000 2.000 0.000 100.000}

test static-post-1.2 {Idn above Iup gives a negative signed mismatch} -setup {
    set directory [makeDirectory static_sign]
    static_run [file join $directory static_up.txt] up {100e-6}
    static_run [file join $directory static_dn.txt] dn {$v < 1.0 ? -103e-6 : -100e-6}
} -body {
    lassign [run_post static_post.tcl $directory] code output
    list $code [figure $output mismatch_pct] [figure $output mismatch_signed_pct]
} -cleanup {
    removeDirectory static_sign
} -result {0 3.000 -3.000}

test static-post-1.3 {UP short of the rail fails the run} -setup {
    set directory [makeDirectory static_level]
    static_run [file join $directory static_up.txt] up {100e-6} 1.6
    static_run [file join $directory static_dn.txt] dn {-100e-6}
} -body {
    lassign [run_post static_post.tcl $directory] code output
    list $code [string match "*lubra: up is not held at vdd*" $output]
} -cleanup {
    removeDirectory static_level
} -result {1 1}

test static-post-1.4 {a missing DN run fails} -setup {
    set directory [makeDirectory static_missing]
    static_run [file join $directory static_up.txt] up {100e-6}
} -body {
    lindex [run_post static_post.tcl $directory] 0
} -cleanup {
    removeDirectory static_missing
} -result 1

# Transfer run: the current is Icp for as long as the phase error, in each window
proc transfer_run {path {icp 100e-6} {supply 300e-6}} {
    set in [open [file join $::root benches transfer_edges.inc]]
    regexp -line {^\* windows \(phase_ns start_ns end_ns\): (.*)$} [read $in] -> windows
    close $in
    set time {0.0}
    set current {0.0}
    foreach window $windows {
        lassign $window phase start end
        set t0 [expr {($start + 5.0) * 1e-9}]
        set t1 [expr {$t0 + abs($phase) * 1e-9}]
        set sign [expr {$phase < 0 ? -1.0 : 1.0}]
        foreach t [list [expr {$t0 - 1e-15}] $t0 $t1 [expr {$t1 + 1e-15}]] \
                i [list 0.0 [expr {$sign * $icp}] [expr {$sign * $icp}] 0.0] {
            if {$t > [lindex $time end]} {
                lappend time $t
                lappend current $i
            }
        }
    }
    lappend time 1.2e-6
    lappend current 0.0
    set drawn [lmap t $time {expr {-$supply}}]
    write_table $path [list $time $current $time $drawn]
}

test transfer-post-1.1 {an ideal pump: no INL, ratios of 1, 200 fC at 2 ns} -setup {
    set directory [makeDirectory transfer_ideal]
    transfer_run [file join $directory transfer.txt]
} -body {
    lassign [run_post transfer_post.tcl $directory] code output
    list $code [figure $output inl_pct] [figure $output dz_lead_ratio] [figure $output dz_lag_ratio] \
        [figure $output q_zero_fc] [figure $output q_2ns_fc] [expr {[figure $output supply_ua] > 309.0}]
} -cleanup {
    removeDirectory transfer_ideal
} -result {0 0.000 1.000 1.000 0.000 200.000 1}

test transfer-post-1.2 {a missing waveform fails} -setup {
    set directory [makeDirectory transfer_missing]
} -body {
    lindex [run_post transfer_post.tcl $directory] 0
} -cleanup {
    removeDirectory transfer_missing
} -result 1

cleanupTests
