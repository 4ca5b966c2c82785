# Transfer bench figures

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require lubra
namespace path ::lubra::measure

set directory $::env(SIGNOFF_DIR)
set icp 100.0
set iref 10.0

# Read the integration windows that the edge generator wrote
proc windows {} {
    global root
    set in [open [file join $root benches transfer_edges.inc]]
    set text [read $in]
    close $in
    if {![regexp -line {^\* windows \(phase_ns start_ns end_ns\): (.*)$} $text -> list]} {
        lubra::Refuse "benches/transfer_edges.inc has no windows line"
    }
    return $list
}

if {[catch {
    lassign [read_table [file join $directory transfer.txt]] time iout - ivdd
    set isupply [lmap value $ivdd {expr {-$value}}]

    # Charge and supply current of the last cycle of each step
    set charges [dict create]
    set worst_supply 0.0
    foreach window [windows] {
        lassign $window phase start end
        set t0 [expr {$start * 1e-9}]
        set t1 [expr {$end * 1e-9}]
        dict set charges $phase [expr {[charge $time $iout $t0 $t1] * 1e15}]
        set supply [supply $time $isupply $iout $iref $t0 $t1]
        set worst_supply [expr {max($worst_supply, $supply)}]
    }

    # Fit the line over -2 to +2 ns in 0.25 ns steps
    set phases {}
    set values {}
    dict for {phase value} $charges {
        if {abs($phase) > 0.1 || $phase == 0} {
            lappend phases $phase
            lappend values $value
        }
    }

    set figures [dict create inl_pct [inl $phases $values $icp]]
    set figures [dict merge $figures [dead_zone [dict get $charges 0.05] [dict get $charges -0.05] $icp]]
    dict set figures supply_ua $worst_supply
    dict set figures q_zero_fc [dict get $charges 0.00]
    dict set figures q_2ns_fc [dict get $charges 2.00]
    print $figures
} message]} {
    puts stderr [lindex [split $message \n] 0]
    exit 1
}
