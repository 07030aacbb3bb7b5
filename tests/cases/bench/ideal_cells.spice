* Ideal stand-ins for the swing bench's cells. The adder's outputs settle at
* set fractions of VPWR, so the bench's worst levels are known in advance.
.subckt stiltra_sc8__inv_1 A VGND VNB VPB VPWR Y
by y 0 v = v(vpwr) * (v(a) < 0.5 * v(vpwr))
.ends

.subckt stiltra_sc8__fa14_1 A B CIN VGND VNB VPB VPWR COUT SUM
+ sum_high=1 sum_low=0 cout_high=1 cout_low=0
ba a_bit 0 v = v(a) > 0.5 * v(vpwr)
bb b_bit 0 v = v(b) > 0.5 * v(vpwr)
bc c_bit 0 v = v(cin) > 0.5 * v(vpwr)
bx half 0 v = v(a_bit) + v(b_bit) - 2 * v(a_bit) * v(b_bit)
bsum sum 0 v = v(vpwr) * (v(half) + v(c_bit) - 2 * v(half) * v(c_bit) > 0.5 ? sum_high : sum_low)
bcout cout 0 v = v(vpwr) * (v(a_bit) * v(b_bit) + v(c_bit) * v(half) > 0.5 ? cout_high : cout_low)
.ends
