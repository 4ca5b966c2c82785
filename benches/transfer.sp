Charge pump charge against phase error at 50 MHz

* ref and fb edges of transfer_edges.inc step through the phase errors
Vdd vdd 0 {vdd}
Vbias vbias 0 {vdd}
Iref vbias iref 10u
.include $ROOT/benches/transfer_edges.inc
Eref ref 0 refunit 0 {vdd}
Efb fb 0 fbunit 0 {vdd}
Vout out 0 1.65
X1 vdd 0 ref fb iref out cp_pfd

* A 5 fC charge needs reltol 1e-4. At the default 1e-3 the dead-zone ratios were
* off by up to 0.2 against a run at 1e-5 with a 2 ps step.
.options reltol=1e-4

.control
set num_threads=1
set numdgt=12
tran 50p 1150n
wrdata transfer.txt i(Vout) i(Vdd)
.endc
.end
