* hs33_decap_8: decoupling capacitor, 8 sites. Hand-written LVS reference.
* MN0: nMOS capacitor, gate on VDD over a channel on VSS; MP0: pMOS
* capacitor, gate on VSS over a channel on VDD (the kit's sg13g2_decap_4/8
* tie theirs the same way). L = 8 sites less the side margins and the
* contact end columns.
.SUBCKT hs33_decap_8 VDD VSS
MN0 VSS VDD VSS VSS sg13_hv_nmos m=1 w=0.625u l=2.73u ng=1
MP0 VDD VSS VDD VDD sg13_hv_pmos m=1 w=0.945u l=2.73u ng=1
.ENDS
