v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {W and L in um. W is the width of one unit over its NF fingers.
MA and MB count the units of device A and device B.} 0 -300 0 0 0.3 0.3 {}
N 220 30 220 120 {lab=da}
N 140 120 220 120 {lab=da}
N 380 30 380 120 {lab=db}
N 380 120 460 120 {lab=db}
N 100 0 180 0 {lab=ga}
N 420 0 500 0 {lab=gb}
N 220 0 300 0 {lab=body}
N 300 0 380 0 {lab=body}
N 300 0 300 160 {lab=body}
N 220 -80 220 -30 {lab=s}
N 380 -80 380 -30 {lab=s}
N 220 -80 300 -80 {lab=s}
N 300 -80 380 -80 {lab=s}
N 300 -140 300 -80 {lab=s}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MA
l='L*1u'
w='W*1u'
ng='NF'
m='MA'
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 1 {name=MB
l='L*1u'
w='W*1u'
ng='NF'
m='MB'
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/iopin.sym} 140 120 0 1 {name=p1 lab=da}
C {devices/iopin.sym} 460 120 0 0 {name=p2 lab=db}
C {devices/ipin.sym} 100 0 0 0 {name=p3 lab=ga}
C {devices/ipin.sym} 500 0 0 1 {name=p4 lab=gb}
C {devices/iopin.sym} 300 -140 3 0 {name=p5 lab=s}
C {devices/iopin.sym} 300 160 1 0 {name=p6 lab=body}
