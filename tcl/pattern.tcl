# Unit placement patterns

namespace eval ::lubra::pattern {}

proc ::lubra::pattern::rows {pattern} {
    set shown [lubra::Show $pattern]
    if {$pattern eq ""} {
        lubra::Refuse "pattern $shown is empty"
    }

    # Split into rows of letters
    set rows {}
    foreach text [split $pattern /] {
        if {$text eq ""} {
            lubra::Refuse "pattern $shown has an empty row"
        }
        if {![regexp {^[A-Z]+$} $text]} {
            lubra::Refuse "pattern $shown has a character other than A to Z in row [lubra::Show $text]"
        }
        lappend rows [split $text ""]
    }

    # Require equal rows
    set width [llength [lindex $rows 0]]
    foreach row $rows {
        if {[llength $row] != $width} {
            lubra::Refuse "pattern $shown has rows of unequal length"
        }
    }
    return $rows
}

proc ::lubra::pattern::count {rows letter} {
    llength [lsearch -all -exact [concat {*}$rows] $letter]
}

proc ::lubra::pattern::centroid {rows letter {pitchx 1.0} {pitchy 1.0}} {
    set sumx 0
    set sumy 0
    set units 0
    set y 0
    foreach row $rows {
        set x 0
        foreach item $row {
            if {$item eq $letter} {
                incr sumx $x
                incr sumy $y
                incr units
            }
            incr x
        }
        incr y
    }
    if {$units == 0} {
        set pattern [join [lmap row $rows {join $row ""}] /]
        lubra::Refuse "pattern [lubra::Show $pattern] has no unit of letter [lubra::Show $letter]"
    }
    list [expr {double($sumx) / $units * $pitchx}] [expr {double($sumy) / $units * $pitchy}]
}
