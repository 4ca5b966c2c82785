# Inputs of tests/measure.test in the layout of ngspice's wrdata
# Run with tclsh in this folder; pulse.txt comes from pulse.sp (ngspice -b pulse.sp)

proc row {args} { set line ""; foreach v $args { append line [format "% .8e " $v] }; return $line }
set vout {0.4 0.9 1.4 1.9 2.4 2.9}
set iup {0.979e-4 0.995e-4 1.0e-4 1.002e-4 1.004e-4 1.01e-4}
set idn {1.0e-4 1.0e-4 1.0e-4 1.0e-4 1.0e-4 1.0e-4}
set lines {}
foreach v $vout u $iup d $idn { lappend lines [row $v $u $v $d] }
set f [open static.txt w]; puts $f [join $lines \n]; close $f
# garbled: mangle one number
set g $lines
lset g 2 [string map {1.00000000e-04 1.0000000Oe-04} [lindex $g 2]]
set f [open garbled.txt w]; puts $f [join $g \n]; close $f
set n $lines
lset n 3 [row 1.9 0 1.9 0]
lset n 3 [string replace [lindex $n 3] 17 30 "           nan"]
set f [open nan.txt w]; puts $f [join $n \n]; close $f
set s $lines
lset s 4 [row 2.4 1.004e-4 2.4]
set f [open short.txt w]; puts $f [join $s \n]; close $f
set b [linsert $lines 3 ""]
set f [open gap.txt w]; puts $f [join $b \n]; close $f
close [open empty.txt w]
set f [open blank.txt w]; puts $f "\n   \n"; close $f
