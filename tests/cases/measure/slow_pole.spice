* slow_pole: the follower into a 120 ps pole, which needs more than the first window to settle
.subckt slow_pole A VGND VNB VPB VPWR X
efollow n1 VGND A VGND 1
rpole n1 X 12k
cpole X VGND 10f
.ends
