* hs33_dlhq_1: positive-level latch, Q follows D while GATE = 1, holds while
* GATE = 0 (the function of the kit's sg13g2_dlhq_1). Hand-written LVS reference.
* MN0/MP0: gb = !GATE. MN1/MN2, MP1/MP2: input clocked inverter, Yi = !D
* while GATE = 1. MN3/MN4, MP3/MP4: feedback clocked inverter, Yi = !Q while
* GATE = 0. MN5/MP5: Q = !Yi (Q drives the feedback; Yi only gates).
.SUBCKT hs33_dlhq_1 D GATE Q VDD VSS
MN0 gb GATE VSS VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MP0 gb GATE VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MN1 n0 GATE VSS VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MN2 Yi D n0 VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MP1 p0 gb VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MP2 Yi D p0 VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MN3 Yi gb n1 VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MN4 n1 Q VSS VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MP3 Yi GATE p1 VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MP4 p1 Q VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MN5 Q Yi VSS VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MP5 Q Yi VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
.ENDS
