# PFD bench figures

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require lubra
namespace path ::lubra::measure

set period 20e-9

proc mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# Find the pulse of one output and its complement after a clock edge
proc pulse {name complement clock} {
    global waves half period
    set end [expr {$clock + $period / 2}]
    set rise [edge_in "$name rising edge" [crossings $waves(time) $waves($name) $half rising] $clock $end]
    set fall [edge_in "$name falling edge" [crossings $waves(time) $waves($name) $half falling] $rise $end]
    set fallb [edge_in "$complement falling edge" [crossings $waves(time) $waves($complement) $half falling] $clock $end]
    set riseb [edge_in "$complement rising edge" [crossings $waves(time) $waves($complement) $half rising] $fallb $end]
    list $rise $fall $fallb $riseb
}

# Require every output to reach both rails in one cycle
proc rails {clock} {
    global waves vdd period
    foreach name {up upb dn dnb} {
        lassign [extremes $waves(time) $waves($name) $clock [expr {$clock + $period}]] low high
        if {$low > 0.1 * $vdd || $high < 0.9 * $vdd} {
            lubra::Refuse [format "%s swings from %.3f to %.3f V in the cycle at %.4g ns, short of 10 and 90 %% of vdd" \
                $name $low $high [expr {$clock * 1e9}]]
        }
    }
}

if {[catch {
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)]} {
            lubra::Refuse "$name is not set"
        }
    }
    set vdd [Positive SIGNOFF_VDD $::env(SIGNOFF_VDD)]
    set path [file join $::env(SIGNOFF_DIR) pfd.txt]
    set columns [read_table $path]
    if {[llength $columns] != 12} {
        lubra::Refuse "table [lubra::Show $path] has [llength $columns] columns, 12 needed (time and value of ref fb up upb dn dnb)"
    }
    lassign $columns waves(time) waves(ref) - waves(fb) - waves(up) - waves(upb) - waves(dn) - waves(dnb)
    set half [expr {$vdd / 2.0}]

    # Skip the first cycle, which can start with one flip-flop set
    set refEdges [lrange [crossings $waves(time) $waves(ref) $half rising] 1 end]
    set fbEdges [lrange [crossings $waves(time) $waves(fb) $half rising] 1 end]
    if {[llength $refEdges] == 0 || [llength $refEdges] != [llength $fbEdges]} {
        lubra::Refuse "ref has [llength $refEdges] and fb [llength $fbEdges] rising edges after the first, equal and at least 1 needed"
    }

    # Time every edge of each cycle
    set resets {}
    set delays {}
    set skewsUp {}
    set skewsDn {}
    foreach refEdge $refEdges fbEdge $fbEdges {
        lassign [pulse up upb $refEdge] upRise upFall upbFall upbRise
        lassign [pulse dn dnb $fbEdge] dnRise dnFall dnbFall dnbRise
        rails [expr {min($refEdge, $fbEdge)}]
        lappend resets [overlap $upRise $upFall $dnRise $dnFall]
        lappend skewsUp [expr {$upRise - $upbFall}] [expr {$upFall - $upbRise}]
        lappend skewsDn [expr {$dnRise - $dnbFall}] [expr {$dnFall - $dnbRise}]
        lappend delays [expr {$upbFall - $refEdge}]
    }

    # Average the reset and delay, keep the largest skews
    print [dict create \
        reset_ps [expr {[mean $resets] * 1e12}] \
        skew_up_ps [expr {abs([largest_magnitude $skewsUp]) * 1e12}] \
        skew_dn_ps [expr {abs([largest_magnitude $skewsDn]) * 1e12}] \
        delay_ps [expr {[mean $delays] * 1e12}]]
} message]} {
    puts stderr [lindex [split $message \n] 0]
    exit 1
}
