** made-up cells in the shape xschem writes with lvs_netlist set
.subckt stiltra_case__inv A VGND VNB VPB VPWR Y
XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XM2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 m=1
.ends

.subckt stiltra_case__adder A B CIN
+ VGND VNB VPB
+ VPWR COUT SUM
XM1 COUT A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65
+ nf=1 m=1
.ends
.end
