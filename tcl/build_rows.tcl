# Build a cell of device rows in Magic

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require lubra

proc run_build {} {
    global env root
    set build [file normalize [expr {[info exists env(LUBRA_BUILD)] ? $env(LUBRA_BUILD) : [file join $root build]}]]

    # Refuse a bad table before anything is drawn
    set table [lubra::rows::read $env(LUBRA_ROWS)]
    set name [dict get $table name]
    set netlist [lubra::netlist::devices [file join $root [dict get $table netlist]] $name]
    lubra::rows::check $table $netlist
    puts "build: $name (device rows from [dict get $table netlist], [dict size [dict get $netlist devices]] devices)"

    set scratch [file normalize [file join /tmp lubra-rows-[pid]]]
    file mkdir $scratch
    try {
        drc off
        units internal

        # Generate one kit device for each size and side
        set units [dict create]
        set made [dict create]
        dict for {device entry} [dict get $netlist devices] {
            set model [dict get $entry model]
            set side [expr {$model eq "sg13_hv_pmos" ? "top" : "bottom"}]
            set fingers [dict get $entry ng]
            set finger [expr {[dict get $entry w] / double($fingers)}]
            set key [list $model [format %.2f $finger] [dict get $entry l] $fingers]
            if {![dict exists $made $key]} {
                box values 0 0 0 0
                set unit [lubra::gencell $model [list w [format %.2f $finger] l [dict get $entry l] nf $fingers m 1 guard 0 \
                    topc [expr {$side eq "bottom"}] botc [expr {$side eq "top"}] full_metal 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0]]
                load $unit
                save [file join $scratch $unit]
                dict set made $key [dict create unit $unit geometry [lubra::rows::geometry [file join $scratch $unit.mag] $model]]
            }
            dict set units $device [dict get $made $key]
        }
        addpath $scratch

        # Place devices and paint the wiring
        set plan [lubra::rows::plan $table $netlist $units]
        load ${name}_draft -silent
        units internal
        foreach instance [dict get $plan instances] {
            lassign $instance unit ox oy
            box values $ox $oy $ox $oy
            getcell $unit child 0 0 parent $ox $oy
        }
        foreach shape [dict get $plan shapes] {
            lassign $shape layer x1 y1 x2 y2
            box values $x1 $y1 $x2 $y2
            paint $layer
        }
        foreach rail [dict get $plan rails] {
            lassign $rail - kind x1 y1 x2 y2
            lubra::ring::Line $kind $x1 $y1 $x2 $y2
            lubra::ring::Contacts [dict get $lubra::ring::layers $kind contact] "" $x1 $y1 $x2 $y2
        }

        # Flatten and label the ports in netlist order
        select top cell
        flatten -nolabels $name
        load $name
        units internal
        select top cell
        set index 1
        foreach label [dict get $plan labels] {
            lassign $label net layer x1 y1 x2 y2
            box values $x1 $y1 $x2 $y2
            label $net c $layer
            port make $index
            incr index
        }
        property MASKHINTS_THKOX [concat {*}[dict get $plan oxide]]
        lassign [dict get $plan box] x1 y1 x2 y2
        puts [format "build: %s is %.2f x %.2f um, %d tracks on %d levels" $name \
            [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}] [expr {[llength [dict get $plan tracks]] / 2}] \
            [expr {[tcl::mathfunc::max {*}[dict values [dict get $plan levels]]] + 1}]]

        # Save the layout and its views
        foreach dir {mag gds lef symbols} {
            file mkdir [file join $build $dir]
        }
        set here [pwd]
        cd [file join $build mag]
        save $name
        cd $here
        gds write [file join $build gds $name.gds]
        lef write [file join $build lef $name.lef]
        lubra::symbol::write [file join $build symbols $name.sym] $name [dict get $netlist ports]
        puts "build: wrote $name"
    } finally {
        file delete -force $scratch
    }
}

lubra::Build run_build
