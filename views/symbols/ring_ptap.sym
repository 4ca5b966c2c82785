v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 20 {fill=0}
L 4 -90 0 -60 0 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=body dir=inout}
T {body} -55 -6 0 0 0.2 0.2 {}
T {@symname} -60 -45 0 0 0.2 0.2 {}
T {@name} -60 25 0 0 0.2 0.2 {}
