v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {W and L in um are the sides of one unit capacitor.
MA and MB count the units of bits 0 and 1.
The dummy units have both plates on body and LVS drops them as shorted,
so no device is drawn for them and the body pin reaches no device.} 0 -360 0 0 0.3 0.3 {}
N 100 -120 200 -120 {lab=top}
N 200 -120 200 -30 {lab=top}
N 200 -120 360 -120 {lab=top}
N 360 -120 360 -30 {lab=top}
N 200 30 200 120 {lab=b0}
N 360 30 360 120 {lab=b1}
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
C {devices/iopin.sym} 100 -120 0 1 {name=p1 lab=top}
C {devices/iopin.sym} 200 120 1 0 {name=p2 lab=b0}
C {devices/iopin.sym} 360 120 1 0 {name=p3 lab=b1}
C {devices/iopin.sym} 100 220 0 1 {name=p4 lab=body}
