// yarcs Verilog models, written by char/verilog_model.py from yarcs__tt_025C_3v30.lib; do not edit.
// yarcs_c2sym_f0: Muller C-element (Y = IQ; next IQ = A&B | IQ&(A|B)) as a sequential UDP built
// from the Liberty statetable.  Specify delays: Liberty cell_rise / cell_fall
// interpolated at input transition 0.2 ns and load 0.01 pF (spec.yaml block_sdc).
// yarcs_tap: well/substrate tap, supply ports only.
// Power pins of the C2 appear with `define USE_POWER_PINS (as in the kit's models).
`timescale 1ns / 1ps

primitive yarcs_c2_udp (y, a, b);
  output y;
  reg y;
  input a, b;
  table
  // a b : iq : iq+
     0 0 : 0 : -;
     0 0 : 1 : 0;
     0 0 : x : 0;
     0 1 : 0 : -;
     0 1 : 1 : -;
     0 x : 0 : -;
     1 0 : 0 : -;
     1 0 : 1 : -;
     1 1 : 0 : 1;
     1 1 : 1 : -;
     1 1 : x : 1;
     1 x : 1 : -;
     x 0 : 0 : -;
     x 1 : 1 : -;
  endtable
endprimitive

`celldefine
module yarcs_c2sym_f0 (A, B, Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A, B;
  output Y;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  yarcs_c2_udp u_iq (Y, A, B);
  specify
    (A +=> Y) = (0.367, 0.440);
    (B +=> Y) = (0.395, 0.453);
  endspecify
endmodule
`endcelldefine

`celldefine
module yarcs_tap (VPWR, VGND, VPB, VNB);
  inout VPWR, VGND, VPB, VNB;
endmodule
`endcelldefine
