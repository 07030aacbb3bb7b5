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
B 5 -42.5 57.5 -37.5 62.5 {name=VGND dir=inout}
L 4 -40 60 -40 40 {}
T {VGND} -40 24 0 0 0.2 0.2 {hcenter=true}
B 5 37.5 57.5 42.5 62.5 {name=VNB dir=inout}
L 4 40 60 40 40 {}
T {VNB} 40 24 0 0 0.2 0.2 {hcenter=true}
B 5 37.5 -62.5 42.5 -57.5 {name=VPB dir=inout}
L 4 40 -60 40 -40 {}
T {VPB} 40 -36 0 0 0.2 0.2 {hcenter=true}
B 5 -42.5 -62.5 -37.5 -57.5 {name=VPWR dir=inout}
L 4 -40 -60 -40 -40 {}
T {VPWR} -40 -36 0 0 0.2 0.2 {hcenter=true}
B 5 97.5 -12.5 102.5 -7.5 {name=HI dir=out}
L 4 100 -10 80 -10 {}
T {HI} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=LO dir=out}
L 4 100 10 80 10 {}
T {LO} 75 4 0 1 0.2 0.2 {}
T {@symname} 0 64 0 0 0.2 0.2 {hcenter=true}
T {@name} 85 -60 0 0 0.2 0.2 {}
