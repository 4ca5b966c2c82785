v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -40 60 40 {fill=0}
L 4 -90 -20 -60 -20 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=da dir=inout}
T {da} -55 -26 0 0 0.2 0.2 {}
L 4 -90 0 -60 0 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=db dir=inout}
T {db} -55 -6 0 0 0.2 0.2 {}
L 4 -90 20 -60 20 {}
B 5 -92.5 17.5 -87.5 22.5 {name=ga dir=inout}
T {ga} -55 14 0 0 0.2 0.2 {}
L 4 90 -20 60 -20 {}
B 5 87.5 -22.5 92.5 -17.5 {name=gb dir=inout}
T {gb} 55 -26 0 1 0.2 0.2 {}
L 4 90 0 60 0 {}
B 5 87.5 -2.5 92.5 2.5 {name=s dir=inout}
T {s} 55 -6 0 1 0.2 0.2 {}
L 4 90 20 60 20 {}
B 5 87.5 17.5 92.5 22.5 {name=body dir=inout}
T {body} 55 14 0 1 0.2 0.2 {}
T {@symname} -60 -65 0 0 0.2 0.2 {}
T {@name} -60 45 0 0 0.2 0.2 {}
