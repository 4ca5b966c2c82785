# Schematic wrapper and export tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {body pass skip error} {*}$argv
set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
lappend auto_path [file join $root tcl]
package require lubra

set directory [makeDirectory schematic_files]
set ports {iin iout vcas body}

# Write a text file and return its path
proc write_file {name text} {
    set path [file join $::directory $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Read a file as a list of lines
proc file_lines {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    split [string trimright $text \n] \n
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

# List what is left in the test folder under a name pattern
proc leftovers {pattern} {
    lsort [glob -nocomplain -tails -directory $::directory $pattern .$pattern]
}

# Write a wrapper and export it, then return the netlist lines
proc exported {cell device args} {
    set schematic [file join $::directory $cell.sch]
    set netlist [file join $::directory $cell.spice]
    lubra::schematic::wrapper $schematic $cell $device {*}$args
    lubra::schematic::export $schematic $netlist $cell
    file_lines $netlist
}

# Hand-drawn cells
foreach {number kind device} {1.1 n sg13_hv_nmos 1.2 p sg13_hv_pmos} {
    test schematic-$number "cascode_mirror_$kind symbol has the ports in order and quoted defaults" {
        set lines [file_lines [file join $root cells cascode_mirror_$kind.sym]]
        list [lmap line $lines {
            if {![regexp {^B 5 .*\{name=(\S+) dir=\S+\}$} $line -> name]} continue
            set name
        }] [lsearch -inline -glob $lines template=*]
    } [list $ports {template="name=x1 W='10' L='2' NF='2' MA='2' MB='2'"}]

    test schematic-[string map {1. 2.} $number] "cascode_mirror_$kind schematic uses the kit symbol with parameters" {
        set lines [file_lines [file join $root cells cascode_mirror_$kind.sch]]
        set text [join $lines \n]
        set devices {}
        foreach {- name body} [regexp -all -inline "C \\{sg13g2_pr/$device.sym\\} \[^\{\]*\\{name=(\\S+)\n(\[^\}\]*)\\}" $text] {
            lappend devices $name [lsort [split [string trim $body] \n]]
        }
        lsort -stride 2 $devices
    } [list \
        MA [list l='L*1u' m='MA' model=$device ng='NF' spiceprefix=X w='W*1u'] \
        MB [list l='L*1u' m='MB' model=$device ng='NF' spiceprefix=X w='W*1u'] \
        MCA [list l='L*1u' m='MA' model=$device ng='NF' spiceprefix=X w='W*1u'] \
        MCB [list l='L*1u' m='MB' model=$device ng='NF' spiceprefix=X w='W*1u']]
}

# Wrapper content
test schematic-3.1 {NMOS wrapper places the NMOS mirror with the parameters} {
    set path [lubra::schematic::wrapper [file join $directory w_n.sch] w_n sg13_hv_nmos 10 2 2 1 4]
    lsearch -inline -all -glob [file_lines $path] "C \{cascode_mirror_*"
} {{C {cascode_mirror_n.sym} 0 0 0 0 {name=x1 W=10 L=2 NF=2 MA=1 MB=4}}}
test schematic-3.2 {PMOS wrapper places the PMOS mirror with the parameters} {
    set path [lubra::schematic::wrapper [file join $directory w_p.sch] w_p sg13_hv_pmos 20 0.45 4 3 1]
    lsearch -inline -all -glob [file_lines $path] "C \{cascode_mirror_*"
} {{C {cascode_mirror_p.sym} 0 0 0 0 {name=x1 W=20 L=0.45 NF=4 MA=3 MB=1}}}
test schematic-3.3 {wrapper pins in port order and numbered} {
    set path [lubra::schematic::wrapper [file join $directory w_n.sch] w_n sg13_hv_nmos 10 2 2 1 4]
    lmap line [file_lines $path] {
        if {![regexp {^C \{devices/(\w+)\.sym\} .*lab=(\w+) sim_pinnumber=(\d+)\}$} $line -> type port number]} continue
        list $number $port $type
    }
} {{1 iin ipin} {2 iout iopin} {3 vcas ipin} {4 body iopin}}
test schematic-3.4 {smallest accepted values} {
    set path [lubra::schematic::wrapper [file join $directory w_small.sch] w_small sg13_hv_nmos 0.001 .5 1 1 1]
    lsearch -inline -all -glob [file_lines $path] "C \{cascode_mirror_*"
} {{C {cascode_mirror_n.sym} 0 0 0 0 {name=x1 W=0.001 L=.5 NF=1 MA=1 MB=1}}}

# Wrapper refusals
set cases {
    4.1  {w_bad nokit 10 2 2 1 4}                 {device nokit has no cascode mirror schematic}
    4.2  {w_bad sg13_hv_nmos 0 2 2 1 4}           {W 0 is not a positive number}
    4.3  {w_bad sg13_hv_nmos 0.0 2 2 1 4}         {W 0.0 is not a positive number}
    4.4  {w_bad sg13_hv_nmos -1 2 2 1 4}          {W -1 is not a positive number}
    4.5  {w_bad sg13_hv_nmos 10um 2 2 1 4}        {W 10um is not a positive number}
    4.6  {w_bad sg13_hv_nmos 0x10 2 2 1 4}        {W 0x10 is not a positive number}
    4.7  {w_bad sg13_hv_nmos {} 2 2 1 4}          {W "" is not a positive number}
    4.8  {w_bad sg13_hv_nmos 10 0 2 1 4}          {L 0 is not a positive number}
    4.9  {w_bad sg13_hv_nmos 10 2 0 1 4}          {NF 0 is not a positive integer}
    4.10 {w_bad sg13_hv_nmos 10 2 1.5 1 4}        {NF 1.5 is not a positive integer}
    4.11 {w_bad sg13_hv_nmos 10 2 2 0 4}          {MA 0 is not a positive integer}
    4.12 {w_bad sg13_hv_nmos 10 2 2 1 -4}         {MB -4 is not a positive integer}
    4.13 {w_bad sg13_hv_nmos 10 2 2 01 4}         {MA 01 is not a positive integer}
    4.14 {{w bad} sg13_hv_nmos 10 2 2 1 4}        {cell name "w bad" is not a plain name}
    4.15 {cascode_mirror_p sg13_hv_nmos 10 2 2 1 4} {cell name cascode_mirror_p is the name of a cascode mirror schematic}
}
foreach {number arguments message} $cases {
    test schematic-$number "wrapper refuses [lrange $arguments 0 end]" {
        set path [file join $directory w_bad.sch]
        file delete $path
        list [refusal {lubra::schematic::wrapper $path {*}$arguments}] [file exists $path]
    } [list [list {LUBRA REFUSED} "lubra: $message"] 0]
}

# Export
test schematic-5.1 {NMOS export starts with the cell and contains the mirror} {
    set lines [exported x_n sg13_hv_nmos 10 2 2 1 4]
    list [lsearch -inline -all -regexp $lines {^\.subckt }] \
        [lsearch -inline -all -glob $lines x1*] \
        [lsearch -inline -all -glob $lines XM*]
} {{{.subckt x_n iin iout vcas body} {.subckt cascode_mirror_n iin iout vcas body  W='10' L='2' NF='2' MA='2' MB='2'}} {{x1 iin iout vcas body cascode_mirror_n W=10 L=2 NF=2 MA=1 MB=4}} {{XMCA iin vcas na body sg13_hv_nmos w='W*1u' l='L*1u' ng='NF' m='MA'} {XMA na iin body body sg13_hv_nmos w='W*1u' l='L*1u' ng='NF' m='MA'} {XMCB iout vcas nb body sg13_hv_nmos w='W*1u' l='L*1u' ng='NF' m='MB'} {XMB nb iin body body sg13_hv_nmos w='W*1u' l='L*1u' ng='NF' m='MB'}}}
test schematic-5.2 {PMOS export uses PMOS devices} {
    set lines [exported x_p sg13_hv_pmos 20 2 2 2 2]
    list [lindex [lsearch -inline -all -regexp $lines {^\.subckt }] 0] \
        [lsearch -inline -all -glob $lines x1*] \
        [llength [lsearch -all -regexp $lines {^XM\S+ \S+ \S+ \S+ body sg13_hv_pmos }]]
} {{.subckt x_p iin iout vcas body} {{x1 iin iout vcas body cascode_mirror_p W=20 L=2 NF=2 MA=2 MB=2}} 4}
test schematic-5.3 {export leaves no scratch folder} {
    exported x_n sg13_hv_nmos 10 2 2 1 4
    leftovers *.export.*
} {}
test schematic-5.4 {export works with another kit named in PDK and restores it} {
    set saved [expr {[info exists env(PDK)] ? [list $env(PDK)] : {}}]
    set env(PDK) nokit
    try {
        set lines [exported x_k sg13_hv_nmos 10 2 2 1 4]
        list [lindex $lines 1] $env(PDK)
    } finally {
        if {[llength $saved]} {set env(PDK) [lindex $saved 0]} else {unset env(PDK)}
    }
} {{.subckt x_k iin iout vcas body} nokit}
test schematic-5.5 {export creates HOME/.xschem} {
    set saved $env(HOME)
    set env(HOME) [makeDirectory schematic_home]
    try {
        exported x_h sg13_hv_nmos 10 2 2 1 4
        file isdirectory [file join $env(HOME) .xschem]
    } finally {
        set env(HOME) $saved
        removeDirectory schematic_home
    }
} 1

# Export refusals
test schematic-6.1 {export refuses a netlist without its .subckt line and leaves nothing} {
    set schematic [lubra::schematic::wrapper [file join $directory y_n.sch] y_n sg13_hv_nmos 10 2 2 1 4]
    set netlist [file join $directory other.spice]
    list [refusal {lubra::schematic::export $schematic $netlist other}] \
        [file exists $netlist] [leftovers *.export.*]
} [list [list {LUBRA REFUSED} "lubra: xschem output for [file join $directory y_n.sch] has no .subckt other line"] 0 {}]
test schematic-6.2 {failed export removes an older netlist} {
    set schematic [lubra::schematic::wrapper [file join $directory y_n.sch] y_n sg13_hv_nmos 10 2 2 1 4]
    set netlist [write_file other.spice ".subckt other iin iout vcas body\n.ends\n"]
    catch {lubra::schematic::export $schematic $netlist other}
    file exists $netlist
} 0
test schematic-6.3 {the check refuses a copy of an export with the .subckt line removed} {
    set lines [exported x_c sg13_hv_nmos 10 2 2 1 4]
    set copy [write_file x_c_copy.spice [join [lsearch -all -inline -not -glob $lines {.subckt x_c *}] \n]]
    refusal {lubra::netlist::require_subckt $copy x_c}
} [list {LUBRA REFUSED} "lubra: netlist [file join $directory x_c_copy.spice] has no .subckt x_c line"]
test schematic-6.4 {missing schematic} {
    set netlist [file join $directory absent.spice]
    list [refusal {lubra::schematic::export [file join $directory absent.sch] $netlist absent}] [file exists $netlist]
} [list [list {LUBRA REFUSED} "lubra: schematic [file join $directory absent.sch] cannot be read"] 0]
test schematic-6.5 {garbled schematic} {
    set schematic [write_file garbled.sch "this is not\nC \{\{\{ a schematic\n"]
    set netlist [file join $directory garbled.spice]
    list [refusal {lubra::schematic::export $schematic $netlist garbled}] [file exists $netlist] [leftovers *.export.*]
} [list [list {LUBRA REFUSED} "lubra: xschem output for [file join $directory garbled.sch] has an empty subcircuit garbled"] 0 {}]
test schematic-6.6 {wrapper naming a symbol that is not there} {
    set schematic [file join $directory lost.sch]
    lubra::schematic::wrapper $schematic lost sg13_hv_nmos 10 2 2 1 4
    set text [string map {cascode_mirror_n.sym cascode_mirror_x.sym} [join [file_lines $schematic] \n]]
    write_file lost.sch $text\n
    set netlist [file join $directory lost.spice]
    list [refusal {lubra::schematic::export $schematic $netlist lost}] [file exists $netlist]
} [list [list {LUBRA REFUSED} "lubra: xschem output for [file join $directory lost.sch] names a missing symbol: x1 -  cascode_mirror_x  IS MISSING !!!!"] 0]

test schematic-6.7 {export refuses a cell name that is not plain} {
    set schematic [lubra::schematic::wrapper [file join $directory y_n.sch] y_n sg13_hv_nmos 10 2 2 1 4]
    refusal {lubra::schematic::export $schematic [file join $directory y.spice] "y n"}
} [list {LUBRA REFUSED} {lubra: cell name "y n" is not a plain name}]
test schematic-6.8 {export refuses a folder as target and keeps it} {
    set schematic [lubra::schematic::wrapper [file join $directory y_n.sch] y_n sg13_hv_nmos 10 2 2 1 4]
    set target [makeDirectory target $directory]
    makeFile keep keep.txt $target
    list [refusal {lubra::schematic::export $schematic $target y_n}] [file exists [file join $target keep.txt]]
} [list [list {LUBRA REFUSED} "lubra: netlist target [file join $directory target] is a folder"] 1]

# Driver script
test schematic-7.1 {driver writes the wrapper and the netlist of a case} {
    set case [write_file mirror_t.tcl "cascode_mirror {\n    name mirror_t\n    device sg13_hv_nmos\n    w 10\n    l 2\n    fingers 2\n    pattern BBABB\n}\n"]
    set build [file join $directory build]
    exec [info nameofexecutable] [file join $root tcl netlist_cell.tcl] $case $build
    list [lsearch -inline -glob [file_lines [file join $build xschem mirror_t.sch]] "C \{cascode_mirror_*"] \
        [lindex [file_lines [file join $build netlist mirror_t.spice]] 1]
} {{C {cascode_mirror_n.sym} 0 0 0 0 {name=x1 W=10 L=2 NF=2 MA=1 MB=4}} {.subckt mirror_t iin iout vcas body}}
test schematic-7.2 {driver refuses a bad case with one line and writes nothing} {
    set case [write_file mirror_u.tcl "cascode_mirror {\n    name mirror_u\n    device nokit\n    w 10\n    l 2\n    pattern ABBA\n}\n"]
    set build [file join $directory build]
    set code [catch {exec [info nameofexecutable] [file join $root tcl netlist_cell.tcl] $case $build} message]
    list $code [llength [split [string trim $message] \n]] [string match "lubra: *nokit*" $message] \
        [file exists [file join $build xschem mirror_u.sch]] [file exists [file join $build netlist mirror_u.spice]]
} {1 1 1 0 0}
test schematic-7.3 {driver refuses a missing case file} {
    set code [catch {exec [info nameofexecutable] [file join $root tcl netlist_cell.tcl] [file join $directory absent.tcl] [file join $directory build]} message]
    list $code [string match "lubra: *" $message]
} {1 1}

# Guard ring wrapper
test schematic-8.1 {ring wrapper places the ring of its kind with a body pin} {
    set lines [file_lines [lubra::schematic::ring_wrapper [file join $directory r_p.sch] r_p ptap]]
    list [lsearch -inline -glob $lines "C \{guard_ring_*"] [lsearch -inline -glob $lines "*lab=body sim*"]
} {{C {guard_ring_p.sym} 0 0 0 0 {name=x1}} {C {devices/iopin.sym} 0 140 1 0 {name=p1 lab=body sim_pinnumber=1}}}
set cases {
    8.2 {r_x none} {lubra: ring none has no guard ring schematic}
    8.3 {r_x PTAP} {lubra: ring PTAP has no guard ring schematic}
    8.4 {{r x} ptap} {lubra: cell name "r x" is not a plain name}
    8.5 {guard_ring_n ntap} {lubra: cell name guard_ring_n is the name of a guard ring schematic}
}
foreach {number arguments expected} $cases {
    test schematic-$number "ring wrapper refuses $arguments" {
        set path [file join $directory refused_ring.sch]
        file delete $path
        list [refusal {lubra::schematic::ring_wrapper $path {*}$arguments}] [file exists $path]
    } [list [list {LUBRA REFUSED} $expected] 0]
}
foreach {number kind tap} {8.6 ptap ptap1 8.7 ntap ntap1} {
    test schematic-$number "$kind ring export ties body through the kit's $tap" {
        set schematic [lubra::schematic::ring_wrapper [file join $directory r_$kind.sch] r_$kind $kind]
        set netlist [lubra::schematic::export $schematic [file join $directory r_$kind.spice] r_$kind]
        set lines [file_lines $netlist]
        list [lindex $lines 1] [regexp -inline "XR1 body \\S+ $tap " [join $lines \n]]
    } [list ".subckt r_$kind body" [list "XR1 body [expr {$kind eq "ptap" ? "sub" : "well"}] $tap "]]
}
test schematic-8.8 {driver writes the netlist of a ring case} {
    set case [write_file ring_t.tcl "guard_ring {\n    name ring_t\n    ring ntap\n    inner_w 3\n    inner_h 2\n}\n"]
    set build [file join $directory build]
    exec [info nameofexecutable] [file join $root tcl netlist_cell.tcl] $case $build
    lindex [file_lines [file join $build netlist ring_t.spice]] 1
} {.subckt ring_t body}

removeDirectory schematic_files
cleanupTests
