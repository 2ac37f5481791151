* switch inverter on inv_1's ports, for fast runs of the characterisation flow
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
sup VPWR Y VPWR A closes
sdown Y VGND A VGND closes
cinside Y VGND 2f
cpin A VGND 1f
rwell VPB VNB 1g
.model closes sw vt=0.9 vh=0 ron=2k roff=1e12
.ends
