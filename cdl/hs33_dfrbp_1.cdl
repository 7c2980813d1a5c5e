* hs33_dfrbp_1: positive-edge D flip-flop with active-low asynchronous reset
* RESET_B (RESET_B=0: Q=0, Q_N=1 at once, whatever CLK and D do), outputs Q
* and Q_N; 30 transistors. Function and size reference: the kit's
* sg13g2_dfrbp_1 (its layout is not used). Circuit: the transmission-gate
* flop of hs33_tgff24 (000_b0e21e42d7014050.txt Sec. II, Fig. 1a) with the
* master feedback inverter and the slave forward inverter made NAND2 with
* RESET_B; fully static, no ratioed node. See docs/flops_circuit.md.
.SUBCKT hs33_dfrbp_1 D CLK RESET_B Q Q_N VDD VSS
* local clock inverters I1, I2: ckb = !CLK, cki = CLK
MNI1 ckb CLK VSS VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MPI1 ckb CLK VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MNI2 cki ckb VSS VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MPI2 cki ckb VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
* input inverter n1 = !D, TG1 (open while CLK=0) n1 -> m1
MN0 n1 D VSS VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MP0 n1 D VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MN1 n1 ckb m1 VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MP1 n1 cki m1 VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
* master: m2 = !m1, m3 = NAND(m2, RESET_B), TG2 (open while CLK=1) m3 -> m1
MN2 m2 m1 VSS VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MP2 m2 m1 VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MN3 m3 m2 a1 VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MN3R a1 RESET_B VSS VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MP3 m3 m2 VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MP3R m3 RESET_B VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MN4 m3 cki m1 VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MP4 m3 ckb m1 VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
* TG3 (open while CLK=1) m2 -> s1; slave: s2 = NAND(s1, RESET_B), s3 = !s2,
* TG4 (open while CLK=0) s3 -> s1
MN5 m2 cki s1 VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MP5 m2 ckb s1 VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MN6 s2 s1 a2 VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MN6R a2 RESET_B VSS VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MP6 s2 s1 VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MP6R s2 RESET_B VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MN7 s3 s2 VSS VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MP7 s3 s2 VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MN8 s3 ckb s1 VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MP8 s3 cki s1 VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
* outputs: Q = !s2, Q_N = !s3
MN9 Q s2 VSS VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MP9 Q s2 VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MNN Q_N s3 VSS VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MPN Q_N s3 VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
.ENDS
