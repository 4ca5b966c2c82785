# Schematic wrapper and export tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {body pass skip error} {*}$argv
set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
lappend auto_path [file join $root tcl]
package require lubra

set directory [makeDirectory schematic_files]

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

# Build a mirror or pair case from defaults and overrides
proc mirror_case {args} {
    dict merge {device sg13_hv_nmos w 10 l 2 fingers 2 cascode_w 10 cascode_l 2 cascode_fingers 2 pattern BBABB} $args
}
proc pair_case {args} {
    dict merge {device sg13_hv_nmos w 10 l 2 fingers 2 pattern ABBA sources common} $args
}

# Build a capacitor bank or resistor array case from defaults and overrides
proc cmim_case {args} {
    dict merge {device cap_cmim w 3 l 3 pattern UCB/CAC/BCU} $args
}
proc rppd_case {args} {
    dict merge {device rppd w 1 l 4 pattern ABBA} $args
}

# Write a wrapper and export it, then return the netlist lines
proc exported {cell generator case} {
    set schematic [file join $::directory $cell.sch]
    set netlist [file join $::directory $cell.spice]
    lubra::schematic::wrapper $schematic $cell $generator $case
    lubra::schematic::export $schematic $netlist $cell
    file_lines $netlist
}

# Return the placed cell of a wrapper
proc placed {path} {
    lsearch -inline -all -regexp [file_lines $path] {^C \{(cascode_mirror|pair|cmim_array|rppd_array)}
}

# Hand-drawn cells, their ports, and their devices with size, fingers and count
set cells {
    cascode_mirror_n  {iin iout vcas body}             {MA MB}
    cascode_mirror2_n {iin iout iout2 vcas body}       {MA MB MC}
    cascode_mirror3_n {iin iout iout2 iout3 vcas body} {MA MB MC MD}
    pair_n_common     {da db ga gb s body}             {MA MB}
    pair_n_split      {da db ga gb sa sb body}         {MA MB}
}
foreach {cell pins counts} $cells {
    lappend cells [string map {_n _p} $cell] $pins $counts
}
set number 0
foreach {cell pins counts} $cells {
    incr number
    set device [expr {[string match *_n* $cell] ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
    set defaults {W '10' L '2' NF '2'}
    set expected {}
    foreach count $counts {
        set letter [string index $count end]
        if {[string match cascode* $cell]} {
            lappend expected MC$letter [list l='LC*1u' m='$count' model=$device ng='NFC' spiceprefix=X w='WC*1u']
        }
        lappend expected $count [list l='L*1u' m='$count' model=$device ng='NF' spiceprefix=X w='W*1u']
    }
    if {[string match cascode* $cell]} {
        lappend defaults WC '10' LC '2' NFC '2'
    }
    foreach count $counts {
        lappend defaults $count '2'
    }
    set template "template=\"name=x1 [join [lmap {key value} $defaults {string cat $key = $value}]]\""

    test schematic-1.$number "$cell symbol has the ports in order and quoted defaults" {
        set lines [file_lines [file join $root cells $cell.sym]]
        list [lmap line $lines {
            if {![regexp {^B 5 .*\{name=(\S+) dir=\S+\}$} $line -> name]} continue
            set name
        }] [lsearch -inline -glob $lines template=*]
    } [list $pins $template]

    test schematic-2.$number "$cell schematic uses the kit symbol with parameters" {
        set text [join [file_lines [file join $root cells $cell.sch]] \n]
        set devices {}
        foreach {- name body} [regexp -all -inline "C \\{sg13g2_pr/$device.sym\\} \[^\{\]*\\{name=(\\S+)\n(\[^\}\]*)\\}" $text] {
            lappend devices $name [lsort [split [string trim $body] \n]]
        }
        lsort -stride 2 $devices
    } [lsort -stride 2 $expected]
}

# Wrapper content
test schematic-3.1 {NMOS wrapper places the NMOS mirror with the parameters} {
    placed [lubra::schematic::wrapper [file join $directory w_n.sch] w_n cascode_mirror [mirror_case cascode_l 0.5]]
} {{C {cascode_mirror_n.sym} 0 0 0 0 {name=x1 W=10 L=2 NF=2 WC=10 LC=0.5 NFC=2 MA=1 MB=4}}}
test schematic-3.2 {PMOS wrapper places the PMOS mirror with the parameters} {
    set case [mirror_case device sg13_hv_pmos w 20 l 0.45 fingers 4 cascode_fingers 1 pattern BAAAB]
    placed [lubra::schematic::wrapper [file join $directory w_p.sch] w_p cascode_mirror $case]
} {{C {cascode_mirror_p.sym} 0 0 0 0 {name=x1 W=20 L=0.45 NF=4 WC=10 LC=2 NFC=1 MA=3 MB=2}}}
test schematic-3.3 {wrapper pins in port order and numbered} {
    set path [lubra::schematic::wrapper [file join $directory w_n.sch] w_n cascode_mirror [mirror_case]]
    lmap line [file_lines $path] {
        if {![regexp {^C \{devices/(\w+)\.sym\} .*lab=(\w+) sim_pinnumber=(\d+)\}$} $line -> type port number]} continue
        list $number $port $type
    }
} {{1 iin ipin} {2 iout iopin} {3 vcas ipin} {4 body iopin}}
test schematic-3.4 {smallest accepted values, written as given} {
    set case [mirror_case w 0.3 l .45 fingers 1 cascode_w 3e-1 cascode_l 0.45 cascode_fingers 1 pattern ABBA]
    placed [lubra::schematic::wrapper [file join $directory w_small.sch] w_small cascode_mirror $case]
} {{C {cascode_mirror_n.sym} 0 0 0 0 {name=x1 W=0.3 L=.45 NF=1 WC=3e-1 LC=0.45 NFC=1 MA=2 MB=2}}}
test schematic-3.5 {outputs C and D pick the mirror with three outputs} {
    set case [mirror_case device sg13_hv_pmos pattern BCDA/ADCB]
    placed [lubra::schematic::wrapper [file join $directory w_3.sch] w_3 cascode_mirror $case]
} {{C {cascode_mirror3_p.sym} 0 0 0 0 {name=x1 W=10 L=2 NF=2 WC=10 LC=2 NFC=2 MA=2 MB=2 MC=2 MD=2}}}
test schematic-3.6 {split sources pick the split pair, with unequal counts} {
    set case [pair_case device sg13_hv_pmos w 8 l 0.5 pattern AABAAAABAA/AAAABBAAAA sources split]
    placed [lubra::schematic::wrapper [file join $directory w_pair.sch] w_pair pair $case]
} {{C {pair_p_split.sym} 0 0 0 0 {name=x1 W=8 L=0.5 NF=2 MA=16 MB=4}}}
test schematic-3.7 {pair pins in port order, gates as inputs, body above} {
    set path [lubra::schematic::wrapper [file join $directory w_pair.sch] w_pair pair [pair_case]]
    lmap line [file_lines $path] {
        if {![regexp {^C \{devices/(\w+)\.sym\} (\S+ \S+ \S+ \S+) .*lab=(\w+) sim_pinnumber=(\d+)\}$} $line -> type place port number]} continue
        list $number $port $type $place
    }
} {{1 da iopin {-140 -40 0 1}} {2 db iopin {140 -40 0 0}} {3 ga ipin {-140 0 0 0}} {4 gb ipin {140 0 0 1}} {5 s iopin {0 140 1 0}} {6 body iopin {0 -140 3 0}}}
test schematic-3.8 {wrapper of a validated case takes the cascode sizes it filled in} {
    set case [lubra::validate cascode_mirror {name w_v device sg13_hv_nmos w 10 l 1 fingers 2 cascode_l 0.5 pattern BCBAABCB}]
    placed [lubra::schematic::wrapper [file join $directory w_v.sch] w_v cascode_mirror $case]
} {{C {cascode_mirror2_n.sym} 0 0 0 0 {name=x1 W=10 L=1 NF=2 WC=10 LC=0.5 NFC=2 MA=2 MB=4 MC=2}}}
test schematic-3.9 {a case without cascode keys takes the mirror's sizes, as the layout does} {
    set case [dict remove [mirror_case l 1] cascode_w cascode_l cascode_fingers]
    placed [lubra::schematic::wrapper [file join $directory w_d.sch] w_d cascode_mirror $case]
} {{C {cascode_mirror_n.sym} 0 0 0 0 {name=x1 W=10 L=1 NF=2 WC=10 LC=1 NFC=2 MA=1 MB=4}}}

# Wrapper refusals
set cases {
    4.1  {w_bad cascode_mirror {device nokit}}            {device nokit is not a known device}
    4.2  {w_bad cascode_mirror {w 0}}                     {w 0 with fingers 2 gives 0 um per finger, below the sg13_hv_nmos minimum of 0.30 um}
    4.3  {w_bad cascode_mirror {w 0.0}}                   {w 0.0 with fingers 2 gives 0 um per finger, below the sg13_hv_nmos minimum of 0.30 um}
    4.4  {w_bad cascode_mirror {w -1}}                    {w -1 with fingers 2 gives -0.5 um per finger, below the sg13_hv_nmos minimum of 0.30 um}
    4.5  {w_bad cascode_mirror {w 10um}}                  {w 10um is not a number}
    4.6  {w_bad cascode_mirror {w 0x10}}                  {w 0x10 is not a number}
    4.7  {w_bad cascode_mirror {w {}}}                    {w "" is not a number}
    4.8  {w_bad cascode_mirror {l 0}}                     {l 0 is below the sg13_hv_nmos minimum of 0.45 um}
    4.9  {w_bad cascode_mirror {fingers 0}}               {fingers 0 is not a positive integer}
    4.10 {w_bad cascode_mirror {fingers 1.5}}             {fingers 1.5 is not a positive integer}
    4.11 {w_bad cascode_mirror {pattern BBB}}             {pattern BBB has no A unit, which cascode_mirror needs}
    4.12 {w_bad cascode_mirror {pattern AAC}}             {pattern AAC has no B unit, which cascode_mirror needs}
    4.13 {w_bad cascode_mirror {fingers 01}}              {fingers 01 is not a positive integer}
    4.14 {{w bad} cascode_mirror {}}                      {cell name "w bad" is not a plain name}
    4.15 {cascode_mirror_p cascode_mirror {}}             {cell name cascode_mirror_p is the name of a hand-drawn schematic}
    4.16 {pair_n_split pair {}}                           {cell name pair_n_split is the name of a hand-drawn schematic}
    4.17 {w_bad cascode_mirror {cascode_w 1,5}}           {cascode_w 1,5 is not a number}
    4.18 {w_bad cascode_mirror {cascode_l 0}}             {cascode_l 0 is below the sg13_hv_nmos minimum of 0.45 um}
    4.19 {w_bad cascode_mirror {cascode_fingers 2.0}}     {cascode_fingers 2.0 is not a positive integer}
    4.20 {w_bad cascode_mirror {pattern ABDB}}            {pattern ABDB has D units for iout3 and no C unit for iout2, which D follows}
    4.21 {w_bad cascode_mirror {pattern ABEB}}            {pattern ABEB has letter E, which has no role in cascode_mirror (letters A, B, C, D)}
    4.22 {w_bad pair {device nokit}}                      {device nokit is not a known device}
    4.23 {w_bad pair {device sg13_lv_nmos}}               {device sg13_lv_nmos is not a known device}
    4.24 {w_bad pair {sources both}}                      {sources both is not one of common split}
    4.25 {w_bad pair {pattern ABCA}}                      {pattern ABCA has letter C, which has no role in pair (letters A, B)}
    4.26 {w_bad pair {l 2u}}                              {l 2u is not a number}
    4.27 {w_bad guard_ring {}}                            {generator guard_ring is not one of cascode_mirror pair cmim_array rppd_array}
    4.28 {w_bad nokit {}}                                 {generator nokit is not one of cascode_mirror pair cmim_array rppd_array}
}
foreach {number arguments message} $cases {
    test schematic-$number "wrapper refuses [lrange $arguments 0 end]" {
        set path [file join $directory w_bad.sch]
        file delete $path
        lassign $arguments cell generator overrides
        set case [expr {$generator eq "pair" ? [pair_case {*}$overrides] : [mirror_case {*}$overrides]}]
        list [refusal {lubra::schematic::wrapper $path $cell $generator $case}] [file exists $path]
    } [list [list {LUBRA REFUSED} "lubra: $message"] 0]
}
test schematic-4.29 {wrapper refuses a case without a required key} {
    set path [file join $directory w_bad.sch]
    file delete $path
    set case [dict remove [mirror_case] l]
    list [refusal {lubra::schematic::wrapper $path w_bad cascode_mirror $case}] [file exists $path]
} [list [list {LUBRA REFUSED} "lubra: missing key l, no value given"] 0]
test schematic-4.31 {wrapper refuses a pattern whose centroids differ} {
    set path [file join $directory w_bad.sch]
    file delete $path
    list [refusal {lubra::schematic::wrapper $path w_bad pair [pair_case pattern AAB]}] [file exists $path]
} [list [list {LUBRA REFUSED} "lubra: pattern AAB puts the centroid of B 1.5 columns and 0 rows away from that of A"] 0]
test schematic-4.30 {wrapper refuses a case of odd length} {
    refusal {lubra::schematic::wrapper [file join $directory w_bad.sch] w_bad pair {device sg13_hv_nmos w}}
} [list {LUBRA REFUSED} {lubra: case "device sg13_hv_nmos w" for pair is not a dict}]

# Export
test schematic-5.1 {NMOS export starts with the cell and contains the mirror} {
    set lines [exported x_n cascode_mirror [mirror_case cascode_w 12 cascode_l 0.5 cascode_fingers 4]]
    list [lsearch -inline -all -regexp $lines {^\.subckt }] \
        [lsearch -inline -all -glob $lines x1*] \
        [lsearch -inline -all -glob $lines XM*]
} {{{.subckt x_n iin iout vcas body} {.subckt cascode_mirror_n iin iout vcas body  W='10' L='2' NF='2' WC='10' LC='2' NFC='2' MA='2' MB='2'}} {{x1 iin iout vcas body cascode_mirror_n W=10 L=2 NF=2 WC=12 LC=0.5 NFC=4 MA=1 MB=4}} {{XMCA iin vcas na body sg13_hv_nmos w='WC*1u' l='LC*1u' ng='NFC' m='MA'} {XMA na iin body body sg13_hv_nmos w='W*1u' l='L*1u' ng='NF' m='MA'} {XMCB iout vcas nb body sg13_hv_nmos w='WC*1u' l='LC*1u' ng='NFC' m='MB'} {XMB nb iin body body sg13_hv_nmos w='W*1u' l='L*1u' ng='NF' m='MB'}}}
test schematic-5.2 {PMOS export uses PMOS devices} {
    set lines [exported x_p cascode_mirror [mirror_case device sg13_hv_pmos w 20 pattern ABBA]]
    list [lindex [lsearch -inline -all -regexp $lines {^\.subckt }] 0] \
        [lsearch -inline -all -glob $lines x1*] \
        [llength [lsearch -all -regexp $lines {^XM\S+ \S+ \S+ \S+ body sg13_hv_pmos }]]
} {{.subckt x_p iin iout vcas body} {{x1 iin iout vcas body cascode_mirror_p W=20 L=2 NF=2 WC=10 LC=2 NFC=2 MA=2 MB=2}} 4}
test schematic-5.3 {export leaves no scratch folder} {
    exported x_n cascode_mirror [mirror_case]
    leftovers *.export.*
} {}
test schematic-5.4 {export works with another kit named in PDK and restores it} {
    set saved [expr {[info exists env(PDK)] ? [list $env(PDK)] : {}}]
    set env(PDK) nokit
    try {
        set lines [exported x_k cascode_mirror [mirror_case]]
        list [lindex $lines 1] $env(PDK)
    } finally {
        if {[llength $saved]} {set env(PDK) [lindex $saved 0]} else {unset env(PDK)}
    }
} {{.subckt x_k iin iout vcas body} nokit}
test schematic-5.5 {export creates HOME/.xschem} {
    set saved $env(HOME)
    set env(HOME) [makeDirectory schematic_home]
    try {
        exported x_h cascode_mirror [mirror_case]
        file isdirectory [file join $env(HOME) .xschem]
    } finally {
        set env(HOME) $saved
        removeDirectory schematic_home
    }
} 1

# Export refusals
test schematic-6.1 {export refuses a netlist without its .subckt line and leaves nothing} {
    set schematic [lubra::schematic::wrapper [file join $directory y_n.sch] y_n cascode_mirror [mirror_case]]
    set netlist [file join $directory other.spice]
    list [refusal {lubra::schematic::export $schematic $netlist other}] \
        [file exists $netlist] [leftovers *.export.*]
} [list [list {LUBRA REFUSED} "lubra: xschem output for [file join $directory y_n.sch] has no .subckt other line"] 0 {}]
test schematic-6.2 {failed export removes an older netlist} {
    set schematic [lubra::schematic::wrapper [file join $directory y_n.sch] y_n cascode_mirror [mirror_case]]
    set netlist [write_file other.spice ".subckt other iin iout vcas body\n.ends\n"]
    catch {lubra::schematic::export $schematic $netlist other}
    file exists $netlist
} 0
test schematic-6.3 {the check refuses a copy of an export with the .subckt line removed} {
    set lines [exported x_c cascode_mirror [mirror_case]]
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
    lubra::schematic::wrapper $schematic lost cascode_mirror [mirror_case]
    set text [string map {cascode_mirror_n.sym cascode_mirror_x.sym} [join [file_lines $schematic] \n]]
    write_file lost.sch $text\n
    set netlist [file join $directory lost.spice]
    list [refusal {lubra::schematic::export $schematic $netlist lost}] [file exists $netlist]
} [list [list {LUBRA REFUSED} "lubra: xschem output for [file join $directory lost.sch] names a missing symbol: x1 -  cascode_mirror_x  IS MISSING !!!!"] 0]

test schematic-6.7 {export refuses a cell name that is not plain} {
    set schematic [lubra::schematic::wrapper [file join $directory y_n.sch] y_n cascode_mirror [mirror_case]]
    refusal {lubra::schematic::export $schematic [file join $directory y.spice] "y n"}
} [list {LUBRA REFUSED} {lubra: cell name "y n" is not a plain name}]
test schematic-6.8 {export refuses a folder as target and keeps it} {
    set schematic [lubra::schematic::wrapper [file join $directory y_n.sch] y_n cascode_mirror [mirror_case]]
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
} {{C {cascode_mirror_n.sym} 0 0 0 0 {name=x1 W=10 L=2 NF=2 WC=10 LC=2 NFC=2 MA=1 MB=4}} {.subckt mirror_t iin iout vcas body}}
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

# Export of each mirror and pair symbol
set mirror_lines {
    {XMCA iin vcas na body DEVICE w='WC*1u' l='LC*1u' ng='NFC' m='MA'}
    {XMA na iin body body DEVICE w='W*1u' l='L*1u' ng='NF' m='MA'}
    {XMCB iout vcas nb body DEVICE w='WC*1u' l='LC*1u' ng='NFC' m='MB'}
    {XMB nb iin body body DEVICE w='W*1u' l='L*1u' ng='NF' m='MB'}
    {XMCC iout2 vcas nc body DEVICE w='WC*1u' l='LC*1u' ng='NFC' m='MC'}
    {XMC nc iin body body DEVICE w='W*1u' l='L*1u' ng='NF' m='MC'}
    {XMCD iout3 vcas nd body DEVICE w='WC*1u' l='LC*1u' ng='NFC' m='MD'}
    {XMD nd iin body body DEVICE w='W*1u' l='L*1u' ng='NF' m='MD'}
}
set cases {
    9.1 n 2 BCBAABCB    {x1 iin iout iout2 vcas body cascode_mirror2_n W=10 L=1 NF=2 WC=10 LC=0.5 NFC=1 MA=2 MB=4 MC=2}
    9.2 p 2 CBACCABC    {x1 iin iout iout2 vcas body cascode_mirror2_p W=10 L=1 NF=2 WC=10 LC=0.5 NFC=1 MA=2 MB=2 MC=4}
    9.3 n 3 BCDAADCB    {x1 iin iout iout2 iout3 vcas body cascode_mirror3_n W=10 L=1 NF=2 WC=10 LC=0.5 NFC=1 MA=2 MB=2 MC=2 MD=2}
    9.4 p 3 DBCA/ACBD   {x1 iin iout iout2 iout3 vcas body cascode_mirror3_p W=10 L=1 NF=2 WC=10 LC=0.5 NFC=1 MA=2 MB=2 MC=2 MD=2}
}
foreach {number kind outputs pattern instance} $cases {
    set device sg13_hv_${kind}mos
    set ports [lrange $instance 1 [expr {$outputs + 3}]]
    set devices [lmap line [lrange $mirror_lines 0 [expr {2 * $outputs + 1}]] {string map [list DEVICE $device] $line}]
    test schematic-$number "mirror with $outputs outputs, $device, exports its pins and devices" {
        set case [mirror_case device $device l 1 cascode_l 0.5 cascode_fingers 1 pattern $pattern]
        set lines [exported m_$kind$outputs cascode_mirror $case]
        list [lindex $lines 1] [lsearch -inline -all -glob $lines x1*] [lsearch -inline -all -glob $lines XM*]
    } [list ".subckt m_$kind$outputs $ports" [list $instance] $devices]
}
set pair_lines {
    common {
        {XMA da ga s body DEVICE w='W*1u' l='L*1u' ng='NF' m='MA'}
        {XMB db gb s body DEVICE w='W*1u' l='L*1u' ng='NF' m='MB'}
    }
    split {
        {XMA da ga sa body DEVICE w='W*1u' l='L*1u' ng='NF' m='MA'}
        {XMB db gb sb body DEVICE w='W*1u' l='L*1u' ng='NF' m='MB'}
    }
}
foreach {number kind sources} {9.5 n common 9.6 n split 9.7 p common 9.8 p split} {
    set device sg13_hv_${kind}mos
    set ports [expr {$sources eq "common" ? {da db ga gb s body} : {da db ga gb sa sb body}}]
    set devices [lmap line [dict get $pair_lines $sources] {string map [list DEVICE $device] $line}]
    test schematic-$number "pair with $sources sources, $device, exports its pins and devices" {
        set case [pair_case device $device w 8 l 0.5 pattern AAABBAAA sources $sources]
        set lines [exported p_$kind$sources pair $case]
        list [lindex $lines 1] [lsearch -inline -all -glob $lines x1*] [lsearch -inline -all -glob $lines XM*]
    } [list ".subckt p_$kind$sources $ports" [list "x1 $ports pair_${kind}_$sources W=8 L=0.5 NF=2 MA=6 MB=2"] $devices]
}
test schematic-9.9 {driver writes the netlist of a pair case} {
    set case [write_file pair_t.tcl "pair {\n    name pair_t\n    device sg13_hv_pmos\n    w 32\n    l 1\n    fingers 2\n    pattern ABBA\n    sources split\n}\n"]
    set build [file join $directory build]
    exec [info nameofexecutable] [file join $root tcl netlist_cell.tcl] $case $build
    set lines [file_lines [file join $build netlist pair_t.spice]]
    list [lindex $lines 1] [lsearch -inline -all -glob $lines x1*]
} {{.subckt pair_t da db ga gb sa sb body} {{x1 da db ga gb sa sb body pair_p_split W=32 L=1 NF=2 MA=2 MB=2}}}

# Hand-drawn capacitor banks and resistor arrays against the ports of a case
set arrays {
    cmim_array1   cmim_array {pattern UAU}                                   {W '3' L '3' MA '1'}
    cmim_array2   cmim_array {pattern BAB}                                   {W '3' L '3' MA '1' MB '2'}
    cmim_array3   cmim_array {pattern UCB/CAC/BCU}                           {W '3' L '3' MA '1' MB '2' MC '4'}
    cmim_array4   cmim_array {pattern DCDCD/DBABD/DCDCD}                     {W '3' L '3' MA '1' MB '2' MC '4' MD '8'}
    cmim_array5   cmim_array {pattern UEDEDEU/ECEDECE/DEBABED/ECEDECE/UEDEDEU} {W '3' L '3' MA '1' MB '2' MC '4' MD '8' ME '16'}
    rppd_array_s  rppd_array {pattern AA join {A series}}                    {W '0.5' L '2' MA '2'}
    rppd_array_p  rppd_array {pattern AA join {A parallel}}                  {W '0.5' L '2' MA '2'}
    rppd_array_ss rppd_array {join {A series B series}}                      {W '0.5' L '2' MA '2' MB '2'}
    rppd_array_sp rppd_array {join {A series B parallel}}                    {W '0.5' L '2' MA '2' MB '2'}
    rppd_array_ps rppd_array {join {A parallel B series}}                    {W '0.5' L '2' MA '2' MB '2'}
    rppd_array_pp rppd_array {join {A parallel B parallel}}                  {W '0.5' L '2' MA '2' MB '2'}
}
set number 0
foreach {cell generator overrides defaults} $arrays {
    incr number
    set builder [expr {$generator eq "cmim_array" ? "cmim_case" : "rppd_case"}]
    set case [lubra::validate $generator [dict merge [$builder {*}$overrides] {name probe}]]
    set ports [lubra::Ports $generator $case]
    set template "template=\"name=x1 [join [lmap {key value} $defaults {string cat $key = $value}]]\""

    # Expect one kit device per letter, sized as its join merges in LVS
    set expected {}
    foreach count [lrange [dict keys $defaults] 2 end] {
        set letter [string index $count end]
        if {$generator eq "cmim_array"} {
            lappend expected C$letter [list l='L*1u' m='$count' model=cap_cmim spiceprefix=X w='W*1u']
        } elseif {[dict get $case join $letter] eq "series"} {
            lappend expected R$letter [list b=0 body=body l='L*${count}*1u' m=1 model=rppd spiceprefix=X w='W*1u']
        } else {
            lappend expected R$letter [list b=0 body=body l='L*1u' m='$count' model=rppd spiceprefix=X w='W*1u']
        }
    }
    set device [expr {$generator eq "cmim_array" ? "cap_cmim" : "rppd"}]

    test schematic-10.$number "$cell symbol has the ports of its case in order and quoted defaults" {
        set lines [file_lines [file join $root cells $cell.sym]]
        list [lmap line $lines {
            if {![regexp {^B 5 .*\{name=(\S+) dir=\S+\}$} $line -> name]} continue
            set name
        }] [lsearch -inline -glob $lines template=*]
    } [list $ports $template]

    test schematic-11.$number "$cell schematic uses the kit $device with parameters" {
        set text [join [file_lines [file join $root cells $cell.sch]] \n]
        set devices {}
        foreach {- name body} [regexp -all -inline "C \\{sg13g2_pr/$device.sym\\} \[^\{\]*\\{name=(\\S+)\n(\[^\}\]*)\\}" $text] {
            lappend devices $name [lsort [split [string trim $body] \n]]
        }
        list [llength [regexp -all -inline {C \{sg13g2_pr/} $text]] [lsort -stride 2 $devices]
    } [list [expr {[llength $expected] / 2}] [lsort -stride 2 $expected]]
}

# Capacitor bank and resistor array wrappers
set cases {
    12.1  cmim_array {}                                             {cmim_array3 W=3 L=3 MA=1 MB=2 MC=4}
    12.2  cmim_array {w 2.5 l 4 pattern UEDEDEU/ECEDECE/DEBABED/ECEDECE/UEDEDEU} {cmim_array5 W=2.5 L=4 MA=1 MB=2 MC=4 MD=8 ME=16}
    12.3  cmim_array {w 30 l 2 pattern UAU}                         {cmim_array1 W=30 L=2 MA=1}
    12.4  cmim_array {pattern BAB}                                  {cmim_array2 W=3 L=3 MA=1 MB=2}
    12.5  cmim_array {pattern DCDCD/DBABD/DCDCD}                    {cmim_array4 W=3 L=3 MA=1 MB=2 MC=4 MD=8}
    12.6  rppd_array {w 0.5 l 19.0 pattern A}                       {rppd_array_s W=0.5 L=19.0 MA=1}
    12.7  rppd_array {pattern AAAA join {A parallel}}               {rppd_array_p W=1 L=4 MA=4}
    12.8  rppd_array {pattern ABBAABBA}                             {rppd_array_ss W=1 L=4 MA=4 MB=4}
    12.9  rppd_array {join {A series B parallel}}                   {rppd_array_sp W=1 L=4 MA=2 MB=2}
    12.10 rppd_array {join {B series A parallel}}                   {rppd_array_ps W=1 L=4 MA=2 MB=2}
    12.11 rppd_array {w 0.5 l 2.0 pattern ABBA/BAAB join {A parallel B parallel}} {rppd_array_pp W=0.5 L=2.0 MA=4 MB=4}
}
foreach {number generator overrides instance} $cases {
    test schematic-$number "$generator wrapper [lindex $instance 0] takes W, L and the counts, without NF" {
        set builder [expr {$generator eq "cmim_array" ? "cmim_case" : "rppd_case"}]
        placed [lubra::schematic::wrapper [file join $directory w_array.sch] w_array $generator [$builder {*}$overrides]]
    } [list "C {[lindex $instance 0].sym} 0 0 0 0 {name=x1 [lrange $instance 1 end]}"]
}
test schematic-12.12 {bank pins in port order, all inout, body below} {
    set path [lubra::schematic::wrapper [file join $directory w_bank.sch] w_bank cmim_array [cmim_case pattern UEDEDEU/ECEDECE/DEBABED/ECEDECE/UEDEDEU]]
    lmap line [file_lines $path] {
        if {![regexp {^C \{devices/(\w+)\.sym\} (\S+ \S+ \S+ \S+) .*lab=(\w+) sim_pinnumber=(\d+)\}$} $line -> type place port number]} continue
        list $number $port $type $place
    }
} {{1 top iopin {-140 0 0 1}} {2 b0 iopin {140 -80 0 0}} {3 b1 iopin {140 -40 0 0}} {4 b2 iopin {140 0 0 0}} {5 b3 iopin {140 40 0 0}} {6 b4 iopin {140 80 0 0}} {7 body iopin {0 200 1 0}}}
test schematic-12.13 {resistor pins in port order, A above B, body below} {
    set path [lubra::schematic::wrapper [file join $directory w_res.sch] w_res rppd_array [rppd_case]]
    lmap line [file_lines $path] {
        if {![regexp {^C \{devices/(\w+)\.sym\} (\S+ \S+ \S+ \S+) .*lab=(\w+) sim_pinnumber=(\d+)\}$} $line -> type place port number]} continue
        list $number $port $type $place
    }
} {{1 a1 iopin {-140 -20 0 1}} {2 a2 iopin {140 -20 0 0}} {3 b1 iopin {-140 20 0 1}} {4 b2 iopin {140 20 0 0}} {5 body iopin {0 140 1 0}}}

