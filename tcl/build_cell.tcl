# Build one case in Magic

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require lubra

proc run_build {} {
    global env root
    set case_path $env(LUBRA_CASE)
    set build [file normalize [expr {[info exists env(LUBRA_BUILD)] ? $env(LUBRA_BUILD) : [file join $root build]}]]

    # Refuse a bad case before anything is drawn
    lassign [lubra::case::read $case_path] generator case
    set case [lubra::validate $generator $case]
    set name [dict get $case name]

    # Draw the cell and label its ports
    drc off
    units internal
    set ports [[dict get $::lubra::generators $generator build] $case]
    select top cell
    puts "build: $name is [format %.2f [expr {([lindex [box values] 2] - [lindex [box values] 0]) * 0.005}]] x [format %.2f [expr {([lindex [box values] 3] - [lindex [box values] 1]) * 0.005}]] um"

    # Save the layout
    foreach dir {mag gds lef rc symbols} {
        file mkdir [file join $build $dir]
    }
    set here [pwd]
    cd [file join $build mag]
    save $name
    cd $here

    # Extract with resistance and capacitance, before gds write, which leaves rppd bodies unextracted
    cd [file join $build rc]
    cellname filepath $name [pwd]
    extract all
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice -o $name.spice
    cd $here

    # Write the other layout views
    gds write [file join $build gds $name.gds]
    lef write [file join $build lef $name.lef]
    lubra::symbol::write [file join $build symbols $name.sym] $name $ports
    puts "build: wrote $name"
}

lubra::Build run_build
