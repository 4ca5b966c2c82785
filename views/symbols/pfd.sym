v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -50 60 50 {fill=0}
L 4 -90 -30 -60 -30 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=vdd dir=inout}
T {vdd} -55 -36 0 0 0.2 0.2 {}
L 4 -90 -10 -60 -10 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=vss dir=inout}
T {vss} -55 -16 0 0 0.2 0.2 {}
L 4 -90 10 -60 10 {}
B 5 -92.5 7.5 -87.5 12.5 {name=ref dir=inout}
T {ref} -55 4 0 0 0.2 0.2 {}
L 4 -90 30 -60 30 {}
B 5 -92.5 27.5 -87.5 32.5 {name=fb dir=inout}
T {fb} -55 24 0 0 0.2 0.2 {}
L 4 90 -30 60 -30 {}
B 5 87.5 -32.5 92.5 -27.5 {name=up dir=inout}
T {up} 55 -36 0 1 0.2 0.2 {}
L 4 90 -10 60 -10 {}
B 5 87.5 -12.5 92.5 -7.5 {name=upb dir=inout}
T {upb} 55 -16 0 1 0.2 0.2 {}
L 4 90 10 60 10 {}
B 5 87.5 7.5 92.5 12.5 {name=dn dir=inout}
T {dn} 55 4 0 1 0.2 0.2 {}
L 4 90 30 60 30 {}
B 5 87.5 27.5 92.5 32.5 {name=dnb dir=inout}
T {dnb} 55 24 0 1 0.2 0.2 {}
T {@symname} -60 -75 0 0 0.2 0.2 {}
T {@name} -60 55 0 0 0.2 0.2 {}
