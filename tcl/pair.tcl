# Matched pair layout

namespace eval lubra::pair {}

# Draw a pair case: one row of units for each pattern row, both gates above it
proc lubra::pair::build {case} {
    set rows [lubra::pattern::rows [dict get $case pattern]]
    set ports [lubra::Ports pair $case]
    puts "build: [dict get $case name] (pair, [dict get $case device], [dict get $case sources] sources, pattern [dict get $case pattern])"

    # Name the nets of each letter
    if {[dict get $case sources] eq "split"} {
        set sources {sa sb}
    } else {
        set sources {s s}
    }
    set nets [dict create A [list [lindex $sources 0] da ga] B [list [lindex $sources 1] db gb]]
    set source_tracks [lsort -unique $sources]

    # List the rows
    set dummies [lrepeat [dict get $case dummies] dummy]
    set layout {}
    foreach row $rows {
        lappend layout [dict create kind pair letters [concat $dummies $row $dummies] \
            below [list body {*}$source_tracks da db] gates {ga gb} nets $nets]
    }

    set kinds [dict create pair [list [dict get $case w] [dict get $case l] [dict get $case fingers]]]
    lubra::mirror::assemble $case $kinds $layout [list {*}$source_tracks da db ga gb] $ports
}
