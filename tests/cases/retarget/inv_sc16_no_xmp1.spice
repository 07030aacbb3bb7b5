* the target netlist of the case inv.mag without its pull-up XMP1
.subckt inv_sc16 A VGND VNB VPB VPWR Y
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=1.30 nf=1 m=1
.ends
