# Netlist of one hand-drawn block schematic

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require lubra

if {$argc != 3} {
    puts stderr "usage: tclsh tcl/export_schematic.tcl SCHEMATIC NETLIST CELL"
    exit 2
}
lassign $argv schematic netlist cell
file mkdir [file dirname $netlist]
if {[catch {lubra::schematic::export $schematic $netlist $cell} message]} {
    puts stderr [lindex [split $message \n] 0]
    exit 1
}
puts "netlist: wrote $netlist"
