v {xschem version=3.4.7 file_version=1.2
* Binary-weighted MIM capacitor bank, 5 bits
* The defaults are quoted on purpose. netgen evaluates the device
* expressions with plain numeric .subckt defaults as it reads the file,
* so the values of the calling instance would never reach LVS.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname W=@W L=@L MA=@MA MB=@MB MC=@MC MD=@MD ME=@ME"
template="name=x1 W='3' L='3' MA='1' MB='2' MC='4' MD='8' ME='16'"
}
V {}
S {}
E {}
L 4 -80 0 -60 0 {}
L 4 60 -80 80 -80 {}
L 4 60 -40 80 -40 {}
L 4 60 0 80 0 {}
L 4 60 40 80 40 {}
L 4 60 80 80 80 {}
L 4 0 120 0 140 {}
B 4 -60 -120 60 120 {fill=false}
B 5 -82.5 -2.5 -77.5 2.5 {name=top dir=inout}
B 5 77.5 -82.5 82.5 -77.5 {name=b0 dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=b1 dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=b2 dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=b3 dir=inout}
B 5 77.5 77.5 82.5 82.5 {name=b4 dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=body dir=inout}
T {@symname} 0 -110 0 0 0.25 0.25 {hcenter=true}
T {@name} -60 -140 0 0 0.2 0.2 {}
T {top} -55 -7.5 0 0 0.2 0.2 {}
T {b0} 55 -87.5 0 1 0.2 0.2 {}
T {b1} 55 -47.5 0 1 0.2 0.2 {}
T {b2} 55 -7.5 0 1 0.2 0.2 {}
T {b3} 55 32.5 0 1 0.2 0.2 {}
T {b4} 55 72.5 0 1 0.2 0.2 {}
T {body} 0 100 0 0 0.2 0.2 {hcenter=true}
T {W=@W L=@L} 65 115 0 0 0.2 0.2 {layer=13}
T {MA=@MA MB=@MB MC=@MC MD=@MD ME=@ME} 65 135 0 0 0.2 0.2 {layer=13}
