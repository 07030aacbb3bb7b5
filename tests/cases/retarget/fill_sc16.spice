* hand-written target netlist of the case fill.mag, with no device
.subckt fill_sc16 VGND VNB VPB VPWR
.ends
