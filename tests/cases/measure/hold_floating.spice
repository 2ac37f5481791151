* hold_floating: node n1 is tied to VPWR through a switch while A is low and floats while A is high, with X held at VGND through 1 kohm
.subckt hold_floating A VGND VNB VPB VPWR X
stie VPWR n1 VPWR A tie
cnode n1 VGND 10f
rleak n1 VGND 1e12
rlow X VGND 1k
.model tie sw vt=0.9 vh=0 ron=5k roff=1e15
.ends