# Refuse a symbol whose pins are not the ports of the case
foreach {number generator variant symbol overrides message} {
    13.1 cmim_array 3 cmim_array5 {}
        {symbol cmim_array5 has pins top, b0, b1, b2, b3, b4, body, not the ports top, b0, b1, b2, body of the case}
    13.2 rppd_array ss rppd_array_s {}
        {symbol rppd_array_s has pins a1, a2, body, not the ports a1, a2, b1, b2, body of the case}
    13.3 rppd_array p rppd_array_pp {pattern AA join {A parallel}}
        {symbol rppd_array_pp has pins a1, a2, b1, b2, body, not the ports a1, a2, body of the case}
} {
    test schematic-$number "$generator wrapper refuses symbol $symbol for variant $variant" {
        set path [file join $directory w_swap.sch]
        file delete $path
        set saved $lubra::schematic::symbols
        set device [expr {$generator eq "cmim_array" ? "cap_cmim" : "rppd"}]
        set builder [expr {$generator eq "cmim_array" ? "cmim_case" : "rppd_case"}]
        dict set lubra::schematic::symbols $generator $device $variant $symbol
        try {
            list [refusal {lubra::schematic::wrapper $path w_swap $generator [$builder {*}$overrides]}] [file exists $path]
        } finally {
            set lubra::schematic::symbols $saved
        }
    } [list [list {LUBRA REFUSED} "lubra: $message"] 0]
}

