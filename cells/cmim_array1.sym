v {xschem version=3.4.7 file_version=1.2
* Binary-weighted MIM capacitor bank, 1 bit
* The defaults are quoted on purpose. netgen evaluates the device
* expressions with plain numeric .subckt defaults as it reads the file,
* so the values of the calling instance would never reach LVS.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname W=@W L=@L MA=@MA"
template="name=x1 W='3' L='3' MA='1'"
}
V {}
S {}
E {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 0 60 0 80 {}
B 4 -60 -60 60 60 {fill=false}
B 5 -82.5 -2.5 -77.5 2.5 {name=top dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=b0 dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=body dir=inout}
T {@symname} 0 -50 0 0 0.25 0.25 {hcenter=true}
T {@name} -60 -80 0 0 0.2 0.2 {}
T {top} -55 -7.5 0 0 0.2 0.2 {}
T {b0} 55 -7.5 0 1 0.2 0.2 {}
T {body} 0 40 0 0 0.2 0.2 {hcenter=true}
T {W=@W L=@L} 65 55 0 0 0.2 0.2 {layer=13}
T {MA=@MA} 65 75 0 0 0.2 0.2 {layer=13}
