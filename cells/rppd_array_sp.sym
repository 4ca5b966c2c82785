v {xschem version=3.4.7 file_version=1.2
* Poly resistor segments, A series, B parallel
* The defaults are quoted on purpose. netgen evaluates the device
* expressions with plain numeric .subckt defaults as it reads the file,
* so the values of the calling instance would never reach LVS.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname W=@W L=@L MA=@MA MB=@MB"
template="name=x1 W='0.5' L='2' MA='2' MB='2'"
}
V {}
S {}
E {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 20 80 20 {}
L 4 0 60 0 80 {}
B 4 -60 -60 60 60 {fill=false}
B 5 -82.5 -22.5 -77.5 -17.5 {name=a1 dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=a2 dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=b1 dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=b2 dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=body dir=inout}
T {@symname} 0 -50 0 0 0.25 0.25 {hcenter=true}
T {@name} -60 -80 0 0 0.2 0.2 {}
T {a1} -55 -27.5 0 0 0.2 0.2 {}
T {a2} 55 -27.5 0 1 0.2 0.2 {}
T {b1} -55 12.5 0 0 0.2 0.2 {}
T {b2} 55 12.5 0 1 0.2 0.2 {}
T {body} 0 35 0 0 0.2 0.2 {hcenter=true}
T {W=@W L=@L} 65 55 0 0 0.2 0.2 {layer=13}
T {MA=@MA MB=@MB} 65 75 0 0 0.2 0.2 {layer=13}
