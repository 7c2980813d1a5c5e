* hs33_clkbuf_16: X = A, clock buffer: stage 1 8 finger(s), stage 2 16. Hand-written LVS reference.
.SUBCKT hs33_clkbuf_16 A X VDD VSS
MN0 net1 A VSS VSS sg13_hv_nmos m=8 w=0.625u l=0.45u ng=1
MP0 net1 A VDD VDD sg13_hv_pmos m=8 w=0.945u l=0.45u ng=1
MN1 X net1 VSS VSS sg13_hv_nmos m=16 w=0.625u l=0.45u ng=1
MP1 X net1 VDD VDD sg13_hv_pmos m=16 w=0.945u l=0.45u ng=1
.ENDS
