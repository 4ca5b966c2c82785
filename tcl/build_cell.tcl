# Build one case in Magic

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require lubra

proc fail {message} {
    puts stderr $message
    exit 1
}

proc run_build {} {
    global env root
    set case_path $env(LUBRA_CASE)
    set build [file normalize [expr {[info exists env(LUBRA_BUILD)] ? $env(LUBRA_BUILD) : [file join $root build]}]]

    # Refuse a bad case before anything is drawn
    lassign [lubra::case::read $case_path] generator case
    set case [lubra::validate $generator $case]
    set name [dict get $case name]
    set device [dict get $case device]
    set fingers [dict get $case fingers]
    set finger_width [expr {[dict get $case w] / double($fingers)}]
    puts "build: $name ($generator, $device, pattern [dict get $case pattern])"

    # Generate the unit device
    drc off
    units internal
    box values 0 0 0 0
    set unit [lubra::gencell $device [list w [format %.3f $finger_width] l [dict get $case l] \
        nf $fingers m 1 guard 0 topc 1 botc 0 full_metal 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0]]

    # Read the unit's shapes from a scratch copy
    set scratch [file normalize [file join /tmp lubra-[pid]]]
    file mkdir $scratch
    load $unit
    save [file join $scratch $unit]
    set geometry [lubra::mirror::unit_geometry [file join $scratch $unit.mag] $device]
    addpath $scratch

    # Draw, ring and flatten
    set draft ${name}_draft
    load $draft -silent
    units internal
    set frame [lubra::mirror::draw $case $unit $geometry]
    set body_port [lubra::mirror::ring $case $frame]
    select top cell
    flatten -nolabels $name
    load $name
    units internal
    file delete -force $scratch

    # Label ports on metal
    set index 1
    foreach net {iin iout vcas} {
        box values {*}[dict get $frame ports $net]
        label $net c metal2
        port make $index
        incr index
    }
    box values {*}$body_port
    label body c metal2
    port make $index
    select top cell
    puts "build: $name is [format %.2f [expr {([lindex [box values] 2] - [lindex [box values] 0]) * 0.005}]] x [format %.2f [expr {([lindex [box values] 3] - [lindex [box values] 1]) * 0.005}]] um"

    # Write layout views
    foreach dir {mag gds lef rc symbols} {
        file mkdir [file join $build $dir]
    }
    set here [pwd]
    cd [file join $build mag]
    save $name
    cd $here
    gds write [file join $build gds $name.gds]
    lef write [file join $build lef $name.lef]
    lubra::symbol::write [file join $build symbols $name.sym] $name {iin iout vcas body}

    # Extract with resistance and capacitance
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
    puts "build: wrote $name"
}

if {[catch run_build message options]} {
    if {[dict get $options -errorcode] eq {LUBRA REFUSED} || [string match "lubra: *" $message]} {
        fail [lindex [split $message \n] 0]
    }
    fail "lubra: build failed: [lindex [split $message \n] 0]"
}
quit -noprompt
