* cap_pin: a plain 10 fF capacitor on input A, with an ideal follower to X so that an arc exists
.subckt cap_pin A VGND VNB VPB VPWR X
cpin A VGND 10f
efollow X VGND A VGND 1
.ends
