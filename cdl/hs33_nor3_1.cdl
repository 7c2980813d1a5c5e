* hs33_nor3_1: Y = !(A | B | C). nMOS in parallel, pMOS in series (A nearest VDD). Hand-written LVS reference.
.SUBCKT hs33_nor3_1 A B C Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MN1 Y B VSS VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MN2 Y C VSS VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MP0 p0 A VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MP1 p1 B p0 VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MP2 Y C p1 VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
.ENDS
