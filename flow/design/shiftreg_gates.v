// 4-bit bidirectional shift register, hand-written gate-level netlist of
// flow/design/shiftreg.v in HATSEL cells (every logic cell of the library
// is used; the flow adds hs33_tap and hs33_fill_*).
//
// Bit i:   m_i = mux2(A0 = left source, A1 = right source, S = mode_b)
//          n_i = inv(m_i)                  (inv_1/2/4/8 for bits 0..3)
//          d_i = nor2(RESET, n_i) = !RESET & m_i   (synchronous reset)
//          s_i = dff17(d_i, clk_b)     (state; not q_i: CDL names are case-blind, q0 = Q0)
//          Qi  = buf(s_i)                  (buf_1/2/4/8 for bits 0..3)
// mode_b:  a mux2 between the tie cells: S = mode selects tiehi (1) or
//          tielo (0), i.e. a non-inverting driver for the 4 mux selects.
// clk_b:   CLK -> clkbuf_4 -> clkbuf_8 -> the flops (CTS may add more).
// Q3R:     the reference flop: hs33_tgff24 on bit 3's data beside the
//          dff17, so the two flops of the library see the same D and CLK
//          in silicon; Q3R equals Q3 at every edge.
// Q3X:     every other cell of the library in silicon: the flops
//          hs33_lrff19, hs33_tcff21 and hs33_dfrbp_1 (RESET_B tied high)
//          hold bit 3 as well; qa/qc/t3 go through a chain of the logic
//          cells (each stage's value written beside it for q = Q3 when all
//          copies agree) to Q3X, and qt (tcff21, selected by the mux2_2:
//          a wrong qt is a wrong Q3Y) through mux2_2, the large inverters
//          and clock buffers and the latch (GATE tied high) to Q3Y; both
//          equal Q3 at every edge. tcff21's Q is its storage node (no
//          output stage): one gate input on it, well under its Liberty
//          max_capacitance (30 fF). The clock gate (GATE tied high) clocks the dfrbp_1, the
//          decaps and a fill_4 on the rails. The antenna diode sits on d3,
//          u_rs3's output, which feeds the five bit-3 flops; the block's
//          6_final.v keeps it (flow/platform/final_verilog.tcl), as its
//          SPEF does.
//          (Cells whose pins the router cannot reach would be named in
//          flow/unroutable.txt.)
// Non-flop cells carry dont_touch in the flow (flow/dont_touch.tcl).
module shiftreg (mode, DR, DL, RESET, CLK, Q0, Q1, Q2, Q3, Q3R, Q3X, Q3Y);
  input mode, DR, DL, RESET, CLK;
  output Q0, Q1, Q2, Q3, Q3R, Q3X, Q3Y;
  wire one, zero, mode_b, clk_a, clk_b;
  wire m0, m1, m2, m3, n0, n1, n2, n3, d0, d1, d2, d3, s0, s1, s2, s3, t3;

  hs33_tiehi    u_hi   (.Y(one));
  hs33_tielo    u_lo   (.Y(zero));
  hs33_mux2_1   u_mode (.A0(zero), .A1(one), .S(mode), .X(mode_b));

  hs33_clkbuf_4 u_ck0  (.A(CLK),   .X(clk_a));
  hs33_clkbuf_8 u_ck1  (.A(clk_a), .X(clk_b));

  hs33_mux2_1   u_mx0  (.A0(DL), .A1(s1), .S(mode_b), .X(m0));
  hs33_mux2_1   u_mx1  (.A0(s0), .A1(s2), .S(mode_b), .X(m1));
  hs33_mux2_1   u_mx2  (.A0(s1), .A1(s3), .S(mode_b), .X(m2));
  hs33_mux2_1   u_mx3  (.A0(s2), .A1(DR), .S(mode_b), .X(m3));

  hs33_inv_1    u_iv0  (.A(m0), .Y(n0));
  hs33_inv_2    u_iv1  (.A(m1), .Y(n1));
  hs33_inv_4    u_iv2  (.A(m2), .Y(n2));
  hs33_inv_8    u_iv3  (.A(m3), .Y(n3));

  hs33_nor2_1   u_rs0  (.A(RESET), .B(n0), .Y(d0));
  hs33_nor2_1   u_rs1  (.A(RESET), .B(n1), .Y(d1));
  hs33_nor2_1   u_rs2  (.A(RESET), .B(n2), .Y(d2));
  hs33_nor2_1   u_rs3  (.A(RESET), .B(n3), .Y(d3));

  hs33_dff17    u_ff0  (.D(d0), .CLK(clk_b), .Q(s0));
  hs33_dff17    u_ff1  (.D(d1), .CLK(clk_b), .Q(s1));
  hs33_dff17    u_ff2  (.D(d2), .CLK(clk_b), .Q(s2));
  hs33_dff17    u_ff3  (.D(d3), .CLK(clk_b), .Q(s3));

  hs33_buf_1    u_ob0  (.A(s0), .X(Q0));
  hs33_buf_2    u_ob1  (.A(s1), .X(Q1));
  hs33_buf_4    u_ob2  (.A(s2), .X(Q2));
  hs33_buf_8    u_ob3  (.A(s3), .X(Q3));

  hs33_tgff24   u_ref3 (.D(d3), .CLK(clk_b), .Q(t3));
  hs33_buf_1    u_obr  (.A(t3), .X(Q3R));

  wire qa, qt, x0, qc, x1, x2, k1, k2, k3, k4, o1, o2, o3, a1, r1, a2, a3, mx, i12, i16, c12, c16, gck;
  hs33_lrff19   u_ffa  (.D(d3), .CLK(clk_b), .Q(qa));
  hs33_tcff21   u_fft  (.D(d3), .CLK(clk_b), .Q(qt));
  hs33_dfrbp_1  u_ffc  (.D(d3), .CLK(gck), .RESET_B(one), .Q(qc), .Q_N());   // clocked through the clock gate
  hs33_xor2_1   u_x0   (.A(qa), .B(t3), .X(x0));              // 0
  hs33_xnor2_1  u_x2   (.A(t3), .B(qc), .Y(x2));              // 1
  hs33_nor2_2   u_x1   (.A(x2), .B(t3), .Y(x1));              // 0
  hs33_nand2_1  u_k1   (.A(x2), .B(qa), .Y(k1));              // !q
  hs33_nand2_2  u_k2   (.A(k1), .B(x2), .Y(k2));              // q
  hs33_nand2_4  u_k3   (.A(k2), .B(k2), .Y(k3));              // !q (B on k2: x2 cannot take four more fingers)
  hs33_nand3_1  u_k4   (.A(k3), .B(x2), .C(one), .Y(k4));     // q
  hs33_nor2_2   u_o1   (.A(k4), .B(x1), .Y(o1));              // !q
  hs33_nor2_4   u_o2   (.A(o1), .B(x0), .Y(o2));              // q
  hs33_nor3_1   u_o3   (.A(o2), .B(x1), .C(zero), .Y(o3));    // !q
  hs33_and2_1   u_a1   (.A(o3), .B(x2), .X(a1));              // !q
  hs33_or2_1    u_r1   (.A(a1), .B(x1), .X(r1));              // !q
  hs33_a21oi_1  u_a2   (.A1(r1), .A2(x2), .B1(x1), .Y(a2));   // q
  hs33_o21ai_1  u_a3   (.A1(a2), .A2(x1), .B1(x2), .Y(a3));   // !q
  hs33_inv_1    u_ox   (.A(a3), .Y(Q3X));                     // q
  // a second, shorter chain (the ss corner's 10 ns period): Q3Y
  hs33_mux2_2   u_mx   (.A0(qt), .A1(qc), .S(zero), .X(mx));  // q (qt, tcff21)
  hs33_inv_12   u_i12  (.A(mx), .Y(i12));                     // !q
  hs33_inv_16   u_i16  (.A(i12), .Y(i16));                    // q
  hs33_clkbuf_12 u_c12 (.A(i16), .X(c12));                    // q
  hs33_clkbuf_16 u_c16 (.A(c12), .X(c16));                    // q
  hs33_dlhq_1   u_lat  (.D(c16), .GATE(one), .Q(Q3Y));        // q
  hs33_lgcp_1   u_cg   (.CLK(clk_b), .GATE(one), .GCLK(gck));
  hs33_antenna  u_ant  (.A(d3));                          // diode on the bit-3 flops' data net
  hs33_decap_4  u_dc4  ();
  hs33_decap_8  u_dc8  ();
  hs33_fill_4   u_f4   ();
endmodule
