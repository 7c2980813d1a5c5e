* hs33_mux2_2: X = S ? A1 : A0. Hand-written LVS reference.
* MN0/MP0: SB = !S. MN1-MN4, MP1-MP4: clocked inverters, A0 enabled while
* S = 0, A1 while S = 1, common output Yi. MN5/MP5: X = !Yi, two fingers each.
.SUBCKT hs33_mux2_2 A0 A1 S X VDD VSS
MN0 SB S VSS VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MP0 SB S VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MN1 n0 SB VSS VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MN2 Yi A0 n0 VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MP1 p0 S VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MP2 Yi A0 p0 VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MN3 Yi A1 n1 VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MN4 n1 S VSS VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MP3 Yi A1 p1 VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MP4 p1 SB VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MN5 X Yi VSS VSS sg13_hv_nmos m=2 w=0.625u l=0.45u ng=1
MP5 X Yi VDD VDD sg13_hv_pmos m=2 w=0.945u l=0.45u ng=1
.ENDS
