v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The kit's ntap1 stands for the tie of the ring's ntap diffusion.
LVS reads it as a wire, so its size is left at the kit's default.} 0 -260 0 0 0.3 0.3 {}
N 0 -120 0 -30 {lab=body}
N 0 30 0 100 {lab=well}
C {sg13g2_pr/ntap1.sym} 0 0 0 0 {name=R1
model=ntap1
spiceprefix=X
w=0.78e-6
l=0.78e-6
}
C {devices/iopin.sym} 0 -120 3 0 {name=p1 lab=body}
C {devices/lab_wire.sym} 0 100 0 0 {name=l1 sig_type=std_logic lab=well}
