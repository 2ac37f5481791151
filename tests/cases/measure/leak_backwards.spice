* leak_backwards: a current source that pushes 1 nA back into VPWR, which no real cell can do
.subckt leak_backwards A VGND VNB VPB VPWR X
iback VGND VPWR 1n
efollow X VGND A VGND 1
.ends
