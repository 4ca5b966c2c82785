PFD reset pulse, output skew and delay at zero phase error

* ref and fb rise together at 50 MHz with 100 ps edges. The operating point can
* leave one flip-flop set, so the post script skips the first cycle.
Vdd vdd 0 {vdd}
Vref ref 0 PULSE(0 {vdd} 2n 100p 100p 9.9n 20n)
Vfb fb 0 PULSE(0 {vdd} 2n 100p 100p 9.9n 20n)
X1 vdd 0 ref fb up upb dn dnb pfd

* Load the outputs with the pump's steering switches
* Feed the switch sources with the pump's 100 uA, not a fixed voltage, so the
* switch that is on sits in triode at the pump's own operating point.
Vout out 0 1.65
Vdump dump 0 1.65
Isource vdd nup 100u
Isink ndn 0 100u
XWU out upb nup vdd sg13_hv_pmos w=6u l=0.4u ng=2 m=4
XWUD dump up nup vdd sg13_hv_pmos w=6u l=0.4u ng=2 m=4
XWUX out up out vdd sg13_hv_pmos w=6u l=0.4u ng=2 m=2
XWD out dn ndn 0 sg13_hv_nmos w=1.2u l=0.45u ng=1 m=4
XWDD dump dnb ndn 0 sg13_hv_nmos w=1.2u l=0.45u ng=1 m=4
XWDX out dnb out 0 sg13_hv_nmos w=1.2u l=0.45u ng=1 m=1

.control
set num_threads=1
* Keep the step at 20 ps. At 50 ps the up skew read 8 ps low and the delay 13 ps
* high against a gear run with 1 ps steps.
tran 20p 50n
wrdata pfd.txt v(ref) v(fb) v(up) v(upb) v(dn) v(dnb)
.endc
.end
