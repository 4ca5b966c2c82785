PFD reset pulse at tt_3v3_27 on the extracted cell, gear integration and 1 ps steps

* Run from the project root after signoff extract signoff/cp_pfd.toml pfd as
* PDK_ROOT=/opt/pdk ngspice -b benches/pfd_check.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.include build/extracted/pfd.spice
.temp 27
.param vdd=3.3
.options method=gear maxord=2

Vdd vdd 0 {vdd}
Vref ref 0 PULSE(0 {vdd} 2n 100p 100p 9.9n 20n)
Vfb fb 0 PULSE(0 {vdd} 2n 100p 100p 9.9n 20n)
X1 vdd 0 ref fb up upb dn dnb pfd

* Load the outputs with the pump's steering switches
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
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
set num_threads=1
set norefvalue
tran 1p 25n 0 1p

* Time the second cycle with ngspice's own crossing search
meas tran up_rise when v(up)=1.65 rise=2
meas tran up_fall when v(up)=1.65 fall=2
meas tran dn_rise when v(dn)=1.65 rise=2
meas tran dn_fall when v(dn)=1.65 fall=2
meas tran upb_fall when v(upb)=1.65 fall=2
meas tran upb_rise when v(upb)=1.65 rise=2
meas tran dnb_fall when v(dnb)=1.65 fall=2
meas tran dnb_rise when v(dnb)=1.65 rise=2
meas tran ref_rise when v(ref)=1.65 rise=2
let reset_ps = (min(up_fall, dn_fall) - max(up_rise, dn_rise)) * 1e12
let skew_up_rise_ps = (up_rise - upb_fall) * 1e12
let skew_up_fall_ps = (up_fall - upb_rise) * 1e12
let skew_dn_rise_ps = (dn_rise - dnb_fall) * 1e12
let skew_dn_fall_ps = (dn_fall - dnb_rise) * 1e12
let delay_ps = (upb_fall - ref_rise) * 1e12
print reset_ps skew_up_rise_ps skew_up_fall_ps skew_dn_rise_ps skew_dn_fall_ps delay_ps
rusage time
.endc
.end
