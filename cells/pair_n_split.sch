v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {W and L in um. W is the width of one unit over its NF fingers.
MA and MB count the units of device A and device B.} 0 -300 0 0 0.3 0.3 {}
N 220 -120 220 -30 {lab=da}
N 140 -120 220 -120 {lab=da}
N 380 -120 380 -30 {lab=db}
N 380 -120 460 -120 {lab=db}
N 100 0 180 0 {lab=ga}
N 420 0 500 0 {lab=gb}
N 220 0 300 0 {lab=body}
N 300 0 380 0 {lab=body}
N 300 -160 300 0 {lab=body}
N 220 30 220 120 {lab=sa}
N 140 120 220 120 {lab=sa}
N 380 30 380 120 {lab=sb}
N 380 120 460 120 {lab=sb}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MA
l='L*1u'
w='W*1u'
ng='NF'
m='MA'
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 1 {name=MB
l='L*1u'
w='W*1u'
ng='NF'
m='MB'
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/iopin.sym} 140 -120 0 1 {name=p1 lab=da}
C {devices/iopin.sym} 460 -120 0 0 {name=p2 lab=db}
C {devices/ipin.sym} 100 0 0 0 {name=p3 lab=ga}
C {devices/ipin.sym} 500 0 0 1 {name=p4 lab=gb}
C {devices/iopin.sym} 140 120 0 1 {name=p5 lab=sa}
C {devices/iopin.sym} 460 120 0 0 {name=p6 lab=sb}
C {devices/iopin.sym} 300 -160 3 0 {name=p7 lab=body}
