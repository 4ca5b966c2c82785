v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {W and L in um. W is the width of one unit over its NF fingers.
WC, LC and NFC size both cascodes in the same way.
MA and MB count the reference and output units.} 0 -400 0 0 0.3 0.3 {}
N 180 -100 180 -30 {lab=na}
N 420 -100 420 -30 {lab=nb}
N 180 -240 180 -160 {lab=iin}
N 100 -240 180 -240 {lab=iin}
N 180 -240 260 -240 {lab=iin}
N 260 -240 260 0 {lab=iin}
N 220 0 260 0 {lab=iin}
N 260 0 380 0 {lab=iin}
N 420 -240 420 -160 {lab=iout}
N 420 -240 500 -240 {lab=iout}
N 300 -300 340 -300 {lab=vcas}
N 340 -300 340 -130 {lab=vcas}
N 220 -130 340 -130 {lab=vcas}
N 340 -130 380 -130 {lab=vcas}
N 40 -130 180 -130 {lab=body}
N 40 0 180 0 {lab=body}
N 40 -130 40 0 {lab=body}
N 40 0 40 80 {lab=body}
N 420 -130 560 -130 {lab=body}
N 420 0 560 0 {lab=body}
N 560 -130 560 0 {lab=body}
N 560 0 560 80 {lab=body}
N 180 30 180 80 {lab=body}
N 420 30 420 80 {lab=body}
N 0 80 40 80 {lab=body}
N 40 80 180 80 {lab=body}
N 180 80 420 80 {lab=body}
N 420 80 560 80 {lab=body}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -130 0 1 {name=MCA
l='LC*1u'
w='WC*1u'
ng='NFC'
m='MA'
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 1 {name=MA
l='L*1u'
w='W*1u'
ng='NF'
m='MA'
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -130 0 0 {name=MCB
l='LC*1u'
w='WC*1u'
ng='NFC'
m='MB'
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MB
l='L*1u'
w='W*1u'
ng='NF'
m='MB'
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/ipin.sym} 100 -240 0 0 {name=p1 lab=iin}
C {devices/iopin.sym} 500 -240 0 0 {name=p2 lab=iout}
C {devices/ipin.sym} 300 -300 0 0 {name=p3 lab=vcas}
C {devices/iopin.sym} 0 80 0 1 {name=p4 lab=body}
C {devices/lab_wire.sym} 180 -70 0 1 {name=p5 sig_type=std_logic lab=na}
C {devices/lab_wire.sym} 420 -70 0 0 {name=p6 sig_type=std_logic lab=nb}
