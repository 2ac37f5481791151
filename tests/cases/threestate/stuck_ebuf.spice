* Three-state buffer whose driver never turns off, for tests/test_threestate.py
* Z follows A through 1 kOhm whatever TE_B does.
.model data_switch sw vt=0.9 vh=0 ron=1k roff=1e15
.subckt stuck_ebuf A TE_B VGND VNB VPB VPWR Z
bfalse inverse 0 v=1.8-v(A)
sup Z VPWR A 0 data_switch
sdown Z VGND inverse 0 data_switch
.ends
