v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {W and L in um size one segment, and MA and MB count the segments of A and B.
The segments of A are one string, drawn as one device MA segments long.
The segments of B are in parallel, drawn as one device with m=MB.
LVS merges series and parallel segments before it compares sizes.
The body attribute of each device ties its bulk to the body pin.} 0 -380 0 0 0.3 0.3 {}
N 200 -120 200 -30 {lab=a1}
N 100 -120 200 -120 {lab=a1}
N 200 30 200 120 {lab=a2}
N 200 120 300 120 {lab=a2}
N 560 -120 560 -30 {lab=b1}
N 460 -120 560 -120 {lab=b1}
N 560 30 560 120 {lab=b2}
N 560 120 660 120 {lab=b2}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RA
w='W*1u'
l='L*MA*1u'
model=rppd
body=body
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 560 0 0 0 {name=RB
w='W*1u'
l='L*1u'
model=rppd
body=body
spiceprefix=X
b=0
m='MB'
}
C {devices/iopin.sym} 100 -120 0 1 {name=p1 lab=a1}
C {devices/iopin.sym} 300 120 0 0 {name=p2 lab=a2}
C {devices/iopin.sym} 460 -120 0 1 {name=p3 lab=b1}
C {devices/iopin.sym} 660 120 0 0 {name=p4 lab=b2}
C {devices/iopin.sym} 100 220 0 1 {name=p5 lab=body}
