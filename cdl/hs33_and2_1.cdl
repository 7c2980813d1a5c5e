* hs33_and2_1: X = A & B: a NAND2 (n1; nMOS A nearest n1) and an inverter. Hand-written LVS reference.
.SUBCKT hs33_and2_1 A B X VDD VSS
MN0 n1 A n0 VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MN1 n0 B VSS VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MP0 n1 A VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MP1 n1 B VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MN2 X n1 VSS VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MP2 X n1 VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
.ENDS
