* hold_resistor: 10 kohm from input A to VPWR, with X held at VGND through 1 kohm
.subckt hold_resistor A VGND VNB VPB VPWR X
rpull A VPWR 10k
rlow X VGND 1k
.ends
