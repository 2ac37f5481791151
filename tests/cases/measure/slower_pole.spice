* slower_pole: the follower into a 400 ps pole, which settles in neither window
.subckt slower_pole A VGND VNB VPB VPWR X
efollow n1 VGND A VGND 1
rpole n1 X 40k
cpole X VGND 10f
.ends
