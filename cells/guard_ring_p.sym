v {xschem version=3.4.7 file_version=1.2
* Guard ring, ptap
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 40 0 60 {}
B 4 -40 -40 40 40 {fill=false}
B 4 -30 -30 30 30 {fill=false}
B 5 -2.5 57.5 2.5 62.5 {name=body dir=inout}
T {@symname} 0 -60 0 0 0.25 0.25 {hcenter=true}
T {@name} 45 -40 0 0 0.2 0.2 {}
T {body} 5 45 0 0 0.2 0.2 {}
