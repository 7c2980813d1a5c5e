// Testbench for the Verilog model of hs33_dfrbp_1 (tests/test_newflops.tcl):
//  1. RESET_B low while CLK toggles and D changes: Q stays 0, Q_N 1;
//  2. RESET_B released 5 ns before an edge: no violation, Q takes D;
//  3. RESET_B released REL_NS before an edge (negative: -REL_NS after it);
//     inside the model's removal window it must report $removal, Q unknown.
// Prints "TB ..." lines that the test reads.
`timescale 1ns/1ps
module dfrbp_reset_tb;
  reg CLK = 0, D = 0, RESET_B = 0;
  wire Q, Q_N;
  hs33_dfrbp_1 dut (.D(D), .CLK(CLK), .RESET_B(RESET_B), .Q(Q), .Q_N(Q_N));
  integer bad = 0;
`ifndef REL_NS
  `define REL_NS 0.05
`endif
  initial begin
    // 1: reset held over four clock edges with D toggling
    repeat (4) begin
      #5 D = ~D; #5 CLK = 1;
      #1 if (Q !== 1'b0 || Q_N !== 1'b1) begin bad = bad + 1; $display("TB hold_fail Q=%b Q_N=%b at %t", Q, Q_N, $realtime); end
      #4 CLK = 0;
    end
    if (bad) $display("TB reset_hold FAIL"); else $display("TB reset_hold ok");
    // 2: clean release, then an edge takes D = 1
    D = 1; #5 RESET_B = 1; #5 CLK = 1; #1 $display("TB clean_release Q=%b Q_N=%b", Q, Q_N);
    #4 CLK = 0;
    // 3: reset again, released REL_NS before the edge (negative: after it)
    #5 RESET_B = 0; #5;
    if (`REL_NS >= 0) begin RESET_B = 1; #(`REL_NS) CLK = 1; end
    else begin CLK = 1; #(-(`REL_NS)) RESET_B = 1; end
    #1 $display("TB late_release Q=%b", Q);
    #4 CLK = 0; #5 $finish;
  end
endmodule
