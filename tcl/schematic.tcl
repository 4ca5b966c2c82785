# Schematic wrapper and export

namespace eval ::lubra::schematic {
    variable cells [file normalize [file join [file dirname [file normalize [info script]]] .. cells]]
    variable symbols {sg13_hv_nmos cascode_mirror_n sg13_hv_pmos cascode_mirror_p}
    variable ports {iin iout vcas body}

    # Take Refuse and Show from the package
    namespace path ::lubra
}

proc ::lubra::schematic::wrapper {path cell device w l fingers count_a count_b} {
    variable symbols
    variable ports

    # Check the arguments
    set symbol [Symbol $cell $symbols device $device "cascode mirror"]
    foreach {key value} [list W $w L $l] {
        if {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value] || $value <= 0} {
            Refuse "$key [Show $value] is not a positive number"
        }
    }
    foreach {key value} [list NF $fingers MA $count_a MB $count_b] {
        if {![regexp {^[1-9][0-9]*$} $value]} {
            Refuse "$key [Show $value] is not a positive integer"
        }
    }

    # Place the mirror and one pin per port
    set lines {
        "v {xschem version=3.4.7 file_version=1.2}"
        "G {}" "K {}" "V {}" "S {}" "E {}"
        "N -140 -40 -80 -40 {lab=iin}"
        "N 80 -40 140 -40 {lab=iout}"
        "N -140 20 -80 20 {lab=vcas}"
        "N 0 80 0 140 {lab=body}"
    }
    lappend lines "C {$symbol.sym} 0 0 0 0 {name=x1 W=$w L=$l NF=$fingers MA=$count_a MB=$count_b}"
    set places {
        iin  {devices/ipin.sym -140 -40 0 0}
        iout {devices/iopin.sym 140 -40 0 0}
        vcas {devices/ipin.sym -140 20 0 0}
        body {devices/iopin.sym 0 140 1 0}
    }
    set number 0
    foreach port $ports {
        incr number
        lassign [dict get $places $port] pin x y rotation flip
        lappend lines "C {$pin} $x $y $rotation $flip {name=p$number lab=$port sim_pinnumber=$number}"
    }

    # Write the file
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts -nonewline $channel [join $lines \n]\n
    close $channel
    return $path
}

# Check a wrapper's cell name and pick the symbol for its device or ring
proc ::lubra::schematic::Symbol {cell symbols key value kind} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} {
        Refuse "cell name [Show $cell] is not a plain name"
    }
    if {![dict exists $symbols $value]} {
        Refuse "$key [Show $value] has no $kind schematic"
    }
    if {$cell in [dict values $symbols]} {
        Refuse "cell name $cell is the name of a $kind schematic"
    }
    dict get $symbols $value
}

# Write a one-instance wrapper of the guard ring of one kind
proc ::lubra::schematic::ring_wrapper {path cell kind} {
    set symbol [Symbol $cell {ptap guard_ring_p ntap guard_ring_n} ring $kind "guard ring"]

    # Place the ring and its body pin
    set lines [list \
        "v {xschem version=3.4.7 file_version=1.2}" \
        "G {}" "K {}" "V {}" "S {}" "E {}" \
        "N 0 60 0 140 {lab=body}" \
        "C {$symbol.sym} 0 0 0 0 {name=x1}" \
        "C {devices/iopin.sym} 0 140 1 0 {name=p1 lab=body sim_pinnumber=1}"]
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts -nonewline $channel [join $lines \n]\n
    close $channel
    return $path
}

# Find the PDK root, as the Makefile does
proc ::lubra::schematic::Root {} {
    global env
    expr {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne "" ? $env(PDK_ROOT) : "/opt/pdk"}
}

# Build the xschem command that exports one schematic
proc ::lubra::schematic::command {schematic directory name} {
    variable cells
    set rcfile [file join [Root] ihp-sg13g2 libs.tech xschem xschemrc]

    # Pass every setting in one --tcl, because xschem keeps only the last one
    set settings [join [list \
        {set top_is_subckt 1} \
        {set undo_type memory} \
        [list append XSCHEM_LIBRARY_PATH :$cells]] "; "]
    list xschem -n -s -q -x -r --rcfile $rcfile --tcl $settings \
        -o $directory -N $name $schematic
}

