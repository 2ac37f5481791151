* leak_resistor: 1 Gohm from VPWR to VGND, 2 Gohm from VPB to VNB, and a follower from A to X
.subckt leak_resistor A VGND VNB VPB VPWR X
rrail VPWR VGND 1g
rwell VPB VNB 2g
efollow X VGND A VGND 1
.ends
