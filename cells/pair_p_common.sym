v {xschem version=3.4.7 file_version=1.2
* Device pair with a common source, PMOS
* The defaults are quoted on purpose. netgen evaluates the device
* expressions with plain numeric .subckt defaults as it reads the file,
* so the values of the calling instance would never reach LVS.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname W=@W L=@L NF=@NF MA=@MA MB=@MB"
template="name=x1 W='10' L='2' NF='2' MA='2' MB='2'"
}
V {}
S {}
E {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 60 -40 80 -40 {}
L 4 60 0 80 0 {}
L 4 0 60 0 80 {}
L 4 0 -80 0 -60 {}
B 4 -60 -60 60 60 {fill=false}
B 5 -82.5 -42.5 -77.5 -37.5 {name=da dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=db dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=ga dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=gb dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=s dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=body dir=inout}
T {@symname} 0 -15 0 0 0.25 0.25 {hcenter=true}
T {@name} -60 -95 0 0 0.2 0.2 {}
T {da} -55 -47.5 0 0 0.2 0.2 {}
T {ga} -55 -7.5 0 0 0.2 0.2 {}
T {db} 55 -47.5 0 1 0.2 0.2 {}
T {gb} 55 -7.5 0 1 0.2 0.2 {}
T {s} 0 35 0 0 0.2 0.2 {hcenter=true}
T {body} 0 -55 0 0 0.2 0.2 {hcenter=true}
T {W=@W L=@L NF=@NF} 65 55 0 0 0.2 0.2 {layer=13}
T {MA=@MA MB=@MB} 65 75 0 0 0.2 0.2 {layer=13}
