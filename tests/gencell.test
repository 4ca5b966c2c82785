# Kit device generator wrapper tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {body pass skip error} {*}$argv
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. tcl]
package require lubra

# Return whether puts is the built-in command again
proc puts_is_builtin {} {
    expr {[catch {info body ::puts}] && [interp alias {} ::puts] eq ""
        && [info commands ::lubra::SystemPuts] eq ""}
}

# Capture in plain tclsh
test gencell-1.1 {stderr is captured, -nonewline parts are joined} {
    lubra::Capture {
        puts stderr "first message"
        puts -nonewline stderr "second"
        puts stderr " message"
    }
} {0 {} {{first message} {second message}}}
test gencell-1.2 {puts is restored after an error} {
    list [lubra::Capture {puts stderr partial; error boom}] [puts_is_builtin]
} {{1 boom partial} 1}
test gencell-1.3 {puts is restored after break and return} {
    list [lindex [lubra::Capture {break}] 0] [lindex [lubra::Capture {return done}] 0] [puts_is_builtin]
} {3 2 1}
test gencell-1.4 {other channels pass through} -setup {
    set path [makeFile {} passed.txt]
} -body {
    set channel [open $path w]
    set captured [lubra::Capture {puts $channel written; puts -nonewline $channel " too"}]
    close $channel
    list $captured [viewFile $path]
} -cleanup {
    removeFile passed.txt
} -result {{0 {} {}} {written
 too}}
test gencell-1.5 {outside Magic gencell refuses} {
    list [catch {lubra::gencell sg13_hv_nmos {w 1.25 l 1.0 nf 2}} message] $message [puts_is_builtin]
} {1 {lubra: gencell sg13_hv_nmos needs Magic with the sg13g2 device generator} 1}

# Run the probe through Magic
set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set probe {}
test gencell-2.1 {Magic runs the probe} {
    set probe [exec magic -dnull -noconsole -rcfile $rc [file join $here gencell_probe.tcl] </dev/null 2>@1]
    llength [lsearch -all [split $probe \n] "probe: *"]
} 7

# Return the probe line for one case
proc probe_line {label} {
    lsearch -inline [split $::probe \n] "probe: $label*"
}

test gencell-2.2 {a device the kit accepts is drawn} -match glob -body {
    probe_line silent
} -result {probe: silent: code 0 errorcode NONE result sg13_hv_nmos_*}
test gencell-2.3 {a tap spacing warning is a refusal} {
    probe_line clamped
} {probe: clamped: code 1 errorcode LUBRA REFUSED result lubra: magic::gencell clamped sg13_hv_nmos: Warning: Fingers may need to be reduced to prevent tap distance violation}
test gencell-2.4 {a clamped width is a refusal} {
    probe_line short
} {probe: short: code 1 errorcode LUBRA REFUSED result lubra: magic::gencell clamped sg13_hv_nmos: Mos width must be >= 0.15 um}
test gencell-2.5 {an error in the kit code is a refusal} {
    probe_line broken
} {probe: broken: code 1 errorcode LUBRA REFUSED result lubra: magic::gencell clamped nokit: invalid command name "sg13g2::nokit_defaults"}
test gencell-2.6 {a later draw works} -match glob -body {
    probe_line again
} -result {probe: again: code 0 errorcode NONE result sg13_hv_pmos_*}
test gencell-2.7 {puts is restored in Magic} {
    list [probe_line puts] [probe_line stderr]
} {{probe: puts restored} {probe: stderr reaches the console}}

cleanupTests
