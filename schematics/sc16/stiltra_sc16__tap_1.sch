v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=VGND}
C {iopin.sym} -300 -60 0 0 {name=p2 lab=VPWR}
T {Well and substrate tap. The layout ties the substrate to VGND and the nwell to VPWR.} -300 -160 0 0 0.3 0.3 {}
