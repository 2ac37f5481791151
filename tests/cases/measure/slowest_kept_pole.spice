* slowest_kept_pole: the follower into a 200 ps pole, which settles only in four times the first window
.subckt slowest_kept_pole A VGND VNB VPB VPWR X
efollow n1 VGND A VGND 1
rpole n1 X 20k
cpole X VGND 10f
.ends
