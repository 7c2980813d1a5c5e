* hs33_o21ai_1: Y = !((A1 | A2) & B1). nMOS: B1 from Y to n0, then A1 || A2 to VSS;
* pMOS: A1-A2 stack (A1 nearest VDD) beside B1. Hand-written LVS reference.
.SUBCKT hs33_o21ai_1 A1 A2 B1 Y VDD VSS
MN0 Y B1 n0 VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MN1 n0 A1 VSS VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MN2 n0 A2 VSS VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MP0 Y B1 VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MP1 p0 A1 VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MP2 Y A2 p0 VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
.ENDS
