* rc_pole: an ideal follower into one RC pole, for the measurement tests
* R = 10 kohm and C = 10 fF give RC = 100 ps before any load is added at X
.subckt rc_pole A VGND VNB VPB VPWR X
efollow n1 VGND A VGND 1
rpole n1 X 10k
cpole X VGND 10f
.ends
