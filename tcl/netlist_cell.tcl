# Schematic netlist of one case

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require lubra

proc run {case_path build} {
    # Read and check the case
    lassign [lubra::case::read $case_path] generator case
    set case [lubra::validate $generator $case]
    set name [dict get $case name]
    set directory [file join $build xschem]
    file mkdir $directory
    set schematic [file join $directory $name.sch]

    # Write the wrapper
    switch -- $generator {
        cascode_mirror - pair - cmim_array - rppd_array {
            puts "netlist: $name ($generator, [dict get $case device], pattern [dict get $case pattern])"
            lubra::schematic::wrapper $schematic $name $generator $case
        }
        guard_ring {
            puts "netlist: $name ([dict get $case ring] guard ring)"
            lubra::schematic::ring_wrapper $schematic $name [dict get $case ring]
        }
        default {
            error "lubra: generator $generator has no schematic yet"
        }
    }
    puts "netlist: wrote $schematic"

    # Export it
    set netlist [file join $build netlist $name.spice]
    lubra::schematic::export $schematic $netlist $name
    puts "netlist: wrote $netlist"
}

if {$argc != 2} {
    puts stderr "usage: tclsh tcl/netlist_cell.tcl CASE BUILD"
    exit 2
}
if {[catch {run {*}$argv} message]} {
    puts stderr $message
    exit 1
}
