# xschem symbol writer

namespace eval ::lubra::symbol {}

proc ::lubra::symbol::write {path cell ports} {
    if {[llength $ports] == 0} {
        lubra::Refuse "symbol $cell has no ports"
    }
    foreach port $ports {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $port]} {
            lubra::Refuse "symbol $cell has port [lubra::Show $port], which is not a plain net name"
        }
    }

    # Split the ports, first half on the left
    set count [expr {([llength $ports] + 1) / 2}]
    set left [lrange $ports 0 $count-1]
    set right [lrange $ports $count end]
    set half [expr {$count * 10 + 10}]

    # Write the header and the body
    set lines [list \
        "v {xschem version=3.4.8RC file_version=1.3}" \
        "G {}" \
        "K {type=subcircuit" \
        "format=\"@name @pinlist @symname\"" \
        "template=\"name=x1\"" \
        "}" \
        "V {}" \
        "S {}" \
        "E {}" \
        "B 4 -60 -$half 60 $half {fill=0}"]

    # Write one pin per port, with a lead and a label
    foreach side {-1 1} names [list $left $right] {
        set y [expr {-([llength $names] - 1) * 10}]
        foreach name $names {
            set inner [expr {60 * $side}]
            set outer [expr {90 * $side}]
            set pin [format "%g %g %g %g" [expr {$outer - 2.5}] [expr {$y - 2.5}] [expr {$outer + 2.5}] [expr {$y + 2.5}]]
            set label [expr {55 * $side}]
            set flip [expr {$side > 0}]
            lappend lines \
                "L 4 $outer $y $inner $y {}" \
                "B 5 $pin {name=$name dir=inout}" \
                "T {$name} $label [expr {$y - 6}] 0 $flip 0.2 0.2 {}"
            incr y 20
        }
    }

    # Write the names
    lappend lines \
        "T {@symname} -60 [expr {-$half - 25}] 0 0 0.2 0.2 {}" \
        "T {@name} -60 [expr {$half + 5}] 0 0 0.2 0.2 {}"

    set channel [open $path w]
    fconfigure $channel -translation lf
    puts -nonewline $channel [join $lines \n]\n
    close $channel
}
