* hs33_nand2_1: Y = !(A & B). nMOS in series (A nearest Y), pMOS in parallel. Hand-written LVS reference.
.SUBCKT hs33_nand2_1 A B Y VDD VSS
MN0 Y A n0 VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MN1 n0 B VSS VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MP0 Y A VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MP1 Y B VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
.ENDS
