* hs33_dff17: positive-edge D flip-flop, Q = D sampled at CLK rise.
* 17 transistors, single-phase CLK, no local clock inverter.
* Structure after 000_b0e21e42d7014050.txt Sec. II-III (LRFF/17T: master
* x2/x3 with the clocked PM6, data passed to the slave through pass
* transistors while CLK is high, slave bistable PM2/PM3/NM2/NM3 on the
* virtual supplies e, f, bridge PX, no floating node). Circuit and sizes
* derived here: docs/flops_circuit.md.
.SUBCKT hs33_dff17 D CLK Q VDD VSS
* master (transparent while CLK=0): x2 = D through PM6, x3 = !x2
MPM6 x2 CLK D VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MPM1 x3 x2 VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MNM1 x3 x2 VSS VSS sg13_hv_nmos m=1 w=0.3u l=0.45u ng=1
* x2 keepers: PM0 gated by e (low only while CLK=1 and QB=0, so it never
* fights the pass), NM0 narrow and long (the pass writes 1 against it)
MPM0 x2 e VDD VDD sg13_hv_pmos m=1 w=0.3u l=0.9u ng=1
MNM0 x2 x3 VSS VSS sg13_hv_nmos m=1 w=0.3u l=0.9u ng=1
* slave write (CLK=1): pass NM4 joins QB to x3, NE joins e to QB
MNM4 QB CLK x3 VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
MNE e CLK QB VSS sg13_hv_nmos m=1 w=0.3u l=0.45u ng=1
* slave bistable on the virtual supplies e (QB side) and f (QS side);
* NM2 0.6 long (issue 9, a clean Q): NM4 writes QB high against it through
* a weak nMOS 1, a weaker NM2 lets QB leave its slow start sooner
MPM2 QB QS e VDD sg13_hv_pmos m=1 w=0.3u l=0.45u ng=1
MNM2 QB QS VSS VSS sg13_hv_nmos m=1 w=0.3u l=0.6u ng=1
MPM3 QS QB f VDD sg13_hv_pmos m=1 w=0.3u l=0.45u ng=1
MNM3 QS QB VSS VSS sg13_hv_nmos m=1 w=0.625u l=0.45u ng=1
* virtual-VDD pull-ups (e off while QB is written low, f off while QS is
* written low), bridge PX (e = f while CLK=0), holder PM8 (f while QS=0);
* PM8 shares NM2's gate slot (g7, one poly length a slot): L 0.6 with it
MPM4 e x2 VDD VDD sg13_hv_pmos m=1 w=0.3u l=0.45u ng=1
MPM5 f x3 VDD VDD sg13_hv_pmos m=1 w=0.3u l=0.45u ng=1
MPX e CLK f VDD sg13_hv_pmos m=1 w=0.3u l=0.45u ng=1
MPM8 f QS VDD VDD sg13_hv_pmos m=1 w=0.3u l=0.6u ng=1
* output inverter: Q = !QB, the bistable never sees the load. NO 0.4
* wide (not 0.625, issue 9): its threshold is higher, so Q starts to fall
* only once QB is past its slow start (written through NM4, an nMOS
* passing a 1); Q's fall 10-90 % / 30-70 % time within 3.0 at all 45
* grid points (tests/test_cleanq.tcl)
MPO Q QB VDD VDD sg13_hv_pmos m=1 w=0.945u l=0.45u ng=1
MNO Q QB VSS VSS sg13_hv_nmos m=1 w=0.4u l=0.45u ng=1
.ENDS
