// HATSEL latch map (flow/platform.tcl copies it when lef/hs33.lef has
// hs33_dlhq_1): the positive-level latch; a negative-level one gets
// hs33_inv_1 on its gate.
module $_DLATCH_P_ (input E, input D, output Q);
  hs33_dlhq_1 _TECHMAP_REPLACE_ (.D(D), .GATE(E), .Q(Q));
endmodule

module $_DLATCH_N_ (input E, input D, output Q);
  wire e_p;
  hs33_inv_1 inv (.A(E), .Y(e_p));
  hs33_dlhq_1 _TECHMAP_REPLACE_ (.D(D), .GATE(e_p), .Q(Q));
endmodule
