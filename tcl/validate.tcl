# Generator input check

namespace eval ::lubra {
    # Kit minimum in um, W per finger and L (cap_cmim sides)
    variable minimum {
        sg13_hv_nmos {w 0.30 l 0.45}
        sg13_hv_pmos {w 0.30 l 0.40}
        cap_cmim     {w 2.0 l 2.0}
        rppd         {w 0.5 l 0.5}
    }

    # Ring kind of each device
    variable tap {sg13_hv_nmos ptap sg13_hv_pmos ntap cap_cmim ptap rppd ptap}

    # Devices and pattern letters of each generator
    variable generators {
        cascode_mirror {devices {sg13_hv_nmos sg13_hv_pmos} letters {A B}}
    }

    variable keys {name device w l fingers pattern dummies ring tap_pitch}
    variable required {name device w l pattern}

    # Densest contact pitch in um, a 0.16 um cut plus 0.18 um space
    variable densest_tap_pitch 0.34
}

proc ::lubra::IsNumber {value} {
    expr {[string is double -strict $value] && ![catch {expr {round($value)}}]}
}

proc ::lubra::validate {generator parameters} {
    variable minimum
    variable tap
    variable generators
    variable keys
    variable required
    variable densest_tap_pitch

    if {![dict exists $generators $generator]} {
        Refuse "generator [Show $generator] is not known"
    }
    if {![string is list $parameters] || [llength $parameters] % 2} {
        Refuse "dict [Show $parameters] for $generator has odd length or is a broken list"
    }

    # Check keys
    set seen {}
    foreach {key value} $parameters {
        if {$key ni $keys} {
            Refuse "unknown key [Show $key] with value [Show $value]"
        }
        if {$key in $seen} {
            Refuse "key $key is given twice, again with value [Show $value]"
        }
        lappend seen $key
    }
    foreach key $required {
        if {$key ni $seen} {
            Refuse "missing key $key, no value given"
        }
    }

    set name [dict get $parameters name]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        Refuse "name [Show $name] is not a letter followed by letters, digits or _"
    }

    # Check the device
    set device [dict get $parameters device]
    if {![dict exists $minimum $device]} {
        Refuse "device [Show $device] is not a known device"
    }
    set taken [dict get $generators $generator devices]
    if {$device ni $taken} {
        Refuse "device $device is not taken by $generator, which takes [join $taken { or }]"
    }

    # Fill in defaults
    set result $parameters
    foreach {key value} [list fingers 1 dummies 1 ring [dict get $tap $device]] {
        if {![dict exists $result $key]} {
            dict set result $key $value
        }
    }

    # Check counts
    set fingers [dict get $result fingers]
    if {![regexp {^[1-9][0-9]*$} $fingers]} {
        Refuse "fingers [Show $fingers] is not a positive integer"
    }
    set dummies [dict get $result dummies]
    if {![regexp {^(0|[1-9][0-9]*)$} $dummies]} {
        Refuse "dummies [Show $dummies] is not a non-negative integer"
    }

    # Check sizes against the kit minimum and the 5 nm grid
    foreach key {w l} {
        set value [dict get $result $key]
        if {![IsNumber $value]} {
            Refuse "$key [Show $value] is not a number"
        }
    }
    foreach key {w l} divisor [list $fingers 1] {
        set value [dict get $result $key]
        set least [dict get $minimum $device $key]
        set size [expr {$value * 1000.0 / $divisor}]
        if {$key eq "w"} {
            set text "w $value with fingers $fingers gives [format %.6g [expr {$size / 1000.0}]] um per finger,"
        } else {
            set text "l $value is"
        }
        if {$size < $least * 1000.0 - 1e-6} {
            Refuse "$text below the $device minimum of $least um"
        }
        if {abs($size / 5.0 - round($size / 5.0)) > 1e-6} {
            Refuse "$text off the 5 nm grid"
        }
    }

    # Check the tap pitch
    if {[dict exists $result tap_pitch]} {
        set pitch [dict get $result tap_pitch]
        if {![IsNumber $pitch] || $pitch <= 0} {
            Refuse "tap_pitch [Show $pitch] is not a positive number"
        }
        if {$pitch * 1000.0 < $densest_tap_pitch * 1000.0 - 1e-6} {
            Refuse "tap_pitch $pitch is below the densest contact pitch of $densest_tap_pitch um"
        }
    }

    # Check the ring
    set ring [dict get $result ring]
    if {$ring ni {ptap ntap none}} {
        Refuse "ring [Show $ring] is not one of ptap ntap none"
    }
    set kind [dict get $tap $device]
    if {$ring ni [list $kind none]} {
        Refuse "ring $ring does not suit $device, which takes $kind or none"
    }

    # Check the pattern letters
    set pattern [dict get $result pattern]
    set rows [pattern::rows $pattern]
    set letters [dict get $generators $generator letters]
    foreach letter [lsort -unique [concat {*}$rows]] {
        if {$letter ni $letters} {
            Refuse "pattern $pattern has letter $letter, which has no role in $generator (letters [join $letters {, }])"
        }
    }
    foreach letter $letters {
        if {[pattern::count $rows $letter] == 0} {
            Refuse "pattern $pattern has no $letter unit, which $generator needs"
        }
    }
    return $result
}
