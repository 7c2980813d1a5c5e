* hs33_tcff21: positive-edge D flip-flop, Q = D sampled at CLK rise.
* 21 transistors, single-phase CLK, no local clock inverter.
* After the topologically compressed flop as 000_b0e21e42d7014050.txt Sec. II
* (Fig. 2c) words it: one clocked nMOS (NM6) shared by the two discharging
* paths of the slave, the slave's pull-ups on virtual VDD nodes (e, f) that
* a data-gated pMOS or a clocked pMOS keeps high. Circuit derived here, see
* docs/flops_circuit.md (and why the stack-written master was dropped).
.SUBCKT hs33_tcff21 D CLK Q VDD VSS
* Master latch (transparent while CLK=0): dual-rail pMOS passes x2 <- D,
* x3 <- DB, held by the cross-coupled pair MP0/MN0, MP1/MN1.
MNI DB D VSS VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MPI DB D VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MPA x2 CLK D VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MPB x3 CLK DB VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MP0 x2 x3 VDD VDD sg13_hv_pmos m=1 w=0.945u l=1.35u ng=1
MN0 x2 x3 VSS VSS sg13_hv_nmos m=1 w=0.625u l=1.35u ng=1
MP1 x3 x2 VDD VDD sg13_hv_pmos m=1 w=0.945u l=1.35u ng=1
MN1 x3 x2 VSS VSS sg13_hv_nmos m=1 w=0.625u l=1.35u ng=1
* Slave write (while CLK=1): QB pulled low through NM4 if x2=1, Q through NM5
* if x3=1, over the shared clocked foot NM6 (node k).
MNM4 QB x2 k VSS sg13_hv_nmos m=1 w=0.625u l=1.35u ng=1
MNM5 Q x3 k VSS sg13_hv_nmos m=1 w=0.625u l=1.35u ng=1
MNM6 k CLK VSS VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
* Slave bistable on virtual supplies e (QB side) and f (Q side).
MPM2 QB Q e VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MNM2 QB Q VSS VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MPM3 Q QB f VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MNM3 Q QB VSS VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
* e high when x2=0 or CLK=0, f high when x3=0 or CLK=0 (the side being
* written low has its supply cut); holders PM7/PM8 keep the idle side high.
MPM4 e x2 VDD VDD sg13_hv_pmos m=1 w=0.945u l=1.35u ng=1
MPM5 f x3 VDD VDD sg13_hv_pmos m=1 w=0.945u l=1.35u ng=1
MPCE e CLK VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MPCF f CLK VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MPM7 e QB VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MPM8 f Q VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
.ENDS
