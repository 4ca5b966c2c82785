v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -30 60 30 {fill=0}
L 4 -90 -10 -60 -10 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=vdd dir=inout}
T {vdd} -55 -16 0 0 0.2 0.2 {}
L 4 -90 10 -60 10 {}
B 5 -92.5 7.5 -87.5 12.5 {name=vss dir=inout}
T {vss} -55 4 0 0 0.2 0.2 {}
L 4 90 0 60 0 {}
B 5 87.5 -2.5 92.5 2.5 {name=a dir=inout}
T {a} 55 -6 0 1 0.2 0.2 {}
T {@symname} -60 -55 0 0 0.2 0.2 {}
T {@name} -60 35 0 0 0.2 0.2 {}
