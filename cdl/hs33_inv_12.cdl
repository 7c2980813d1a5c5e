* hs33_inv_12: Y = !A, 12 fingers. Hand-written LVS reference (kit CDL form).
.SUBCKT hs33_inv_12 A Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos m=12 w=0.625u l=0.45u ng=1
MP0 Y A VDD VDD sg13_hv_pmos m=12 w=0.945u l=0.45u ng=1
.ENDS
