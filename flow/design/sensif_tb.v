// Test bench of flow/design/sensif.v (RTL, synthesized or routed netlist):
// SPI writes and read-backs of every register, the event counter with its
// snapshot, threshold, IRQ and clear, reset values. Prints PASS/FAIL lines
// and "N passed, N failed".
`timescale 1ns/1ps
module sensif_tb;
  reg CLK = 0, RST_N = 0, SCK = 0, CS_N = 1, MOSI = 0, EVT = 0;
  wire MISO, IRQ; wire [3:0] GPO;
  sensif dut (.CLK(CLK), .RST_N(RST_N), .SCK(SCK), .CS_N(CS_N), .MOSI(MOSI),
              .MISO(MISO), .EVT(EVT), .IRQ(IRQ), .GPO(GPO));
  always #25 CLK = ~CLK;              // 20 MHz in simulation (function only)
  integer npass = 0, nfail = 0, nframes = 0, i, k;
  reg [7:0] got;
  task check(input [255:0] name, input [7:0] a, input [7:0] b);
    if (a === b) npass = npass + 1;
    else begin nfail = nfail + 1; $display("FAIL %0s: got %h want %h", name, a, b); end
  endtask
  task spi(input w, input [3:0] addr, input [7:0] data, output [7:0] rd);
    reg [15:0] f; integer n;
    begin
      f = {w, addr, 3'b000, data}; rd = 0;
      CS_N = 0; repeat (6) @(posedge CLK);
      for (n = 15; n >= 0; n = n - 1) begin
        MOSI = f[n]; repeat (6) @(posedge CLK);
        if (n <= 7) rd = {rd[6:0], MISO};
        SCK = 1; repeat (6) @(posedge CLK);
        SCK = 0; repeat (6) @(posedge CLK);
      end
      repeat (4) @(posedge CLK); CS_N = 1; repeat (8) @(posedge CLK);
      nframes = nframes + 1;
    end
  endtask
  task pulse; begin EVT = 1; repeat (5) @(posedge CLK); EVT = 0; repeat (5) @(posedge CLK); end endtask
  initial begin
    // RST_N is released mid-period: at the clock edge it would break the
    // reset flop's removal time (hs33_dfrbp_1's specify: Q goes X)
    repeat (5) @(posedge CLK); @(negedge CLK) RST_N = 1; repeat (5) @(posedge CLK);
    spi(0, 14, 0, got); check("id", got, 8'ha5);
    spi(0, 9, 0, got); check("reset_thresh", got, 8'hff);
    spi(0, 3, 0, got); check("reset_scratch", got, 8'h00);
    for (i = 0; i < 8; i = i + 1) spi(1, i, 8'h11 * i + 8'h3c, got);
    for (i = 0; i < 8; i = i + 1) begin spi(0, i, 0, got); check("scratch", got, 8'h11 * i + 8'h3c); end
    spi(1, 9, 8'd3, got); spi(1, 10, 8'd0, got);
    spi(0, 9, 0, got); check("thresh_l", got, 8'd3);
    spi(1, 8, 8'b1010_0101, got);                 // enable, IRQ enable, GPO 1010
    check("gpo", {4'd0, GPO}, 8'b1010);
    check("irq_idle", {7'd0, IRQ}, 0);
    for (k = 0; k < 2; k = k + 1) pulse;
    spi(0, 11, 0, got); check("count_2", got, 8'd2);
    check("irq_below", {7'd0, IRQ}, 0);
    pulse;
    repeat (4) @(posedge CLK);
    check("irq_at", {7'd0, IRQ}, 1);
    spi(0, 13, 0, got); check("status", got, 8'd1);
    spi(1, 8, 8'b1010_0110, got);                 // disable and clear the counter
    spi(1, 13, 8'd1, got);                        // clear the flag
    check("irq_cleared", {7'd0, IRQ}, 0);
    spi(0, 11, 0, got); check("count_cleared", got, 8'd0);
    spi(1, 8, 8'b0000_0001, got);                 // enable, high threshold
    spi(1, 10, 8'd1, got);
    for (k = 0; k < 260; k = k + 1) pulse;
    spi(0, 11, 0, got); check("count_lo", got, 8'd4);
    spi(0, 12, 0, got); check("count_hi", got, 8'd1);
    spi(0, 13, 0, got); check("status_260", got, 8'd1);
    spi(0, 15, 0, got); check("edges", got, (nframes - 1) * 16 + 8);  // frames before, + this one's first 8 bits
    RST_N = 0; repeat (3) @(posedge CLK); @(negedge CLK) RST_N = 1; repeat (3) @(posedge CLK);
    spi(0, 8, 0, got); check("reset_ctrl", got, 8'd0);
    if (nfail == 0) $display("PASS sensif_tb: %0d checks (registers, counter, snapshot, threshold, IRQ, reset)", npass);
    $display("%0d passed, %0d failed", npass, nfail);
    $finish;
  end
endmodule
