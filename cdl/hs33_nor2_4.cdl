* hs33_nor2_4: Y = !(A | B), four fingers per device: nMOS in parallel, four pMOS stacks (A nearest VDD). Hand-written LVS reference.
.SUBCKT hs33_nor2_4 A B Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos m=4 w=0.625u l=0.45u ng=1
MN1 Y B VSS VSS sg13_hv_nmos m=4 w=0.625u l=0.45u ng=1
MP0 p0 A VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MP1 Y B p0 VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MP2 p1 A VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MP3 Y B p1 VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MP4 p2 A VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MP5 Y B p2 VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MP6 p3 A VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MP7 Y B p3 VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
.ENDS
