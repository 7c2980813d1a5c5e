* hs33_nand2_4: Y = !(A & B), four fingers per device: four nMOS stacks (A nearest Y), pMOS in parallel. Hand-written LVS reference.
.SUBCKT hs33_nand2_4 A B Y VDD VSS
MN0 Y A n0 VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MN1 n0 B VSS VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MN2 Y A n1 VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MN3 n1 B VSS VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MN4 Y A n2 VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MN5 n2 B VSS VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MN6 Y A n3 VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MN7 n3 B VSS VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MP0 Y A VDD VDD sg13_hv_pmos m=4 w=0.945u l=0.45u ng=1
MP1 Y B VDD VDD sg13_hv_pmos m=4 w=0.945u l=0.45u ng=1
.ENDS
