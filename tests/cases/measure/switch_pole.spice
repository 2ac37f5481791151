* switch_pole: A switches X between VPWR and VGND through 1 kohm, with 10 fF inside the cell at X
.subckt switch_pole A VGND VNB VPB VPWR X
sup VPWR X A VGND closes_high
sdown X VGND VGND A closes_low
cinside X VGND 10f
.model closes_high sw vt=0.9 vh=0 ron=1k roff=1e15
.model closes_low sw vt=-0.9 vh=0 ron=1k roff=1e15
.ends
