* hold_stuck_dip: X held at VPWR through 1 Gohm with 2.2 fF from A and 17.8 fF to VGND, so each edge of A kicks X by 10% of vdd and it recovers in about 22 us
.subckt hold_stuck_dip A VGND VNB VPB VPWR X
rhold X VPWR 1G
ckick A X 2.2f
cnode X VGND 17.8f
.ends
