* MP1 without its width
.subckt stiltra_sc16__buf_2 A VGND VNB VPB VPWR X
XMN1 an A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=1.04 nf=1 m=1
XMP1 an A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 nf=1 m=1
XMN2 X an VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=1.04 nf=1 m=1
XMP2 X an VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.58 nf=1 m=1
.ends
