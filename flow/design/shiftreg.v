// 4-bit bidirectional shift register: the demonstrator of
// ../shared/docs/000_b0e21e42d7014050.txt (Fig. 7-9).
// mode 0 shifts left  (towards Q3): Q3<=Q2, Q2<=Q1, Q1<=Q0, Q0<=DL
// mode 1 shifts right (towards Q0): Q0<=Q1, Q1<=Q2, Q2<=Q3, Q3<=DR
// RESET is active high and synchronous: all Q to 0 at the next CLK rise.
// No hold mode in the spec: the register shifts at every rising edge.
// Q3R: a second copy of bit 3, held in the reference flop (hs33_tgff24);
// Q3X, Q3Y: bit 3 again, through the other flops, the logic cells and the latch.
module shiftreg_rtl (mode, DR, DL, RESET, CLK, Q0, Q1, Q2, Q3, Q3R, Q3X, Q3Y);
  input mode, DR, DL, RESET, CLK;
  output reg Q0, Q1, Q2, Q3;
  output Q3R, Q3X, Q3Y;
  assign Q3R = Q3;
  assign Q3X = Q3;
  assign Q3Y = Q3;
  initial {Q3, Q2, Q1, Q0} = 4'bxxxx;
  always @(posedge CLK)
    if (RESET)      {Q3, Q2, Q1, Q0} <= 4'b0000;
    else if (!mode) {Q3, Q2, Q1, Q0} <= {Q2, Q1, Q0, DL};
    else            {Q3, Q2, Q1, Q0} <= {DR, Q3, Q2, Q1};
endmodule
