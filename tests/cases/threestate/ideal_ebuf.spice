* Ideal three-state buffer for the hand cases of tests/test_threestate.py
* Z is switched through 1 kOhm to VPWR while A is high, or to VGND while A is low, as long as TE_B is below
* half of VPWR. Each switch turns at exactly 0.9 V of its control, the middle of the 1.8 V swing at tt.
.model enable_switch sw vt=0.9 vh=0 ron=1k roff=1e15
.model data_switch sw vt=0.9 vh=0 ron=1m roff=1e15
.subckt ideal_ebuf A TE_B VGND VNB VPB VPWR Z
benable enable 0 v=1.8-v(TE_B)
bfalse inverse 0 v=1.8-v(A)
supper Z upper enable 0 enable_switch
sup upper VPWR A 0 data_switch
slower Z lower enable 0 enable_switch
sdown lower VGND inverse 0 data_switch
.ends
