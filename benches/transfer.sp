Charge pump charge against phase error at 50 MHz

* fb edges step through the phase errors of transfer_edges.inc
Vdd vdd 0 {vdd}
Vbias vbias 0 {vdd}
Iref vbias iref 10u
Vref ref 0 PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)
.include $ROOT/benches/transfer_edges.inc
Efb fb 0 fbunit 0 {vdd}
Vout out 0 1.65
X1 vdd 0 ref fb iref out cp_pfd

.control
set num_threads=1
tran 50p 1150n
wrdata transfer.txt i(Vout) i(Vdd)
.endc
.end
