# Magic probe of lubra::gencell

proc probe_case {label script} {
    set code [catch {uplevel #0 $script} result options]
    set errorcode NONE
    if {[dict exists $options -errorcode]} {
        set errorcode [dict get $options -errorcode]
    }
    puts "probe: $label: code $code errorcode $errorcode result $result"
}

if {[catch {
    lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
    package require lubra
    set before [list [catch {info body ::puts}] [interp alias {} ::puts]]

    # Draw accepted, warned, clamped and unknown devices
    probe_case silent {lubra::gencell sg13_hv_nmos {w 1.25 l 1.0 nf 2}}
    probe_case clamped {lubra::gencell sg13_hv_nmos {w 30 l 1.0 nf 30}}
    probe_case short {lubra::gencell sg13_hv_nmos {w 0.1 l 1.0 nf 1}}
    probe_case broken {lubra::gencell nokit {w 1.25 l 1.0 nf 2}}
    probe_case again {lubra::gencell sg13_hv_pmos {w 1.25 l 1.0 nf 2}}

    # Compare puts with its state before the draws
    set after [list [catch {info body ::puts}] [interp alias {} ::puts]]
    puts "probe: puts [expr {$before eq $after ? "restored" : "changed"}]"
    puts stderr "probe: stderr reaches the console"
} message]} {
    puts "probe: failed: $message"
}
quit -noprompt
