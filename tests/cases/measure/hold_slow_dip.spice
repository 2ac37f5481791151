* hold_slow_dip: X held at VPWR through 11 kohm with 2 fF from A and 18 fF to VGND, so each edge of A kicks X by about 9% of vdd and it recovers in about 0.24 ns
.subckt hold_slow_dip A VGND VNB VPB VPWR X
rhold X VPWR 11k
ckick A X 2f
cnode X VGND 18f
.ends
