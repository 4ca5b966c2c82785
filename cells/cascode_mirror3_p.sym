v {xschem version=3.4.7 file_version=1.2
* Cascoded current mirror with three outputs, PMOS
* The defaults are quoted on purpose. netgen evaluates the device
* expressions with plain numeric .subckt defaults as it reads the file,
* so the values of the calling instance would never reach LVS.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname W=@W L=@L NF=@NF WC=@WC LC=@LC NFC=@NFC MA=@MA MB=@MB MC=@MC MD=@MD"
template="name=x1 W='10' L='2' NF='2' WC='10' LC='2' NFC='2' MA='2' MB='2' MC='2' MD='2'"
}
V {}
S {}
E {}
L 4 -80 -40 -60 -40 {}
L 4 -80 20 -60 20 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 0 60 0 80 {}
B 4 -60 -60 60 60 {fill=false}
B 5 -82.5 -42.5 -77.5 -37.5 {name=iin dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=iout dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=iout2 dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=iout3 dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=vcas dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=body dir=inout}
T {@symname} 0 -15 0 0 0.25 0.25 {hcenter=true}
T {@name} 60 -80 0 1 0.2 0.2 {}
T {iin} -55 -47.5 0 0 0.2 0.2 {}
T {vcas} -55 12.5 0 0 0.2 0.2 {}
T {iout} 55 -47.5 0 1 0.2 0.2 {}
T {iout2} 55 -27.5 0 1 0.2 0.2 {}
T {iout3} 55 -7.5 0 1 0.2 0.2 {}
T {body} 0 35 0 0 0.2 0.2 {hcenter=true}
T {W=@W L=@L NF=@NF} 65 15 0 0 0.2 0.2 {layer=13}
T {WC=@WC LC=@LC NFC=@NFC} 65 35 0 0 0.2 0.2 {layer=13}
T {MA=@MA MB=@MB MC=@MC MD=@MD} 65 55 0 0 0.2 0.2 {layer=13}
