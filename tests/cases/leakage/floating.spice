* floating: 1 pA into a node that only a capacitor holds, which has no operating point
.subckt floating A VGND VNB VPB VPWR X
ifill VPWR inner 1p
cinner inner VGND 1f
efollow X VGND A VGND 1
.ends