# Array wrapper refusals, most of them from lubra::validate
set cases {
    13.4  {w_bad rppd_array {join {A zigzag}}}             {join "A zigzag" gives A the join zigzag, which is not one of series parallel}
    13.5  {w_bad rppd_array {join {A series C parallel}}}  {join "A series C parallel" names C, which is not a segment letter A or B}
    13.6  {w_bad rppd_array {pattern AA join {B series}}}  {join "B series" names B, which the pattern has no segment of}
    13.7  {w_bad rppd_array {fingers 2}}                   {unknown key fingers with value 2}
    13.8  {w_bad rppd_array {device cap_cmim}}             {device cap_cmim is not taken by rppd_array, which takes rppd}
    13.9  {w_bad cmim_array {fingers 2}}                   {unknown key fingers with value 2}
    13.10 {w_bad cmim_array {pattern BAAB}}                {pattern BAAB has 2 A units for bit 0, which takes 1}
    13.11 {w_bad cmim_array {pattern UCU/CAC/UCU}}         {pattern UCU/CAC/UCU has C units for bit 2 and no B unit for bit 1, which every higher bit needs}
    13.12 {cmim_array3 cmim_array {}}                      {cell name cmim_array3 is the name of a hand-drawn schematic}
    13.13 {rppd_array_pp rppd_array {}}                    {cell name rppd_array_pp is the name of a hand-drawn schematic}
}
foreach {number arguments message} $cases {
    test schematic-$number "wrapper refuses [lrange $arguments 0 end]" {
        set path [file join $directory w_bad.sch]
        file delete $path
        lassign $arguments cell generator overrides
        set case [expr {$generator eq "cmim_array" ? [cmim_case {*}$overrides] : [rppd_case {*}$overrides]}]
        list [refusal {lubra::schematic::wrapper $path $cell $generator $case}] [file exists $path]
    } [list [list {LUBRA REFUSED} "lubra: $message"] 0]
}

