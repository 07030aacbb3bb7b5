magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 0 0 34 100
rect 60 0 9x 100
<< metal1 >>
rect -10 -20 120 20
<< labels >>
flabel locali 0 40 34 74 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel metal1 0 -17 34 17 0 FreeSans 160 0 0 0 VGND
<< properties >>
string FIXED_BBOX 0 0 92 544
string LEFclass CORE
<< end >>
