v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {W and L in um. W is the width of one unit over its NF fingers.
WC, LC and NFC size every cascode in the same way.
MA, MB and MC count the reference and output units.} 0 -240 0 0 0.3 0.3 {}
N 180 30 180 100 {lab=na}
N 180 160 180 240 {lab=iin}
N 100 240 180 240 {lab=iin}
N 180 240 260 240 {lab=iin}
N 260 0 260 240 {lab=iin}
N 220 0 260 0 {lab=iin}
N 260 0 380 0 {lab=iin}
N 260 240 260 340 {lab=iin}
N 260 340 600 340 {lab=iin}
N 600 0 600 340 {lab=iin}
N 600 0 660 0 {lab=iin}
N 300 300 340 300 {lab=vcas}
N 340 130 340 300 {lab=vcas}
N 220 130 340 130 {lab=vcas}
N 340 130 380 130 {lab=vcas}
N 340 300 620 300 {lab=vcas}
N 620 130 620 300 {lab=vcas}
N 620 130 660 130 {lab=vcas}
N 420 30 420 100 {lab=nb}
N 420 160 420 240 {lab=iout}
N 420 240 500 240 {lab=iout}
N 700 30 700 100 {lab=nc}
N 700 160 700 240 {lab=iout2}
N 700 240 780 240 {lab=iout2}
N 40 130 180 130 {lab=body}
N 40 0 180 0 {lab=body}
N 40 0 40 130 {lab=body}
N 40 -80 40 0 {lab=body}
N 180 -80 180 -30 {lab=body}
N 420 130 560 130 {lab=body}
N 420 0 560 0 {lab=body}
N 560 0 560 130 {lab=body}
N 560 -80 560 0 {lab=body}
N 420 -80 420 -30 {lab=body}
N 700 130 840 130 {lab=body}
N 700 0 840 0 {lab=body}
N 840 0 840 130 {lab=body}
N 840 -80 840 0 {lab=body}
N 700 -80 700 -30 {lab=body}
N 0 -80 40 -80 {lab=body}
N 40 -80 180 -80 {lab=body}
N 180 -80 420 -80 {lab=body}
N 420 -80 560 -80 {lab=body}
N 560 -80 700 -80 {lab=body}
N 700 -80 840 -80 {lab=body}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 130 0 1 {name=MCA
l='LC*1u'
w='WC*1u'
ng='NFC'
m='MA'
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 1 {name=MA
l='L*1u'
w='W*1u'
ng='NF'
m='MA'
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 130 0 0 {name=MCB
l='LC*1u'
w='WC*1u'
ng='NFC'
m='MB'
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MB
l='L*1u'
w='W*1u'
ng='NF'
m='MB'
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 130 0 0 {name=MCC
l='LC*1u'
w='WC*1u'
ng='NFC'
m='MC'
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 0 0 0 {name=MC
l='L*1u'
w='W*1u'
ng='NF'
m='MC'
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/ipin.sym} 100 240 0 0 {name=p1 lab=iin}
C {devices/iopin.sym} 500 240 0 0 {name=p2 lab=iout}
C {devices/iopin.sym} 780 240 0 0 {name=p3 lab=iout2}
C {devices/ipin.sym} 300 300 0 0 {name=p4 lab=vcas}
C {devices/iopin.sym} 0 -80 0 1 {name=p5 lab=body}
C {devices/lab_wire.sym} 180 70 0 1 {name=p6 sig_type=std_logic lab=na}
C {devices/lab_wire.sym} 420 70 0 0 {name=p7 sig_type=std_logic lab=nb}
C {devices/lab_wire.sym} 700 70 0 0 {name=p8 sig_type=std_logic lab=nc}
