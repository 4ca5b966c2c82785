# Inputs of tests/measure.test from benches/cap_bank.sp
# Run with tclsh in this folder; it needs ngspice and the kit under PDK_ROOT

set here [file dirname [file normalize [info script]]]
set deck [file join $here .. .. .. benches cap_bank.sp]
set root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set models [file join $root ihp-sg13g2 libs.tech ngspice models cornerCAP.lib]

# Write a schematic bank of 3 x 3 um units, with one unit of bit 4 left out and
# parasitics added for the flawed one
proc bank {flawed} {
    set lines [list ".subckt cap_bank5 top b0 b1 b2 b3 b4 body"]
    set unit 0
    foreach bit {0 1 2 3 4} {
        set count [expr {1 << $bit}]
        if {$flawed && $bit == 4} {
            incr count -1
        }
        for {set k 0} {$k < $count} {incr k} {
            lappend lines "XC[incr unit] top b$bit cap_cmim w=3.0e-6 l=3.0e-6 m=1"
        }
    }
    if {$flawed} {
        foreach bit {0 1 2 3 4} {
            lappend lines "CP$bit b$bit body [expr {2 << $bit}]f"
        }
        lappend lines "CT top body 5f"
    }
    lappend lines ".ends cap_bank5"
    join $lines \n
}

# Run the deck on one bank in a scratch folder, with wrdata's digits as signoff sets them
proc run {name flawed} {
    global here deck models
    set scratch [file join $here .$name.run]
    file delete -force $scratch
    file mkdir $scratch
    set text [split [string map {\r ""} [read [set channel [open $deck r]]]] \n]
    close $channel
    set out [open [file join $scratch run.sp] w]
    puts $out [lindex $text 0]
    puts $out ".lib $models cap_typ"
    puts $out [bank $flawed]
    puts $out ".param vdd=3.3"
    puts $out [join [lrange $text 1 end] \n]
    close $out
    set out [open [file join $scratch .spiceinit] w]
    puts $out "set numdgt=10"
    close $out
    puts "make_cap_bank: ngspice on the $name bank"
    exec sh -c "cd [list $scratch] && ngspice -b run.sp > run.log 2>&1"
    file rename -force [file join $scratch cap_bank.txt] [file join $here $name]
    file delete -force $scratch
}

run cap_bank_typ.txt 0
run cap_bank_flawed.txt 1

# Make one change each to copies of the typical table
set lines [split [string trimright [read [set channel [open [file join $here cap_bank_typ.txt] r]]] \n] \n]
close $channel
proc write {name lines} {
    global here
    set channel [open [file join $here $name] w]
    puts $channel [join $lines \n]
    close $channel
}
write cap_bank_short.txt [lrange $lines 0 end-1]
write cap_bank_garbled.txt [lreplace $lines 11 11 " [lindex [lindex $lines 11] 0]"]
set value [lindex [lindex $lines 19] 1]
write cap_bank_nan.txt [lreplace $lines 19 19 [string map [list $value [format %[expr {[string length $value] - 1}]s nan]] [lindex $lines 19]]]
write cap_bank_order.txt [lreplace $lines 9 10 [lindex $lines 10] [lindex $lines 9]]
puts "make_cap_bank: wrote cap_bank_typ, _flawed, _short, _garbled, _nan and _order"
