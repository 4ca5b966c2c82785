# Schematic wrapper and export

namespace eval ::lubra::schematic {
    variable cells [file normalize [file join [file dirname [file normalize [info script]]] .. cells]]

    # Symbols by generator and device, then by the count of outputs, the sources,
    # the count of bits, or the joins of the segment letters in order
    variable symbols {
        cascode_mirror {
            sg13_hv_nmos {1 cascode_mirror_n 2 cascode_mirror2_n 3 cascode_mirror3_n}
            sg13_hv_pmos {1 cascode_mirror_p 2 cascode_mirror2_p 3 cascode_mirror3_p}
        }
        pair {
            sg13_hv_nmos {common pair_n_common split pair_n_split}
            sg13_hv_pmos {common pair_p_common split pair_p_split}
        }
        cmim_array {
            cap_cmim {1 cmim_array1 2 cmim_array2 3 cmim_array3 4 cmim_array4 5 cmim_array5}
        }
        rppd_array {
            rppd {s rppd_array_s p rppd_array_p ss rppd_array_ss sp rppd_array_sp ps rppd_array_ps pp rppd_array_pp}
        }
    }

    # Pin symbol and its rotation and flip for each side of the cell symbol
    variable pins {
        ipin  {left {0 0} right {0 1} down {3 0} up {1 0}}
        iopin {left {0 1} right {0 0} down {1 0} up {3 0}}
    }

    # Take Refuse, Show and ReadFile from the package
    namespace path ::lubra
}

proc ::lubra::schematic::wrapper {path cell generator case} {
    variable symbols

    # Check the cell name and generator
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} {
        Refuse "cell name [Show $cell] is not a plain name"
    }
    if {![dict exists $symbols $generator]} {
        Refuse "generator [Show $generator] is not one of [dict keys $symbols]"
    }
    set names [list guard_ring_n guard_ring_p]
    dict for {- variants} $symbols {
        dict for {- table} $variants {
            lappend names {*}[dict values $table]
        }
    }
    if {$cell in $names} {
        Refuse "cell name $cell is the name of a hand-drawn schematic"
    }

    # Refuse whatever the generator refuses, under the cell's name
    if {![string is list $case] || [llength $case] % 2} {
        Refuse "case [Show $case] for $generator is not a dict"
    }
    set case [lubra::validate $generator [dict merge $case [list name $cell]]]
    set device [dict get $case device]
    if {![dict exists $symbols $generator $device]} {
        Refuse "device $device has no [string map {_ " "} $generator] schematic"
    }

    # Fill in sizes and unit counts, leaving out the unused letter U
    set parameters [list W [dict get $case w] L [dict get $case l]]
    if {[dict exists $case fingers]} {
        lappend parameters NF [dict get $case fingers]
    }
    if {$generator eq "cascode_mirror"} {
        lappend parameters WC [dict get $case cascode_w] LC [dict get $case cascode_l] NFC [dict get $case cascode_fingers]
    }
    set rows [lubra::pattern::rows [dict get $case pattern]]
    set outputs 0
    foreach letter {A B C D E} {
        set count [lubra::pattern::count $rows $letter]
        if {$count > 0} {
            lappend parameters M$letter $count
            incr outputs [expr {$letter ne "A"}]
        }
    }

    # Pick the symbol
    switch -- $generator {
        cascode_mirror {set variant $outputs}
        pair {set variant [dict get $case sources]}
        cmim_array {set variant [expr {$outputs + 1}]}
        rppd_array {
            set variant [join [lmap {- kind} [dict get $case join] {string index $kind 0}] ""]
        }
    }
    set symbol [dict get $symbols $generator $device $variant]
    set ports [lubra::Ports $generator $case]
    set places [Pins $symbol]
    if {[dict keys $places] ne $ports} {
        Refuse "symbol $symbol has pins [join [dict keys $places] {, }], not the ports [join $ports {, }] of the case"
    }

    # Place the cell, then one pin per port with a lead out of the symbol
    set wires {}
    set lines {}
    set number 0
    foreach port $ports {
        incr number
        lassign [dict get $places $port] x y side pin orientation
        switch -- $side {
            left  {set outer [list [expr {$x - 60}] $y]}
            right {set outer [list [expr {$x + 60}] $y]}
            down  {set outer [list $x [expr {$y + 60}]]}
            up    {set outer [list $x [expr {$y - 60}]]}
        }
        if {$side in {left up}} {
            set ends [list {*}$outer $x $y]
        } else {
            set ends [list $x $y {*}$outer]
        }
        lappend wires "N [join $ends] {lab=$port}"
        lappend lines "C {devices/$pin.sym} [join $outer] [join $orientation] {name=p$number lab=$port sim_pinnumber=$number}"
    }
    set values [join [lmap {parameter value} $parameters {string cat $parameter = $value}]]
    set text [list \
        "v {xschem version=3.4.7 file_version=1.2}" \
        "G {}" "K {}" "V {}" "S {}" "E {}" \
        {*}$wires \
        "C {$symbol.sym} 0 0 0 0 {name=x1 $values}" \
        {*}$lines]

    # Write the file
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts -nonewline $channel [join $text \n]\n
    close $channel
    return $path
}

# Read the pins of a hand-drawn symbol: position, side, pin symbol and orientation
proc ::lubra::schematic::Pins {symbol} {
    variable cells
    variable pins

    set file [file join $cells $symbol.sym]
    set places {}
    foreach line [split [ReadFile $file symbol] \n] {
        if {![regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=(\S+)\}$} $line -> x1 y1 x2 y2 name direction]} {
            continue
        }
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        set x [expr {$x == round($x) ? round($x) : $x}]
        set y [expr {$y == round($y) ? round($y) : $y}]
        if {$x < -60} {
            set side left
        } elseif {$x > 60} {
            set side right
        } elseif {$y > 60} {
            set side down
        } elseif {$y < -60} {
            set side up
        } else {
            Refuse "symbol [Show $file] has pin $name inside its box"
        }
        set pin [expr {$direction eq "in" ? "ipin" : "iopin"}]
        dict set places $name [list $x $y $side $pin [dict get $pins $pin $side]]
    }
    return $places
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
