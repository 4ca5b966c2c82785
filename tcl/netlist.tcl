# Netlist checks

namespace eval ::lubra::netlist {}

proc ::lubra::netlist::require_subckt {path cell} {
    set text [lubra::ReadFile $path netlist]

    # Match the keyword in any case and the cell name exactly
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name] && $name eq $cell} {
            return
        }
    }
    lubra::Refuse "netlist [lubra::Show $path] has no .subckt $cell line"
}

# Read the MOS devices and ports of one subcircuit, with sizes in um
proc ::lubra::netlist::devices {path cell} {
    set shown [lubra::Show $path]
    set text [lubra::ReadFile $path netlist]

    # Join continuation lines and keep the line number of each statement
    set statements {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {$statements eq {}} {
                lubra::Refuse "netlist $shown line $number continues no statement"
            }
            lset statements end 1 "[lindex $statements end 1] [string range $line 1 end]"
            continue
        }
        lappend statements [list $number $line]
    }

    set ports {}
    set devices [dict create]
    set state before
    foreach statement $statements {
        lassign $statement number line
        if {![string is list $line]} {
            lubra::Refuse "netlist $shown line $number is not a list of words"
        }
        set words $line
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {$state eq "inside"} {
                lubra::Refuse "netlist $shown line $number opens a subcircuit inside $cell"
            }
            if {[lindex $words 1] eq $cell} {
                if {$state eq "done"} {
                    lubra::Refuse "netlist $shown line $number defines $cell a second time"
                }
                set state inside
                set ports [lrange $words 2 end]
                if {$ports eq {} || [llength [lsort -unique $ports]] != [llength $ports]} {
                    lubra::Refuse "netlist $shown line $number gives $cell no ports or a port twice"
                }
            }
            continue
        }
        if {$state ne "inside"} {
            continue
        }
        if {$keyword eq ".ends"} {
            set state done
            continue
        }
        if {[string index $keyword 0] ne "x"} {
            lubra::Refuse "netlist $shown line $number holds [lubra::Show [lindex $words 0]], which device rows cannot draw"
        }
        set name [lindex $words 0]
        set model [lindex $words 5]
        if {$model ni {sg13_hv_nmos sg13_hv_pmos}} {
            lubra::Refuse "netlist $shown line $number: device $name is [lubra::Show $model], not sg13_hv_nmos or sg13_hv_pmos"
        }
        if {[dict exists $devices $name]} {
            lubra::Refuse "netlist $shown line $number gives device $name a second time"
        }
        set device [dict create model $model pins [dict create \
            d [lindex $words 1] g [lindex $words 2] s [lindex $words 3] b [lindex $words 4]] ng 1 m 1]
        foreach word [lrange $words 6 end] {
            if {![regexp {^(w|l|ng|m)=([0-9.]+(?:[eE][-+]?[0-9]+)?)(u?)$} [string tolower $word] -> key value unit]} {
                lubra::Refuse "netlist $shown line $number: device $name has parameter [lubra::Show $word], not w=, l= (in u), ng= or m="
            }
            if {![lubra::IsNumber $value] || $value <= 0} {
                lubra::Refuse "netlist $shown line $number: device $name has parameter [lubra::Show $word], not a positive number"
            }
            if {($key in {w l}) != ($unit eq "u")} {
                lubra::Refuse "netlist $shown line $number: device $name has parameter [lubra::Show $word], but w and l take u and ng and m none"
            }
            if {$key in {ng m} && $value != int($value)} {
                lubra::Refuse "netlist $shown line $number: device $name has $key=$value, not a whole number"
            }
            dict set device $key $value
        }
        foreach key {w l} {
            if {![dict exists $device $key]} {
                lubra::Refuse "netlist $shown line $number: device $name has no $key="
            }
        }
        dict set devices $name $device
    }

    if {$state eq "before"} {
        lubra::Refuse "netlist $shown has no .subckt $cell line"
    }
    if {$state eq "inside"} {
        lubra::Refuse "netlist $shown has no .ends after .subckt $cell"
    }
    if {[dict size $devices] == 0} {
        lubra::Refuse "netlist $shown has no device in $cell"
    }
    return [dict create ports $ports devices $devices]
}
