* resistors: 1 Gohm across the rails, 2 Gohm across the wells, 4 Gohm from A to VGND and 8 Gohm from VPWR to A
.subckt resistors A VGND VNB VPB VPWR X
rrail VPWR VGND 1g
rwell VPB VNB 2g
rdown A VGND 4g
rup VPWR A 8g
efollow X VGND A VGND 1
.ends