# Export of each bank and resistor array, without dummies
set cases {
    14.1 cmim_array {}
        {x1 top b0 b1 b2 body cmim_array3 W=3 L=3 MA=1 MB=2 MC=4}
        {{XCA top b0 cap_cmim w='W*1u' l='L*1u' m='MA'}
         {XCB top b1 cap_cmim w='W*1u' l='L*1u' m='MB'}
         {XCC top b2 cap_cmim w='W*1u' l='L*1u' m='MC'}}
    14.2 cmim_array {pattern UEDEDEU/ECEDECE/DEBABED/ECEDECE/UEDEDEU}
        {x1 top b0 b1 b2 b3 b4 body cmim_array5 W=3 L=3 MA=1 MB=2 MC=4 MD=8 ME=16}
        {{XCA top b0 cap_cmim w='W*1u' l='L*1u' m='MA'}
         {XCB top b1 cap_cmim w='W*1u' l='L*1u' m='MB'}
         {XCC top b2 cap_cmim w='W*1u' l='L*1u' m='MC'}
         {XCD top b3 cap_cmim w='W*1u' l='L*1u' m='MD'}
         {XCE top b4 cap_cmim w='W*1u' l='L*1u' m='ME'}}
    14.3 rppd_array {pattern AAA}
        {x1 a1 a2 body rppd_array_s W=1 L=4 MA=3}
        {{XRA a1 a2 body rppd w='W*1u' l='L*MA*1u' m=1 b=0}}
    14.4 rppd_array {pattern AAA join {A parallel}}
        {x1 a1 a2 body rppd_array_p W=1 L=4 MA=3}
        {{XRA a1 a2 body rppd w='W*1u' l='L*1u' m='MA' b=0}}
    14.5 rppd_array {}
        {x1 a1 a2 b1 b2 body rppd_array_ss W=1 L=4 MA=2 MB=2}
        {{XRA a1 a2 body rppd w='W*1u' l='L*MA*1u' m=1 b=0}
         {XRB b1 b2 body rppd w='W*1u' l='L*MB*1u' m=1 b=0}}
    14.6 rppd_array {join {B parallel}}
        {x1 a1 a2 b1 b2 body rppd_array_sp W=1 L=4 MA=2 MB=2}
        {{XRA a1 a2 body rppd w='W*1u' l='L*MA*1u' m=1 b=0}
         {XRB b1 b2 body rppd w='W*1u' l='L*1u' m='MB' b=0}}
    14.7 rppd_array {join {A parallel}}
        {x1 a1 a2 b1 b2 body rppd_array_ps W=1 L=4 MA=2 MB=2}
        {{XRA a1 a2 body rppd w='W*1u' l='L*1u' m='MA' b=0}
         {XRB b1 b2 body rppd w='W*1u' l='L*MB*1u' m=1 b=0}}
    14.8 rppd_array {join {A parallel B parallel}}
        {x1 a1 a2 b1 b2 body rppd_array_pp W=1 L=4 MA=2 MB=2}
        {{XRA a1 a2 body rppd w='W*1u' l='L*1u' m='MA' b=0}
         {XRB b1 b2 body rppd w='W*1u' l='L*1u' m='MB' b=0}}
}
foreach {number generator overrides instance devices} $cases {
    set cell e_[string map {. _} $number]
    set at [lsearch -regexp $instance {^(cmim|rppd)_array}]
    set ports [lrange $instance 1 $at-1]
    test schematic-$number "[lindex $instance $at] exports its pins and devices" {
        set builder [expr {$generator eq "cmim_array" ? "cmim_case" : "rppd_case"}]
        set lines [exported $cell $generator [$builder {*}$overrides]]
        list [lindex $lines 1] [lsearch -inline -all -glob $lines x1*] [lsearch -inline -all -regexp $lines {^X}]
    } [list ".subckt $cell $ports" [list $instance] [list {*}$devices]]
}
test schematic-14.9 {driver writes the netlist of a bank case} {
    set case [write_file bank_t.tcl "cmim_array {\n    name bank_t\n    device cap_cmim\n    w 2.0\n    l 2.0\n    pattern UCB/CAC/BCU\n}\n"]
    set build [file join $directory build]
    exec [info nameofexecutable] [file join $root tcl netlist_cell.tcl] $case $build
    set lines [file_lines [file join $build netlist bank_t.spice]]
    list [lindex $lines 1] [lsearch -inline -all -glob $lines x1*]
} {{.subckt bank_t top b0 b1 b2 body} {{x1 top b0 b1 b2 body cmim_array3 W=2.0 L=2.0 MA=1 MB=2 MC=4}}}
test schematic-14.10 {driver writes the netlist of a resistor case} {
    set case [write_file res_t.tcl "rppd_array {\n    name res_t\n    device rppd\n    w 0.5\n    l 2.0\n    pattern ABBA/BAAB\n    join {A parallel B parallel}\n}\n"]
    set build [file join $directory build]
    exec [info nameofexecutable] [file join $root tcl netlist_cell.tcl] $case $build
    set lines [file_lines [file join $build netlist res_t.spice]]
    list [lindex $lines 1] [lsearch -inline -all -glob $lines x1*]
} {{.subckt res_t a1 a2 b1 b2 body} {{x1 a1 a2 b1 b2 body rppd_array_pp W=0.5 L=2.0 MA=4 MB=4}}}

removeDirectory schematic_files
cleanupTests
