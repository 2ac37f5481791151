* diode_reverse: a diode from VGND to VPWR, reversed by vdd, whose saturation current of 2 fA at 25 C carries the leakage
.subckt diode_reverse A VGND VNB VPB VPWR X
.model dsat d is=2e-15 n=1 tnom=25
dsat VGND VPWR dsat
efollow X VGND A VGND 1
.ends
