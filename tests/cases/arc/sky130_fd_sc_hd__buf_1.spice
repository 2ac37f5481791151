* switch buffer on buf_1's ports, for fast runs of the characterisation flow
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
sup VPWR X A VGND closes
sdown X VGND VPWR A closes
cinside X VGND 2f
cpin A VGND 1f
rwell VPB VNB 1g
.model closes sw vt=0.9 vh=0 ron=2k roff=1e12
.ends
