* hs33_a21oi_1: Y = !(A1 & A2 | B1). nMOS: A1-A2 stack (A1 nearest Y) beside B1;
* pMOS: A1 || A2 from VDD to p0, then B1 to Y. Hand-written LVS reference.
.SUBCKT hs33_a21oi_1 A1 A2 B1 Y VDD VSS
MN0 Y A1 n0 VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MN1 n0 A2 VSS VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MN2 Y B1 VSS VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MP0 p0 A1 VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MP1 p0 A2 VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MP2 Y B1 p0 VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
.ENDS
