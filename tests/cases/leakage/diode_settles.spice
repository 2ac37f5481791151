* diode_settles: a reverse diode from VGND to VPWR, which carries gmin alone, beside 6.25e15 ohm across the rails
.subckt diode_settles A VGND VNB VPB VPWR X
.model dleak d is=1e-22
dgmin VGND VPWR dleak
rrail VPWR VGND 6.25e15
efollow X VGND A VGND 1
.ends
