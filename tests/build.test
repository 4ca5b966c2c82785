# Layout build refusals

package require tcltest
namespace import ::tcltest::*
configure -verbose {body pass skip error} {*}$argv
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# Run the Magic build on one case into an empty folder
proc build_case {case} {
    global env here root rc
    set out [file join [temporaryDirectory] build-[file rootname [file tail $case]]]
    file delete -force $out
    file mkdir $out
    set saved [array get env]
    set env(LUBRA_CASE) $case
    set env(LUBRA_BUILD) $out
    set code [catch {exec magic -dnull -noconsole -rcfile $rc [file join $root tcl build_cell.tcl] </dev/null 2>@1} output]
    array unset env LUBRA_*
    set lines [lsearch -all -inline [split $output \n] "lubra: *"]
    set files [glob -nocomplain -directory $out -type f */* *]
    file delete -force $out
    return [list $code $lines $files]
}

set refusals {
    unknown_key    {lubra: unknown key finger with value 2}
    unknown_device {lubra: device nokit is not a known device}
    below_minimum  {lubra: w 0.59 with fingers 2 gives 0.295 um per finger, below the sg13_hv_nmos minimum of 0.30 um}
    off_grid       {lubra: w 10 with fingers 3 gives 3.33333 um per finger, off the 5 nm grid}
    zero_fingers   {lubra: fingers 0 is not a positive integer}
    zero_tap_pitch {lubra: tap_pitch 0 is not a positive number}
    no_role        {lubra: pattern ABEA has letter E, which has no role in cascode_mirror (letters A, B, C, D)}
    unequal_rows   {lubra: pattern ABBA/BAB has rows of unequal length}
    missing_key    {lubra: missing key l, no value given}
    gencell_clamp  {lubra: magic::gencell clamped sg13_hv_nmos: Warning: Fingers may need to be reduced to prevent tap distance violation}
    ring_none      {lubra: ring none asks guard_ring for no ring, which takes ptap or ntap}
    ring_below_minimum {lubra: inner_h 0.55 is below the guard_ring minimum of 0.6 um}
    ring_device_key {lubra: unknown key device with value sg13_hv_nmos}
    pair_centroid  {lubra: pattern ABAB puts the centroid of B 1 columns and 0 rows away from that of A}
    pair_sources   {lubra: sources both is not one of common split}
    cascode_below_minimum {lubra: cascode_l 0.4 is below the sg13_hv_nmos minimum of 0.45 um}
    output_d_without_c {lubra: pattern ABBA/BDDB has D units for iout3 and no C unit for iout2, which D follows}
    odd_step       {lubra: l 0.405 is not a multiple of 10 nm, which the kit's generator needs, because it draws each half from the device's centre and rounds it up onto the 5 nm grid}
    cap_not_binary {lubra: pattern UCB/CAC/BCC has 5 C units for bit 2, which takes 4}
    cap_off_centre {lubra: pattern UCB/CAC/UBC puts the centroid of B 0.5 columns and 0 rows away from the centre of the array}
    res_join       {lubra: join "A serial" gives A the join serial, which is not one of series parallel}
    res_below_minimum {lubra: w 0.45 is below the rppd minimum of 0.5 um}
}

# Each refusal is one line and leaves no file
dict for {name message} $refusals {
    test build-refused-$name "build refuses $name with one line and writes nothing" {
        build_case [file join $here cases refused $name.tcl]
    } [list 1 [list $message] {}]
}

test build-refused-missing-case {a missing case file is refused} {
    lrange [build_case [file join $here cases refused no_such_case.tcl]] 0 0
} 1

# Inner tap strips: the build reports the strips it placed and the reach with and without them
proc build_reach {path} {
    global env root rc
    set out [file join [temporaryDirectory] build-reach]
    file delete -force $out
    set env(LUBRA_CASE) $path
    set env(LUBRA_BUILD) $out
    set code [catch {exec magic -dnull -noconsole -rcfile $rc [file join $root tcl build_cell.tcl] </dev/null 2>@1} output]
    array unset env LUBRA_*
    file delete -force $out
    set lines [lsearch -all -inline [split $output \n] "*tap strip*"]
    list $code [lmap line $lines {regsub {^build: \S+ } $line {}}]
}
test build-reach-1 {two rows of wide PMOS units, once refused at 20.100 um, get the cheaper ntap column, not a strip across the longer side} {
    build_reach [file join $here cases reach ring_far.tcl]
} {0 {{has 0 tap strip(s) between rows and 1 between columns, and its farthest diffusion lies 19.980 um from a tap (20.100 um without inner strips)}}}
test build-reach-2 {three rows of PMOS units at 18.12 um need no strip} {
    build_reach [file join $here cases reach three_rows.tcl]
} {0 {{has 0 tap strip(s) between rows and 0 between columns, and its farthest diffusion lies 18.120 um from a tap (18.120 um without inner strips)}}}
test build-reach-3 {four rows of PMOS units, 21.330 um from the ring alone, get one ntap strip} {
    build_reach [file join $here cases mirror_p_strip.tcl]
} {0 {{has 1 tap strip(s) between rows and 0 between columns, and its farthest diffusion lies 18.500 um from a tap (21.330 um without inner strips)}}}
test build-reach-4 {a cell without a ring gets no strip and no reach line} {
    build_reach [file join $here cases reach ring_none.tcl]
} {0 {}}

# A good case writes every view
proc build_views {name} {
    global root rc env here
    set out [file join [temporaryDirectory] build-good]
    file delete -force $out
    set env(LUBRA_CASE) [file join $here cases $name.tcl]
    set env(LUBRA_BUILD) $out
    set code [catch {exec magic -dnull -noconsole -rcfile $rc [file join $root tcl build_cell.tcl] </dev/null 2>@1} output]
    array unset env LUBRA_*
    set found [lmap view [list mag/$name.mag gds/$name.gds lef/$name.lef rc/$name.spice rc/$name.ext symbols/$name.sym] {
        file exists [file join $out $view]
    }]
    file delete -force $out
    list $code $found
}
test build-accepts-good-case {a good case writes mag, GDS, LEF, RC netlist, extraction and symbol} {
    build_views mirror_n_abba
} {0 {1 1 1 1 1 1}}
test build-accepts-ring {a guard ring case writes every view too} {
    build_views ring_ntap
} {0 {1 1 1 1 1 1}}
test build-accepts-arrays {capacitor and resistor arrays write every view too} {
    list [build_views cap_bank3] [build_views res_xrz]
} {{0 {1 1 1 1 1 1}} {0 {1 1 1 1 1 1}}}
test build-accepts-pair {a pair case writes every view too} {
    build_views pair_n_min
} {0 {1 1 1 1 1 1}}

cleanupTests
