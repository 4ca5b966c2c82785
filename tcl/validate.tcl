# Generator input check

namespace eval ::lubra {
    # Kit minimum in um, W per finger and L (cap_cmim sides)
    variable minimum {
        sg13_hv_nmos {w 0.30 l 0.45}
        sg13_hv_pmos {w 0.30 l 0.40}
        cap_cmim     {w 2.0 l 2.0}
        rppd         {w 0.5 l 0.5}
    }

    # Kit maximum in um where its generator has one
    variable maximum {
        cap_cmim {w 30.0 l 30.0}
    }

    # Ring kind of each device
    variable tap {sg13_hv_nmos ptap sg13_hv_pmos ntap cap_cmim ptap rppd ptap}

    # What each generator declares: its builder and keys, the devices and pattern
    # letters it takes and the letters it needs, and for the layout checker the
    # port that marks each letter on a diffusion terminal (lubra::Ports gives the
    # ports of each case), the letters matched by centroid and whether each of them
    # must sit on the centre of the array, the devices that share a centroid (tiers by
    # gate net, or all), the key that sets the fingers of the units on a gate net
    # where it is not fingers, and whether its rows end in dummy units
    variable generators {
        cascode_mirror {
            build lubra::mirror::build
            keys {name device w l fingers pattern dummies ring tap_pitch cascode_w cascode_l cascode_fingers}
            required {name device w l pattern}
            devices {sg13_hv_nmos sg13_hv_pmos}
            letters {A B C D}
            needed {A B}
            marks {iin A iout B iout2 C iout3 D}
            matched {A B C D}
            tiers gate
            fingers {vcas cascode_fingers}
            rows 1
        }
        pair {
            build lubra::pair::build
            keys {name device w l fingers pattern dummies ring tap_pitch sources}
            required {name device w l pattern}
            devices {sg13_hv_nmos sg13_hv_pmos}
            letters {A B}
            needed {A B}
            marks {da A db B sa A sb B}
            matched {A B}
            tiers all
            fingers {}
            rows 1
        }
        cmim_array {
            build lubra::cmim::build
            keys {name device w l pattern dummies ring tap_pitch}
            required {name device w l pattern}
            devices {cap_cmim}
            letters {A B C D E U}
            needed {A}
            marks {b0 A b1 B b2 C b3 D b4 E}
            matched {A B C D E}
            centre 1
            tiers all
            fingers {}
            rows 1
        }
        rppd_array {
            build lubra::rppd::build
            keys {name device w l pattern dummies ring tap_pitch join}
            required {name device w l pattern}
            devices {rppd}
            letters {A B}
            needed {A}
            marks {a1 A a2 A b1 B b2 B}
            matched {A B}
            centre 1
            tiers all
            fingers {}
            rows 1
        }
        guard_ring {
            build lubra::ring::build
            keys {name ring inner_w inner_h tap_pitch}
            required {name ring inner_w inner_h}
            marks {}
            matched {}
            tiers all
            fingers {}
            rows 0
        }
    }

    # Letter of each mirror output port
    variable outputs {iout B iout2 C iout3 D}

    # Bit of each capacitor array letter, and the letters that hold no bit
    variable bits {A 0 B 1 C 2 D 3 E 4}
    variable unused {U}

    # Smallest inner side of a stand-alone ring in um
    variable ring_inner_minimum 0.6

    # Densest contact pitch in um, a 0.16 um cut plus 0.18 um space
    variable densest_tap_pitch 0.34

    # Widest contact pitch in um, so that no tap diffusion lies more than 6 um from a contact (LU.d1)
    variable widest_tap_pitch 12
}

