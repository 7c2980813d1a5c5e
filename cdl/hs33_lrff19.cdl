* hs33_lrff19: positive-edge D flip-flop, Q = D sampled at CLK rise.
* 19 transistors, single-phase CLK, no local clock inverter.
* After the LRFF as 000_b0e21e42d7014050.txt Sec. II (Fig. 3, 4) words it:
* master node x2 takes D while CLK=0, x3 = !x2; virtual nodes e, f high
* while x2 resp. x3 is low; the bridging transistor PX keeps e and f high
* while CLK is low; the slave is written while CLK is high. Circuit derived
* here (docs/flops_circuit.md): the slave bistable QB/QS is written through
* NM4/NM5 over one clocked foot NM6, and Q is buffered from the bistable by
* the output inverter PMO/NMO.
.SUBCKT hs33_lrff19 D CLK Q VDD VSS
* Master latch (transparent while CLK=0): x2 = D through the pMOS pass PM6.
MPM6 x2 CLK D VDD sg13_hv_pmos m=1 w=1.89u l=0.45u ng=2
MPM1 x3 x2 VDD VDD sg13_hv_pmos m=1 w=1.89u l=0.45u ng=2
MNM1 x3 x2 VSS VSS sg13_hv_nmos m=1 w=0.625u l=2.25u ng=1
MPM0 x2 x3 VDD VDD sg13_hv_pmos m=1 w=0.945u l=2.25u ng=1
MNM0 x2 x3 VSS VSS sg13_hv_nmos m=1 w=0.625u l=2.25u ng=1
* Slave write (while CLK=1): QB low through NM4 if x2=1, QS through NM5 if x3=1.
MNM4 QB x2 k VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MNM5 QS x3 k VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MNM6 k CLK VSS VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
* Slave bistable on the virtual supplies e (QB side) and f (QS side).
MPM2 QB QS e VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MNM2 QB QS VSS VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MPM3 QS QB f VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MNM3 QS QB VSS VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
* e high when x2=0, f when x3=0, bridge PX while CLK=0, holders PM7/PM8.
MPM4 e x2 VDD VDD sg13_hv_pmos m=1 w=0.945u l=2.25u ng=1
MPM5 f x3 VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MPX e CLK f VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MPM7 e QB VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MPM8 f QS VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
* Output inverter: Q = !QB (the load stays off the bistable).
MPMO Q QB VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MNMO Q QB VSS VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
.ENDS
