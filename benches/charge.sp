Charge pump output charge, source against capacitor

* Two copies at +2 ns phase error: one into a source at 1.65 V,
* one into 100 pF, held at 1.65 V by a switch that opens at 5 ns
.options reltol=1e-4
Vdd vdd 0 {vdd}
Vbias vbias 0 {vdd}
Iref1 vbias iref1 10u
Iref2 vbias iref2 10u

* Clear both PFDs with a common pulse before the clock trains start. Without it a
* PFD can leave the operating point with DN set and pair each fb edge with the
* next ref edge (seen at sf, 3.6 V, -40 C).
Vrefclear refclear 0 PWL(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)
Vfbclear fbclear 0 PWL(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)
Vref ref refclear PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)
Vfb fb fbclear PULSE(0 {vdd} 12n 100p 100p 9.9n 20n)
Vout out1 0 1.65
X1 vdd 0 ref fb iref1 out1 cp_pfd
Cload out2 0 100p
Vhold hold 0 1.65
Vopen open 0 PWL(0 1 5n 1 5.1n 0)
Shold out2 hold open 0 holdswitch
.model holdswitch sw vt=0.5 vh=0.1 ron=100 roff=1e15
X2 vdd 0 ref fb iref2 out2 cp_pfd

.control
set num_threads=1
tran 50p 215n
wrdata charge.txt i(Vout) v(out2)
.endc
.end
