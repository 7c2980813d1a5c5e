// HATSEL clock gate (flow/platform.tcl copies it when lef/hs33.lef has
// hs33_lgcp_1): OPENROAD_CLKGATE is the integrated clock gate.
module OPENROAD_CLKGATE (CK, E, GCK);
  input CK;
  input E;
  output GCK;
  hs33_lgcp_1 latch (.CLK(CK), .GATE(E), .GCLK(GCK));
endmodule
