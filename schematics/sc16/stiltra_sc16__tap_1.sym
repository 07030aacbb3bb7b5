v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 80 -40 80 40 {}
B 5 -2.5 57.5 2.5 62.5 {name=VGND dir=inout}
L 4 0 60 0 40 {}
T {VGND} 0 24 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 -62.5 2.5 -57.5 {name=VPWR dir=inout}
L 4 0 -60 0 -40 {}
T {VPWR} 0 -36 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 64 0 0 0.2 0.2 {hcenter=true}
T {@name} 85 -60 0 0 0.2 0.2 {}
