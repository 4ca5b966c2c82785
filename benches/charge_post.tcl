# Charge of nine cycles, integrated against the capacitor's voltage step

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require lubra
namespace path ::lubra::measure

set directory $::env(SIGNOFF_DIR)
set t0 25e-9
set t1 205e-9
set cycles 9

if {[catch {
    lassign [read_table [file join $directory charge.txt]] time iout - vcap
    set source [expr {[charge $time $iout $t0 $t1] * 1e15 / $cycles}]
    set step [expr {[resample $time $vcap [list $t1]] - [resample $time $vcap [list $t0]]}]
    set capacitor [expr {100e-12 * $step * 1e15 / $cycles}]
    print [dict create \
        q_source_fc $source \
        q_capacitor_fc $capacitor \
        charge_error_pct [expr {abs($capacitor - $source) / abs($source) * 100}]]
} message]} {
    puts stderr [lindex [split $message \n] 0]
    exit 1
}
