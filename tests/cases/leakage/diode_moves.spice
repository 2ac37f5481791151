* diode_moves: a reverse diode from VGND to VPWR, which carries gmin alone, beside 1e17 ohm across the rails
.subckt diode_moves A VGND VNB VPB VPWR X
.model dleak d is=1e-22
dgmin VGND VPWR dleak
rrail VPWR VGND 1e17
efollow X VGND A VGND 1
.ends
