# Kit device generator wrapper

namespace eval ::lubra {
    variable captured ""
}

# Stand in for puts and keep what goes to stderr
proc ::lubra::CapturePuts {args} {
    variable captured
    set words $args
    set newline 1
    if {[lindex $words 0] eq "-nonewline"} {
        set newline 0
        set words [lrange $words 1 end]
    }
    if {[llength $words] == 2 && [lindex $words 0] eq "stderr"} {
        append captured [lindex $words 1] [expr {$newline ? "\n" : ""}]
        return
    }
    tailcall ::lubra::SystemPuts {*}$args
}

# Run a script with stderr captured, then return {code result messages}
proc ::lubra::Capture {script} {
    variable captured ""
    rename ::puts ::lubra::SystemPuts
    interp alias {} ::puts {} ::lubra::CapturePuts
    set code [catch {uplevel 1 $script} result]
    interp alias {} ::puts {}
    rename ::lubra::SystemPuts ::puts

    set messages {}
    foreach line [split $captured \n] {
        if {[string trim $line] ne ""} {
            lappend messages [string trim $line]
        }
    }
    list $code $result $messages
}

proc ::lubra::gencell {device parameters} {
    if {[info commands ::magic::gencell_makecell] eq ""} {
        error "lubra: gencell $device needs Magic with the sg13g2 device generator"
    }

    # Give Magic a box first, because without one the draw prints "Box tool must be present"
    lassign [Capture {box values}] code box
    if {$box eq ""} {
        box values 0 0 0 0
    }

    # Run the kit's check first, because gencell_makecell never calls it
    lassign [Capture {
        sg13g2::${device}_check [magic::gencell_defaults $device sg13g2 $parameters]
    }] code result messages
    if {$code == 0 && [llength $messages] == 0} {
        lassign [Capture {
            magic::gencell_makecell sg13g2::$device {*}$parameters
        }] code result messages
    }

    if {$code != 0} {
        lappend messages [lindex [split $result \n] 0]
    }
    if {[llength $messages] > 0} {
        throw {LUBRA REFUSED} "lubra: magic::gencell clamped $device: [lindex $messages 0]"
    }
    return $result
}
