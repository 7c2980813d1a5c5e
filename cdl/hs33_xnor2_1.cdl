* hs33_xnor2_1: Y = !(A ^ B) in two static stages: n1 = !(A & B) (nMOS B
* nearest n1), then Y = !((A | B) & n1) (an O21AI with n1 as its B1: nMOS n1
* nearest Y, then A || B; pMOS n1 beside the A-B stack, A nearest VDD).
* 10 devices, no input inverters. Hand-written LVS reference.
.SUBCKT hs33_xnor2_1 A B Y VDD VSS
MN0 n1 B n0 VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MN1 n0 A VSS VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MP0 n1 A VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MP1 n1 B VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MN2 Y n1 n2 VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MN3 n2 A VSS VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MN4 n2 B VSS VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MP2 Y n1 VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MP3 p0 A VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MP4 Y B p0 VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
.ENDS
