// HATSEL synthesis case (tests/test_synth_latch.tcl): RTL that infers
// level-sensitive latches of both polarities and puts a register bank on a
// gated clock. Through the HATSEL ORFS platform (flow/platform.tcl) the
// latches must become hs33_dlhq_1 (LATCH_MAP_FILE; the active-low one with
// hs33_inv_1 on GATE) and OPENROAD_CLKGATE hs33_lgcp_1 (CLKGATE_MAP_FILE).
module latch_clkgate (
    input  wire       clk,
    input  wire       le,       // lq transparent while le is high
    input  wire       le_n,     // lnq transparent while le_n is low
    input  wire [3:0] d,
    input  wire       we,       // clock enable of the bank
    input  wire [3:0] wd,
    output reg  [3:0] lq,
    output reg  [3:0] lnq,
    output reg  [3:0] bank
);
    always @* if (le) lq = d;
    always @* if (!le_n) lnq = d ^ 4'b0101;
    // OPENROAD_CLKGATE: ORFS's name for an integrated clock gate; the
    // platform's CLKGATE_MAP_FILE defines it
    wire gclk;
    OPENROAD_CLKGATE u_cg (.CK(clk), .E(we), .GCK(gclk));
    always @(posedge gclk) bank <= wd;
endmodule
