// HATSEL: the library has no integrated clock gate; OPENROAD_CLKGATE is a wire.
module OPENROAD_CLKGATE (CK, E, GCK);
  input CK;
  input E;
  output GCK;
  assign GCK = CK;
endmodule