# Take plain decimals only, because Tcl also reads 0x10 and " 5" as numbers and the
# schematic would pass them on to SPICE as written
proc ::lubra::IsNumber {value} {
    expr {[regexp {^-?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value] && ![catch {expr {round($value)}}]}
}

proc ::lubra::validate {generator parameters} {
    variable minimum
    variable tap
    variable generators
    variable densest_tap_pitch
    variable widest_tap_pitch

    if {![dict exists $generators $generator]} {
        Refuse "generator [Show $generator] is not known"
    }
    if {![string is list $parameters] || [llength $parameters] % 2} {
        Refuse "dict [Show $parameters] for $generator has odd length or is a broken list"
    }

    # Check keys
    set keys [dict get $generators $generator keys]
    set required [dict get $generators $generator required]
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

    if {$generator eq "guard_ring"} {
        set result [ValidateRing $parameters]
    } else {
        set result [ValidateUnits $generator $parameters]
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
        if {$pitch * 1000.0 > $widest_tap_pitch * 1000.0 + 1e-6} {
            Refuse "tap_pitch $pitch is above $widest_tap_pitch um, which leaves tap diffusion more than 6 um from a contact (LU.d1)"
        }
    }

    return $result
}

# Check the device, sizes, ring and pattern of a generator of unit devices
proc ::lubra::ValidateUnits {generator parameters} {
    variable minimum
    variable maximum
    variable tap
    variable generators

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
    set keys [dict get $generators $generator keys]
    foreach {key value} [list fingers 1 dummies 1 ring [dict get $tap $device]] {
        if {$key in $keys && ![dict exists $result $key]} {
            dict set result $key $value
        }
    }
    foreach key {w l fingers} {
        if {"cascode_$key" in $keys && ![dict exists $result cascode_$key]} {
            dict set result cascode_$key [dict get $result $key]
        }
    }
    if {"sources" in $keys && ![dict exists $result sources]} {
        dict set result sources common
    }

    # Check counts
    foreach key {fingers cascode_fingers} {
        if {[dict exists $result $key] && ![regexp {^[1-9][0-9]*$} [dict get $result $key]]} {
            Refuse "$key [Show [dict get $result $key]] is not a positive integer"
        }
    }
    set dummies [dict get $result dummies]
    if {![regexp {^(0|[1-9][0-9]*)$} $dummies]} {
        Refuse "dummies [Show $dummies] is not a non-negative integer"
    }
    if {$dummies == 0} {
        Refuse "dummies 0 leaves the rows without the dummy unit that must end each of them"
    }

    # Check sizes against the kit minimum and the 10 nm step of the kit's generator
    set sizes {w l}
    if {[dict exists $result cascode_w]} {
        lappend sizes cascode_w cascode_l
    }
    foreach key $sizes {
        set value [dict get $result $key]
        if {![IsNumber $value]} {
            Refuse "$key [Show $value] is not a number"
        }
    }
    foreach key $sizes {
        set value [dict get $result $key]
        set side [string range $key end end]
        set least [dict get $minimum $device $side]
        set count_key [expr {$key eq "w" ? "fingers" : "cascode_fingers"}]
        if {$side eq "w" && [dict exists $result $count_key]} {
            set count [dict get $result $count_key]
            set size [expr {$value * 1000.0 / $count}]
            set text "$key $value with $count_key $count gives [format %.6g [expr {$size / 1000.0}]] um per finger,"
        } else {
            set size [expr {$value * 1000.0}]
            set text "$key $value is"
        }
        CheckSize $size $least $text "the $device minimum" 10
        if {[dict exists $maximum $device $side] && $size > [dict get $maximum $device $side] * 1000.0 + 1e-6} {
            Refuse "$text above the $device maximum of [dict get $maximum $device $side] um"
        }
    }

    # Check the source kind
    if {[dict exists $result sources] && [dict get $result sources] ni {common split}} {
        Refuse "sources [Show [dict get $result sources]] is not one of common split"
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
    foreach letter [dict get $generators $generator needed] {
        if {[pattern::count $rows $letter] == 0} {
            Refuse "pattern $pattern has no $letter unit, which $generator needs"
        }
    }
    if {$generator eq "cascode_mirror" && [pattern::count $rows D] > 0 && [pattern::count $rows C] == 0} {
        Refuse "pattern $pattern has D units for iout3 and no C unit for iout2, which D follows"
    }
    if {$generator eq "cmim_array"} {
        CheckBits $pattern $rows
    }
    if {"join" in $keys} {
        set result [CheckJoin $result $rows]
    }

    # Require matched letters to share a centroid
    set matched [lmap letter [dict get $generators $generator matched] {
        expr {[pattern::count $rows $letter] > 0 ? $letter : [continue]}
    }]
    if {[dict exists $generators $generator centre] && [dict get $generators $generator centre]} {
        # Hold every letter to the centre of the whole array
        set x0 [expr {([llength [lindex $rows 0]] - 1) / 2.0}]
        set y0 [expr {([llength $rows] - 1) / 2.0}]
        foreach letter $matched {
            lassign [pattern::centroid $rows $letter] x y
            if {abs($x - $x0) > 1e-9 || abs($y - $y0) > 1e-9} {
                Refuse "pattern $pattern puts the centroid of $letter [format %g [expr {$x - $x0}]] columns and [format %g [expr {$y - $y0}]] rows away from the centre of the array"
            }
        }
        return $result
    }
    lassign [pattern::centroid $rows [lindex $matched 0]] x0 y0
    foreach letter [lrange $matched 1 end] {
        lassign [pattern::centroid $rows $letter] x y
        if {abs($x - $x0) > 1e-9 || abs($y - $y0) > 1e-9} {
            Refuse "pattern $pattern puts the centroid of $letter [format %g [expr {$x - $x0}]] columns and [format %g [expr {$y - $y0}]] rows away from that of [lindex $matched 0]"
        }
    }
    return $result
}

# Refuse a capacitor array whose bits are not binary or leave a lower bit out
proc ::lubra::CheckBits {pattern rows} {
    variable bits
    set missing ""
    dict for {letter bit} $bits {
        set count [pattern::count $rows $letter]
        if {$count == 0} {
            if {$missing eq ""} {
                set missing $letter
            }
            continue
        }
        if {$missing ne ""} {
            Refuse "pattern $pattern has $letter units for bit $bit and no $missing unit for bit [dict get $bits $missing], which every higher bit needs"
        }
        set binary [expr {1 << $bit}]
        if {$count != $binary} {
            Refuse "pattern $pattern has $count $letter units for bit $bit, which takes $binary"
        }
    }
}

# Check how the segments of each letter are joined, series by default
proc ::lubra::CheckJoin {result rows} {
    variable generators
    set segments [dict get $generators rppd_array letters]
    set join [expr {[dict exists $result join] ? [dict get $result join] : {}}]
    if {![string is list $join] || [llength $join] % 2} {
        Refuse "join [Show $join] is not a list of letters and joins"
    }
    set letters [lsort -unique [concat {*}$rows]]
    set seen {}
    foreach {letter kind} $join {
        if {$letter ni $segments} {
            Refuse "join [Show $join] names [Show $letter], which is not a segment letter [join $segments { or }]"
        }
        if {$letter in $seen} {
            Refuse "join [Show $join] names $letter twice"
        }
        lappend seen $letter
        if {$letter ni $letters} {
            Refuse "join [Show $join] names $letter, which the pattern has no segment of"
        }
        if {$kind ni {series parallel}} {
            Refuse "join [Show $join] gives $letter the join [Show $kind], which is not one of series parallel"
        }
    }
    set full {}
    foreach letter $letters {
        lappend full $letter [expr {[dict exists $join $letter] ? [dict get $join $letter] : "series"}]
    }
    dict set result join $full
    return $result
}

# Check the kind and inner size of a guard ring
proc ::lubra::ValidateRing {parameters} {
    variable ring_inner_minimum

    set result $parameters
    set ring [dict get $result ring]
    if {$ring eq "none"} {
        Refuse "ring none asks guard_ring for no ring, which takes ptap or ntap"
    }
    if {$ring ni {ptap ntap}} {
        Refuse "ring [Show $ring] is not one of ptap ntap"
    }
    foreach key {inner_w inner_h} {
        set value [dict get $result $key]
        if {![IsNumber $value]} {
            Refuse "$key [Show $value] is not a number"
        }
        CheckSize [expr {$value * 1000.0}] $ring_inner_minimum "$key $value is" "the guard_ring minimum"
    }
    return $result
}

# Refuse a size in nm below its least value in um, off the 5 nm grid or off its step
proc ::lubra::CheckSize {size least text bound {step 5}} {
    if {$size < $least * 1000.0 - 1e-6} {
        Refuse "$text below $bound of $least um"
    }
    if {abs($size / 5.0 - round($size / 5.0)) > 1e-6} {
        Refuse "$text off the 5 nm grid"
    }
    if {abs($size / $step - round($size / $step)) > 1e-6} {
        Refuse "$text not a multiple of $step nm, which the kit's generator needs, because it draws each half from the device's centre and rounds it up onto the 5 nm grid"
    }
}

# Ports of a checked case, in the order of its layout and symbol
proc ::lubra::Ports {generator case} {
    variable outputs
    variable bits
    switch -- $generator {
        cascode_mirror {
            set rows [pattern::rows [dict get $case pattern]]
            set ports iin
            dict for {port letter} $outputs {
                if {[pattern::count $rows $letter] > 0} {
                    lappend ports $port
                }
            }
            lappend ports vcas body
        }
        pair {
            set sources [expr {[dict get $case sources] eq "split" ? {sa sb} : {s}}]
            set ports [list da db ga gb {*}$sources body]
        }
        cmim_array {
            set rows [pattern::rows [dict get $case pattern]]
            set ports top
            dict for {letter bit} $bits {
                if {[pattern::count $rows $letter] > 0} {
                    lappend ports b$bit
                }
            }
            lappend ports body
        }
        rppd_array {
            set rows [pattern::rows [dict get $case pattern]]
            set ports {a1 a2}
            if {[pattern::count $rows B] > 0} {
                lappend ports b1 b2
            }
            lappend ports body
        }
        guard_ring {
            set ports body
        }
        default {
            Refuse "generator [Show $generator] is not known"
        }
    }
    return $ports
}