# Check what xschem exits 0 with: a symbol it did not find, or an empty cell
proc ::lubra::schematic::CheckBody {path cell shown} {
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set inside 0
    set elements 0
    foreach line [split $text \n] {
        if {[string match -nocase "*IS MISSING*" $line]} {
            Refuse "xschem output for $shown names a missing symbol: [string trim [string trimleft $line *]]"
        }
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set inside [expr {$name eq $cell}]
        } elseif {[regexp -nocase {^\s*\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp {^\s*[A-Za-z]} $line]} {
            incr elements
        }
    }
    if {$elements == 0} {
        Refuse "xschem output for $shown has an empty subcircuit $cell"
    }
}

proc ::lubra::schematic::export {schematic outfile cell} {
    global env

    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} {
        Refuse "cell name [Show $cell] is not a plain name"
    }
    if {[file isdirectory $outfile]} {
        Refuse "netlist target [Show $outfile] is a folder"
    }

    # Leave nothing from an older run at the target
    file delete $outfile
    if {![file isfile $schematic] || ![file readable $schematic]} {
        Refuse "schematic [Show $schematic] cannot be read"
    }
    if {[auto_execok xschem] eq ""} {
        Refuse "xschem is not on the PATH"
    }
    if {[info commands ::lubra::netlist::require_subckt] eq ""} {
        Refuse "lubra::netlist::require_subckt is not loaded, so the export cannot be checked"
    }
    if {![info exists env(HOME)] || $env(HOME) eq ""} {
        Refuse "HOME is not set, and xschem needs HOME/.xschem"
    }
    file mkdir [file join $env(HOME) .xschem]

    # Write into a private folder beside the target, so the rename stays on one file system
    set directory [file normalize [file dirname $outfile]]
    file mkdir $directory
    set scratch [file join $directory .$cell.export.[pid]]
    file delete -force $scratch
    file mkdir $scratch
    set draft [file join $scratch $cell.spice]
    set command [command [file normalize $schematic] $scratch $cell.spice]
    puts "export: [join [lmap word $command {
        expr {[regexp {[\s;{}]} $word] ? "'$word'" : $word}
    }] { }]"

    # Name the kit for the child, because the kit's xschemrc reads PDK from the environment
    set saved {}
    foreach {key value} [list PDK ihp-sg13g2 PDK_ROOT [Root]] {
        if {[info exists env($key)]} {
            lappend saved $key $env($key)
        }
        set env($key) $value
    }
    try {
        set code [catch {exec {*}$command </dev/null 2>@1} output options]
        puts $output
        if {$code} {
            set status [lindex [dict get $options -errorcode] end]
            set first [lsearch -inline -regexp [split $output \n] {(?i)error|unable|not found|malformed}]
            if {$first eq ""} {
                set first "no message"
            }
            Refuse "xschem export of [Show $schematic] failed (exit $status): [string trim $first]"
        }
        set lines [split $output \n]
        set index [lsearch -regexp $lines {Tcl_AppInit\(\) error}]
        if {$index >= 0} {
            Refuse "xschem did not finish its rc files: [string trim [lindex $lines $index+1]]"
        }
        if {![file isfile $draft]} {
            Refuse "xschem export of [Show $schematic] wrote no netlist"
        }

        # Name the schematic in a refusal, because the draft is deleted
        try {
            lubra::netlist::require_subckt $draft $cell
        } trap {LUBRA REFUSED} {} {
            Refuse "xschem output for [Show $schematic] has no .subckt $cell line"
        }
        CheckBody $draft $cell [Show $schematic]
        file rename -force $draft $outfile
    } finally {
        foreach key {PDK PDK_ROOT} {
            if {[dict exists $saved $key]} {
                set env($key) [dict get $saved $key]
            } else {
                unset env($key)
            }
        }
        file delete -force $scratch
    }
    return $outfile
}
