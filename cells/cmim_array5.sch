v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {W and L in um are the sides of one unit capacitor.
MA to ME count the units of bits 0 to 4.
The dummy units have both plates on body and LVS drops them as shorted,
so no device is drawn for them and the body pin reaches no device.} 0 -360 0 0 0.3 0.3 {}
N 100 -120 200 -120 {lab=top}
N 200 -120 200 -30 {lab=top}
N 200 -120 360 -120 {lab=top}
N 360 -120 360 -30 {lab=top}
N 360 -120 520 -120 {lab=top}
N 520 -120 520 -30 {lab=top}
N 520 -120 680 -120 {lab=top}
N 680 -120 680 -30 {lab=top}
N 680 -120 840 -120 {lab=top}
N 840 -120 840 -30 {lab=top}
N 200 30 200 120 {lab=b0}
N 360 30 360 120 {lab=b1}
N 520 30 520 120 {lab=b2}
N 680 30 680 120 {lab=b3}
N 840 30 840 120 {lab=b4}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CA
model=cap_cmim
w='W*1u'
l='L*1u'
m='MA'
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=CB
model=cap_cmim
w='W*1u'
l='L*1u'
m='MB'
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=CC
model=cap_cmim
w='W*1u'
l='L*1u'
m='MC'
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 680 0 0 0 {name=CD
model=cap_cmim
w='W*1u'
l='L*1u'
m='MD'
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=CE
model=cap_cmim
w='W*1u'
l='L*1u'
m='ME'
spiceprefix=X
}
C {devices/iopin.sym} 100 -120 0 1 {name=p1 lab=top}
C {devices/iopin.sym} 200 120 1 0 {name=p2 lab=b0}
C {devices/iopin.sym} 360 120 1 0 {name=p3 lab=b1}
C {devices/iopin.sym} 520 120 1 0 {name=p4 lab=b2}
C {devices/iopin.sym} 680 120 1 0 {name=p5 lab=b3}
C {devices/iopin.sym} 840 120 1 0 {name=p6 lab=b4}
C {devices/iopin.sym} 100 220 0 1 {name=p7 lab=body}
