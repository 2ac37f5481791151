* hold_cap: a plain 10 fF capacitor on input A, with X held at VPWR and Y at VGND through 1 kohm
.subckt hold_cap A VGND VNB VPB VPWR X Y
cpin A VGND 10f
rhigh X VPWR 1k
rlow Y VGND 1k
.ends
