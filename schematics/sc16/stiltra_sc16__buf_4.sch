v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN1 L=0.15 W=1.30 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -60 100 -20 100 {lab=A}
C {lab_pin.sym} -60 100 0 0 {name=l1 sig_type=std_logic lab=A}
N 20 70 60 70 {lab=an}
C {lab_pin.sym} 60 70 0 1 {name=l2 sig_type=std_logic lab=an}
N 20 100 60 100 {lab=VNB}
C {lab_pin.sym} 60 100 0 1 {name=l3 sig_type=std_logic lab=VNB}
N 20 130 60 130 {lab=VGND}
C {lab_pin.sym} 60 130 0 1 {name=l4 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -100 0 0 {name=MP1 L=0.15 W=2.00 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
N -60 -100 -20 -100 {lab=A}
C {lab_pin.sym} -60 -100 0 0 {name=l5 sig_type=std_logic lab=A}
N 20 -130 60 -130 {lab=VPWR}
C {lab_pin.sym} 60 -130 0 1 {name=l6 sig_type=std_logic lab=VPWR}
N 20 -100 60 -100 {lab=VPB}
C {lab_pin.sym} 60 -100 0 1 {name=l7 sig_type=std_logic lab=VPB}
N 20 -70 60 -70 {lab=an}
C {lab_pin.sym} 60 -70 0 1 {name=l8 sig_type=std_logic lab=an}
C {sky130_fd_pr/nfet_01v8.sym} 240 100 0 0 {name=MN2 L=0.15 W=2.60 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 180 100 220 100 {lab=an}
C {lab_pin.sym} 180 100 0 0 {name=l9 sig_type=std_logic lab=an}
N 260 70 300 70 {lab=X}
C {lab_pin.sym} 300 70 0 1 {name=l10 sig_type=std_logic lab=X}
N 260 100 300 100 {lab=VNB}
C {lab_pin.sym} 300 100 0 1 {name=l11 sig_type=std_logic lab=VNB}
N 260 130 300 130 {lab=VGND}
C {lab_pin.sym} 300 130 0 1 {name=l12 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 240 -100 0 0 {name=MP2 L=0.15 W=4.00 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
N 180 -100 220 -100 {lab=an}
C {lab_pin.sym} 180 -100 0 0 {name=l13 sig_type=std_logic lab=an}
N 260 -130 300 -130 {lab=VPWR}
C {lab_pin.sym} 300 -130 0 1 {name=l14 sig_type=std_logic lab=VPWR}
N 260 -100 300 -100 {lab=VPB}
C {lab_pin.sym} 300 -100 0 1 {name=l15 sig_type=std_logic lab=VPB}
N 260 -70 300 -70 {lab=X}
C {lab_pin.sym} 300 -70 0 1 {name=l16 sig_type=std_logic lab=X}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=A}
C {iopin.sym} -300 -60 0 0 {name=p2 lab=VGND}
C {iopin.sym} -300 -20 0 0 {name=p3 lab=VNB}
C {iopin.sym} -300 20 0 0 {name=p4 lab=VPB}
C {iopin.sym} -300 60 0 0 {name=p5 lab=VPWR}
C {opin.sym} -300 100 0 0 {name=p6 lab=X}
