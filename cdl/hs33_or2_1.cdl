* hs33_or2_1: X = A | B: a NOR2 (n1; pMOS A nearest VDD) and an inverter. Hand-written LVS reference.
.SUBCKT hs33_or2_1 A B X VDD VSS
MN0 n1 A VSS VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MN1 n1 B VSS VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MP0 p0 A VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MP1 n1 B p0 VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MN2 X n1 VSS VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MP2 X n1 VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
.ENDS
