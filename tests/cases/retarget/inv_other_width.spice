* the schematic of the case inv.mag with XMN1 0.05 um narrower than drawn
.subckt inv A VGND VNB VPB VPWR Y
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.60 nf=1 m=1
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.00 nf=1 m=1
.ends
