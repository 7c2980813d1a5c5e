// Test bench of the 4-bit bidirectional shift register (flow/design/).
// DUT: module shiftreg, either the hand-written gate netlist
// (flow/design/shiftreg_gates.v) or the routed netlist of the flow, with the
// cell models verilog/hs33.v; reference: shiftreg_rtl (flow/design/shiftreg.v).
//   iverilog -o tb tests/cases/shiftreg_tb.v flow/design/shiftreg.v \
//            flow/design/shiftreg_gates.v verilog/hs33.v && vvp tb
// Cases: the paper's Fig. 8 (load 0110, shift left -> 1100) and Fig. 9
// (load 1000, shift right -> 0100), loading serially through DL / DR (the
// register has no parallel load); synchronous reset; stability between edges
// (the spec has no hold mode: outputs may change only at a CLK rise); a random
// sequence compared with the RTL every cycle. One PASS/FAIL line per case.
`timescale 1ns/1ps
module shiftreg_tb;
  reg mode = 0, DR = 0, DL = 0, RESET = 0, CLK = 0;
  wire Q0, Q1, Q2, Q3, R0, R1, R2, R3, Q3R, R3R, Q3X, R3X, Q3Y, R3Y;
  shiftreg     dut (.mode(mode), .DR(DR), .DL(DL), .RESET(RESET), .CLK(CLK),
                    .Q0(Q0), .Q1(Q1), .Q2(Q2), .Q3(Q3), .Q3R(Q3R), .Q3X(Q3X), .Q3Y(Q3Y));
  shiftreg_rtl ref (.mode(mode), .DR(DR), .DL(DL), .RESET(RESET), .CLK(CLK),
                    .Q0(R0), .Q1(R1), .Q2(R2), .Q3(R3), .Q3R(R3R), .Q3X(R3X), .Q3Y(R3Y));
  integer ref_errs = 0;
  // the reference flop (hs33_tgff24) holds bit 3 too: it must agree at every edge
  always @(negedge CLK) if (Q3R !== Q3) ref_errs = ref_errs + 1;
  // every other library cell carries bit 3 to Q3X or Q3Y (flow/design/shiftreg_gates.v)
  integer x_errs = 0;
  always @(negedge CLK) if (Q3X !== Q3 || Q3Y !== Q3) x_errs = x_errs + 1;
  wire [3:0] q = {Q3, Q2, Q1, Q0};
  wire [3:0] r = {R3, R2, R1, R0};
  integer fails = 0, passes = 0, i, errs, bad_changes = 0, cycles = 0;
  real last_edge = -1.0;

  // clock: period 20 ns, inputs change at the falling edge
  task tick; begin
    #10 CLK = 1; last_edge = $realtime; cycles = cycles + 1;
    #10 CLK = 0;
  end endtask

  task check(input [8*56-1:0] name, input [3:0] got, input [3:0] want); begin
    if (got === want) begin passes = passes + 1; $display("PASS %0s: Q3..Q0 = %b", name, got); end
    else begin fails = fails + 1; $display("FAIL %0s: Q3..Q0 = %b, want %b", name, got, want); end
  end endtask

  // outputs must change only at a CLK rise (zero-delay models: same instant)
  always @(q) if (last_edge >= 0 && $realtime != last_edge) bad_changes = bad_changes + 1;

  initial begin
    // reset from power-up (flops start unknown)
    RESET = 1; tick; RESET = 0;
    check("reset", q, 4'b0000);

    // Fig. 8: load 0110 through DL (mode 0), then shift left once -> 1100
    mode = 0;
    DL = 0; tick; DL = 1; tick; DL = 1; tick; DL = 0; tick;
    check("load 0110 via DL", q, 4'b0110);
    DL = 0; tick;
    check("shift left 0110 -> 1100", q, 4'b1100);

    // Fig. 9: load 1000 through DR (mode 1), then shift right once -> 0100
    mode = 1;
    DR = 0; tick; DR = 0; tick; DR = 0; tick; DR = 1; tick;
    check("load 1000 via DR", q, 4'b1000);
    DR = 0; tick;
    check("shift right 1000 -> 0100", q, 4'b0100);

    // synchronous reset: nothing before the edge, all 0 after, either mode
    mode = 0; DL = 1; tick; tick;          // 0100 -> 1001 -> 0011
    check("before reset", q, 4'b0011);
    RESET = 1; #5;
    check("reset is synchronous (no change before CLK)", q, 4'b0011);
    tick;
    check("reset in mode 0 (DL=1)", q, 4'b0000);
    RESET = 0; mode = 1; DR = 1; tick; tick; // 1000, 1100
    RESET = 1; tick; RESET = 0;
    check("reset in mode 1 (DR=1)", q, 4'b0000);

    // stability: toggle every input between edges, outputs must not move
    mode = 0; DL = 1; tick; tick;          // 0011
    for (i = 0; i < 16; i = i + 1) begin
      #1 {mode, DR, DL, RESET} = i[3:0];
    end
    #1 {mode, DR, DL, RESET} = 4'b0000;
    check("stable while inputs toggle between edges", q, 4'b0011);

    // random sequence against the RTL
    errs = 0;
    for (i = 0; i < 300; i = i + 1) begin
      mode = $random; DR = $random; DL = $random; RESET = (($random & 15) == 0);
      tick;
      if (q !== r) begin
        errs = errs + 1;
        if (errs <= 5) $display("     cycle %0d: dut %b rtl %b", i, q, r);
      end
    end
    if (errs == 0) begin passes = passes + 1; $display("PASS random 300 cycles against RTL"); end
    else begin fails = fails + 1; $display("FAIL random 300 cycles against RTL: %0d mismatches", errs); end

    if (bad_changes == 0) begin passes = passes + 1; $display("PASS outputs change only at CLK rise (%0d cycles)", cycles); end
    else begin fails = fails + 1; $display("FAIL outputs changed %0d times between CLK rises", bad_changes); end

    if (ref_errs == 0) begin passes = passes + 1; $display("PASS reference flop Q3R equals Q3 (%0d cycles)", cycles); end
    else begin fails = fails + 1; $display("FAIL reference flop Q3R differs from Q3 in %0d cycles", ref_errs); end

    if (x_errs == 0) begin passes = passes + 1; $display("PASS library chains Q3X, Q3Y equal Q3 (%0d cycles)", cycles); end
    else begin fails = fails + 1; $display("FAIL library chains Q3X/Q3Y differ from Q3 in %0d cycles", x_errs); end

    $display("shiftreg_tb: %0d passed, %0d failed", passes, fails);
    $finish;
  end
endmodule
