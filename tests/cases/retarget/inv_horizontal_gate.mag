magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 314 582
<< pwell >>
rect 29 -17 63 17
<< scnmos >>
rect 27 100 167 130
<< scpmoshvt >>
rect 80 297 110 497
<< ndiff >>
rect 27 47 167 100
rect 27 130 167 177
<< pdiff >>
rect 27 297 80 497
rect 110 297 167 497
<< ndiffc >>
rect 35 61 69 95
rect 121 135 155 169
<< pdiffc >>
rect 35 312 69 346
rect 35 380 69 414
rect 35 448 69 482
rect 121 306 155 340
rect 121 374 155 408
rect 121 442 155 476
<< poly >>
rect 80 21 110 47
rect 80 177 110 297
rect 80 497 110 523
rect 23 199 80 265
<< polycont >>
rect 33 215 67 249
<< locali >>
rect 0 -17 276 17
rect 35 17 69 179
rect 17 215 83 255
rect 121 51 155 493
rect 35 296 69 527
rect 0 527 276 561
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
<< metal1 >>
rect 0 -48 276 48
rect 0 496 276 592
<< labels >>
flabel locali 29 221 63 255 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 160 0 0 0 VGND
port 2 nsew ground bidirectional abutment
flabel pwell 29 -17 63 17 0 FreeSans 160 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell 29 527 63 561 0 FreeSans 160 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 160 0 0 0 VPWR
port 5 nsew power bidirectional abutment
flabel locali 121 221 155 255 0 FreeSans 160 0 0 0 Y
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 276 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 276 544
string MASKHINTS_NPC 0 195 276 269
string MASKHINTS_NSDM 0 -38 276 203
string MASKHINTS_PSDM 0 271 276 582
string MASKHINTS_STDCELL 0 0 276 544
<< end >>
