# xschem symbol writer tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {body pass skip error} {*}$argv
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require lubra

set directory [makeDirectory symbol_files]
set ports {iin iout vcas body}

# Write a symbol and return its lines
proc symbol_lines {cell ports} {
    set path [file join $::directory $cell.sym]
    lubra::symbol::write $path $cell $ports
    split [string trimright [viewFile $path] \n] \n
}

# Return the errorcode and message of a refusal, after checking its form
proc refusal {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "accepted: $message"
    }
    if {[string first \n $message] >= 0} {
        return "message has a newline: $message"
    }
    list [dict get $options -errorcode] $message
}

# Content
test symbol-1.1 {header and subcircuit properties} {
    join [lrange [symbol_lines mirror_n $ports] 0 5] \n
} {v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}}
test symbol-1.2 {one inout pin per port, in port order} {
    lmap line [symbol_lines mirror_n $ports] {
        if {![regexp {^B 5 .*\{name=(\S+) dir=inout\}$} $line -> name]} continue
        set name
    }
} $ports
test symbol-1.3 {first half of the ports on the left, the rest on the right} {
    lmap line [symbol_lines mirror_n $ports] {
        if {![regexp {^B 5 (\S+) .*name=(\S+)} $line -> x name]} continue
        list $name [expr {$x < 0 ? "left" : "right"}]
    }
} {{iin left} {iout left} {vcas right} {body right}}
test symbol-1.4 {a box and the name texts} {
    set lines [symbol_lines mirror_n $ports]
    list [llength [lsearch -all -regexp $lines {^B 4 }]] \
        [llength [lsearch -all -glob $lines "T {@symname} *"]] \
        [llength [lsearch -all -glob $lines "T {@name} *"]]
} {1 1 1}
test symbol-1.5 {three ports, two on the left} {
    lmap line [symbol_lines odd {a b c}] {
        if {![regexp {^B 5 (\S+) .*name=(\S+)} $line -> x name]} continue
        list $name [expr {$x < 0 ? "left" : "right"}]
    }
} {{a left} {b left} {c right}}
test symbol-1.6 {one port} {
    llength [lsearch -all -regexp [symbol_lines single {body}] {^B 5 }]
} 1
test symbol-1.7 {the same input writes the same bytes} {
    set path [file join $directory a.sym]
    lubra::symbol::write $path mirror_n $ports
    set first [viewFile $path]
    lubra::symbol::write $path mirror_n $ports
    expr {$first eq [viewFile $path]}
} 1

# Bad ports
test symbol-2.1 {refuse no ports} {
    refusal {lubra::symbol::write [file join $directory none.sym] none {}}
} {{LUBRA REFUSED} {lubra: symbol none has no ports}}
test symbol-2.2 {refuse a port with a space} {
    refusal {lubra::symbol::write [file join $directory bad.sym] bad {iin {i out}}}
} {{LUBRA REFUSED} {lubra: symbol bad has port "i out", which is not a plain net name}}
test symbol-2.3 {refuse a port with a brace} {
    refusal {lubra::symbol::write [file join $directory bad.sym] bad {iin a\}}}
} [list {LUBRA REFUSED} "lubra: symbol bad has port a\}, which is not a plain net name"]

# Netlist an instance with xschem
test symbol-3.1 {xschem connects each pin to the net at its position} -setup {
    file mkdir [file join $env(HOME) .xschem]
    set path [file join $directory mirror_n.sym]
    lubra::symbol::write $path mirror_n $ports
    set lines [list "v {xschem version=3.4.8RC file_version=1.3}" "G {}" "K {}" "V {}" "S {}" "E {}" \
        "C {$path} 0 0 0 0 {name=x1}"]
    set number 0
    foreach line [split [viewFile $path] \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) .*name=(\S+)} $line -> x1 y1 x2 y2 name]} {
            lappend lines "C {lab_pin.sym} [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] 0 0 {name=p[incr number] lab=net_$name}"
        }
    }
    makeFile [join $lines \n] top.sch $directory
    set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
} -body {
    exec xschem -n -s -q -x --rcfile $rc --tcl {set undo_type memory} -o $directory [file join $directory top.sch] 2>@1
    lsearch -inline -regexp [split [viewFile [file join $directory top.spice]] \n] {^x1 }
} -result {x1 net_iin net_iout net_vcas net_body mirror_n}

removeDirectory symbol_files
cleanupTests
