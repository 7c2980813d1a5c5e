* hs33_xor2_1: X = A ^ B in two static stages: n1 = !(A | B) (pMOS B nearest
* VDD), then X = !(A & B | n1) (an A21OI with n1 as its B1: nMOS A nearest X;
* pMOS A || B from VDD, then n1). 10 devices, no input inverters.
* Hand-written LVS reference.
.SUBCKT hs33_xor2_1 A B X VDD VSS
MN0 n1 A VSS VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MN1 n1 B VSS VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MP0 p0 B VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MP1 n1 A p0 VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MN2 X A n2 VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MN3 n2 B VSS VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MN4 X n1 VSS VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MP2 p1 A VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MP3 p1 B VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MP4 X n1 p1 VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
.ENDS
