* hs33_lgcp_1: integrated clock gate, GCLK = CLK & q, q = GATE latched while
* CLK = 0 (the function of the kit's sg13g2_lgcp_1). Hand-written LVS reference.
* MN0/MP0: ckb = !CLK. MN1/MN2, MP1/MP2: input clocked inverter, Yi = !GATE
* while CLK = 0. MN3/MN4, MP3/MP4: feedback clocked inverter, Yi = !q while
* CLK = 1. MN5/MN6, MP5/MP6: GCLK = NOR(ckb, Yi) = CLK & q (the pMOS stack
* VDD - ckb - Yi - GCLK). MN7/MP7: q = !Yi, the latch's own output.
.SUBCKT hs33_lgcp_1 CLK GATE GCLK VDD VSS
MN0 ckb CLK VSS VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MP0 ckb CLK VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MN1 n0 ckb VSS VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MN2 Yi GATE n0 VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MP1 p0 CLK VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MP2 Yi GATE p0 VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MN3 Yi CLK n1 VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MN4 n1 q VSS VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MP3 Yi ckb p1 VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MP4 p1 q VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MN5 GCLK ckb VSS VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MN6 GCLK Yi VSS VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MP5 p2 ckb VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MP6 GCLK Yi p2 VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MN7 q Yi VSS VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MP7 q Yi VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
.ENDS
