v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Charge pump with PFD} -120 -140 0 0 0.5 0.5 {}
C {devices/iopin.sym} -200 160 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {devices/iopin.sym} -200 200 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {devices/ipin.sym} -200 240 0 0 {name=p3 lab=ref sim_pinnumber=3}
C {devices/ipin.sym} -200 280 0 0 {name=p4 lab=fb sim_pinnumber=4}
C {devices/iopin.sym} -200 320 0 0 {name=p5 lab=iref sim_pinnumber=5}
C {devices/iopin.sym} -200 360 0 0 {name=p6 lab=out sim_pinnumber=6}
C {pfd.sym} 0 0 0 0 {name=xpfd}
N -90 -30 -120 -30 {lab=vdd}
C {devices/lab_pin.sym} -120 -30 2 0 {name=l_xpfd_vdd sig_type=std_logic lab=vdd}
N -90 -10 -120 -10 {lab=vss}
C {devices/lab_pin.sym} -120 -10 2 0 {name=l_xpfd_vss sig_type=std_logic lab=vss}
N -90 10 -120 10 {lab=ref}
C {devices/lab_pin.sym} -120 10 2 0 {name=l_xpfd_ref sig_type=std_logic lab=ref}
N -90 30 -120 30 {lab=fb}
C {devices/lab_pin.sym} -120 30 2 0 {name=l_xpfd_fb sig_type=std_logic lab=fb}
N 90 -30 120 -30 {lab=up}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l_xpfd_up sig_type=std_logic lab=up}
N 90 -10 120 -10 {lab=upb}
C {devices/lab_pin.sym} 120 -10 0 0 {name=l_xpfd_upb sig_type=std_logic lab=upb}
N 90 10 120 10 {lab=dn}
C {devices/lab_pin.sym} 120 10 0 0 {name=l_xpfd_dn sig_type=std_logic lab=dn}
N 90 30 120 30 {lab=dnb}
C {devices/lab_pin.sym} 120 30 0 0 {name=l_xpfd_dnb sig_type=std_logic lab=dnb}
C {pump.sym} 400 0 0 0 {name=xpump}
N 310 -30 280 -30 {lab=vdd}
C {devices/lab_pin.sym} 280 -30 2 0 {name=l_xpump_vdd sig_type=std_logic lab=vdd}
N 310 -10 280 -10 {lab=vss}
C {devices/lab_pin.sym} 280 -10 2 0 {name=l_xpump_vss sig_type=std_logic lab=vss}
N 310 10 280 10 {lab=up}
C {devices/lab_pin.sym} 280 10 2 0 {name=l_xpump_up sig_type=std_logic lab=up}
N 310 30 280 30 {lab=upb}
C {devices/lab_pin.sym} 280 30 2 0 {name=l_xpump_upb sig_type=std_logic lab=upb}
N 490 -30 520 -30 {lab=dn}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l_xpump_dn sig_type=std_logic lab=dn}
N 490 -10 520 -10 {lab=dnb}
C {devices/lab_pin.sym} 520 -10 0 0 {name=l_xpump_dnb sig_type=std_logic lab=dnb}
N 490 10 520 10 {lab=iref}
C {devices/lab_pin.sym} 520 10 0 0 {name=l_xpump_iref sig_type=std_logic lab=iref}
N 490 30 520 30 {lab=out}
C {devices/lab_pin.sym} 520 30 0 0 {name=l_xpump_out sig_type=std_logic lab=out}
