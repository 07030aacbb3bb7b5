magic
tech sky130A
magscale 1 2
timestamp 1
<< properties >>
string MASKHINTS_HVTP 0 250 276
<< end >>
