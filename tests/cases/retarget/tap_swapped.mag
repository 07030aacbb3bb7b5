magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 130 582
<< nsubdiff >>
rect 29 64 63 92
rect 29 126 63 154
<< psubdiff >>
rect 29 390 63 418
rect 29 452 63 480
<< nsubdiffcont >>
rect 29 92 63 126
<< psubdiffcont >>
rect 29 418 63 452
<< locali >>
rect 0 -17 92 17
rect 29 17 63 92
rect 29 126 63 142
rect 29 402 63 418
rect 29 452 63 527
rect 0 527 92 561
<< viali >>
rect 29 -17 63 17
rect 29 527 63 561
<< metal1 >>
rect 0 -48 92 48
rect 0 496 92 592
<< labels >>
flabel metal1 29 -17 63 17 0 FreeSans 160 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel metal1 29 527 63 561 0 FreeSans 160 0 0 0 VPWR
port 2 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 92 544
string LEFclass CORE WELLTAP
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 92 544
string MASKHINTS_NSDM 0 -38 92 38 0 38 92 195
string MASKHINTS_PSDM 0 279 92 506 0 506 92 582
<< end >>
