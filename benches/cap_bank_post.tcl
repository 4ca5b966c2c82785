# Capacitor bank figures

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require lubra
namespace path ::lubra::measure

set codes 32

if {[catch {
    # Read the capacitance of every code, in fF
    set directory $::env(SIGNOFF_DIR)
    set capacitance [read_codes [file join $directory cap_bank.txt] $codes]

    # Reduce to DNL and least step, and keep both ends
    set figures [dnl $capacitance]
    dict set figures c0_ff [lindex $capacitance 0]
    dict set figures c31_ff [lindex $capacitance end]
    print $figures
} message]} {
    puts stderr [lindex [split $message \n] 0]
    exit 1
}
