v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=VGND}
C {iopin.sym} -300 -60 0 0 {name=p2 lab=VNB}
C {iopin.sym} -300 -20 0 0 {name=p3 lab=VPB}
C {iopin.sym} -300 20 0 0 {name=p4 lab=VPWR}
T {Filler. The layout carries the rails, wells and implants across the gap and has no device.} -300 -160 0 0 0.3 0.3 {}
