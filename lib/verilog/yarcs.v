// yarcs Verilog models, written by char/verilog_model.py from yarcs__tt_025C_3v30.lib; do not edit.
// One module per cell.  Sequential cells: a UDP built from the Liberty statetable;
// combinational cells: an assign of the Liberty function; tie cells: the constant;
// tap and fill cells: supply ports only.  Specify delays: Liberty cell_rise / cell_fall
// interpolated at input transition 0.2 ns and load 0.01 pF (spec.yaml block_sdc),
// with the arc's timing_sense (+=> positive_unate, -=> negative_unate).
// Power pins of the logic cells appear with `define USE_POWER_PINS (as in the kit's models).
`timescale 1ns / 1ps

// yarcs_tap: tap cell, supply ports only.
`celldefine
module yarcs_tap (VPWR, VGND, VPB, VNB);
  inout VPWR, VGND, VPB, VNB;
endmodule
`endcelldefine

// yarcs_fill_1: fill cell, supply ports only.
`celldefine
module yarcs_fill_1 (VPWR, VGND, VPB, VNB);
  inout VPWR, VGND, VPB, VNB;
endmodule
`endcelldefine

// yarcs_fill_2: fill cell, supply ports only.
`celldefine
module yarcs_fill_2 (VPWR, VGND, VPB, VNB);
  inout VPWR, VGND, VPB, VNB;
endmodule
`endcelldefine

// yarcs_c2sym_f0: Y = IQ, next IQ from the Liberty statetable (cells/topologies.yaml next_state: A&B | IQ&(A|B)).
primitive yarcs_c2sym_f0_udp (y, a, b);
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
  yarcs_c2sym_f0_udp u_iq (Y, A, B);
  specify
    (A +=> Y) = (0.366, 0.426);
    (B +=> Y) = (0.394, 0.437);
  endspecify
endmodule
`endcelldefine

// yarcs_c2sym_f2: Y = IQ, next IQ from the Liberty statetable (cells/topologies.yaml next_state: A&B | IQ&(A|B)).
primitive yarcs_c2sym_f2_udp (y, a, b);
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
module yarcs_c2sym_f2 (A, B, Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A, B;
  output Y;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  yarcs_c2sym_f2_udp u_iq (Y, A, B);
  specify
    (A +=> Y) = (0.394, 0.469);
    (B +=> Y) = (0.419, 0.473);
  endspecify
endmodule
`endcelldefine

// yarcs_c2sym_f2n: Y = IQ, next IQ from the Liberty statetable (cells/topologies.yaml next_state: A&B | IQ&(A|B)).
primitive yarcs_c2sym_f2n_udp (y, a, b);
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
module yarcs_c2sym_f2n (A, B, Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A, B;
  output Y;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  yarcs_c2sym_f2n_udp u_iq (Y, A, B);
  specify
    (A +=> Y) = (0.401, 0.473);
    (B +=> Y) = (0.419, 0.486);
  endspecify
endmodule
`endcelldefine

// yarcs_c2sym_f2p: Y = IQ, next IQ from the Liberty statetable (cells/topologies.yaml next_state: A&B | IQ&(A|B)).
primitive yarcs_c2sym_f2p_udp (y, a, b);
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
module yarcs_c2sym_f2p (A, B, Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A, B;
  output Y;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  yarcs_c2sym_f2p_udp u_iq (Y, A, B);
  specify
    (A +=> Y) = (0.418, 0.483);
    (B +=> Y) = (0.445, 0.478);
  endspecify
endmodule
`endcelldefine

// yarcs_c2wf_f0: Y = IQ, next IQ from the Liberty statetable (cells/topologies.yaml next_state: A&B | IQ&(A|B)).
primitive yarcs_c2wf_f0_udp (y, a, b);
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
module yarcs_c2wf_f0 (A, B, Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A, B;
  output Y;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  yarcs_c2wf_f0_udp u_iq (Y, A, B);
  specify
    (A +=> Y) = (0.337, 0.501);
    (B +=> Y) = (0.371, 0.515);
  endspecify
endmodule
`endcelldefine

// yarcs_c2wf_f2: Y = IQ, next IQ from the Liberty statetable (cells/topologies.yaml next_state: A&B | IQ&(A|B)).
primitive yarcs_c2wf_f2_udp (y, a, b);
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
module yarcs_c2wf_f2 (A, B, Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A, B;
  output Y;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  yarcs_c2wf_f2_udp u_iq (Y, A, B);
  specify
    (A +=> Y) = (0.362, 0.547);
    (B +=> Y) = (0.392, 0.555);
  endspecify
endmodule
`endcelldefine

// yarcs_c2wf_f2n: Y = IQ, next IQ from the Liberty statetable (cells/topologies.yaml next_state: A&B | IQ&(A|B)).
primitive yarcs_c2wf_f2n_udp (y, a, b);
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
module yarcs_c2wf_f2n (A, B, Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A, B;
  output Y;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  yarcs_c2wf_f2n_udp u_iq (Y, A, B);
  specify
    (A +=> Y) = (0.353, 0.515);
    (B +=> Y) = (0.378, 0.528);
  endspecify
endmodule
`endcelldefine

// yarcs_c2wf_f2p: Y = IQ, next IQ from the Liberty statetable (cells/topologies.yaml next_state: A&B | IQ&(A|B)).
primitive yarcs_c2wf_f2p_udp (y, a, b);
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
module yarcs_c2wf_f2p (A, B, Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A, B;
  output Y;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  yarcs_c2wf_f2p_udp u_iq (Y, A, B);
  specify
    (A +=> Y) = (0.356, 0.549);
    (B +=> Y) = (0.389, 0.549);
  endspecify
endmodule
`endcelldefine

// yarcs_c2vb_f0: Y = IQ, next IQ from the Liberty statetable (cells/topologies.yaml next_state: A&B | IQ&(A|B)).
primitive yarcs_c2vb_f0_udp (y, a, b);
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
module yarcs_c2vb_f0 (A, B, Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A, B;
  output Y;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  yarcs_c2vb_f0_udp u_iq (Y, A, B);
  specify
    (A +=> Y) = (0.274, 0.301);
    (B +=> Y) = (0.271, 0.298);
  endspecify
endmodule
`endcelldefine

// yarcs_c2vb_f2: Y = IQ, next IQ from the Liberty statetable (cells/topologies.yaml next_state: A&B | IQ&(A|B)).
primitive yarcs_c2vb_f2_udp (y, a, b);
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
module yarcs_c2vb_f2 (A, B, Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A, B;
  output Y;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  yarcs_c2vb_f2_udp u_iq (Y, A, B);
  specify
    (A +=> Y) = (0.289, 0.321);
    (B +=> Y) = (0.289, 0.319);
  endspecify
endmodule
`endcelldefine

// yarcs_c2vb_f2n: Y = IQ, next IQ from the Liberty statetable (cells/topologies.yaml next_state: A&B | IQ&(A|B)).
primitive yarcs_c2vb_f2n_udp (y, a, b);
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
module yarcs_c2vb_f2n (A, B, Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A, B;
  output Y;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  yarcs_c2vb_f2n_udp u_iq (Y, A, B);
  specify
    (A +=> Y) = (0.285, 0.313);
    (B +=> Y) = (0.287, 0.313);
  endspecify
endmodule
`endcelldefine

// yarcs_c2vb_f2p: Y = IQ, next IQ from the Liberty statetable (cells/topologies.yaml next_state: A&B | IQ&(A|B)).
primitive yarcs_c2vb_f2p_udp (y, a, b);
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
module yarcs_c2vb_f2p (A, B, Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A, B;
  output Y;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  yarcs_c2vb_f2p_udp u_iq (Y, A, B);
  specify
    (A +=> Y) = (0.304, 0.337);
    (B +=> Y) = (0.304, 0.335);
  endspecify
endmodule
`endcelldefine

// yarcs_c2asym_f0: Y = IQ, next IQ from the Liberty statetable (cells/topologies.yaml next_state: A&(B | IQ)).
primitive yarcs_c2asym_f0_udp (y, a, b);
  output y;
  reg y;
  input a, b;
  table
  // a b : iq : iq+
     0 0 : 0 : -;
     0 0 : 1 : 0;
     0 0 : x : 0;
     0 1 : 0 : -;
     0 1 : 1 : 0;
     0 1 : x : 0;
     0 x : 0 : -;
     0 x : 1 : 0;
     0 x : x : 0;
     1 0 : 0 : -;
     1 0 : 1 : -;
     1 1 : 0 : 1;
     1 1 : 1 : -;
     1 1 : x : 1;
     1 x : 1 : -;
     x 0 : 0 : -;
  endtable
endprimitive

`celldefine
module yarcs_c2asym_f0 (A, B, Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A, B;
  output Y;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  yarcs_c2asym_f0_udp u_iq (Y, A, B);
  specify
    (A +=> Y) = (0.360, 0.321);
    (B +=> Y) = (0.359, 0.321);
  endspecify
endmodule
`endcelldefine

// yarcs_c2asym_f2: Y = IQ, next IQ from the Liberty statetable (cells/topologies.yaml next_state: A&(B | IQ)).
primitive yarcs_c2asym_f2_udp (y, a, b);
  output y;
  reg y;
  input a, b;
  table
  // a b : iq : iq+
     0 0 : 0 : -;
     0 0 : 1 : 0;
     0 0 : x : 0;
     0 1 : 0 : -;
     0 1 : 1 : 0;
     0 1 : x : 0;
     0 x : 0 : -;
     0 x : 1 : 0;
     0 x : x : 0;
     1 0 : 0 : -;
     1 0 : 1 : -;
     1 1 : 0 : 1;
     1 1 : 1 : -;
     1 1 : x : 1;
     1 x : 1 : -;
     x 0 : 0 : -;
  endtable
endprimitive

`celldefine
module yarcs_c2asym_f2 (A, B, Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A, B;
  output Y;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  yarcs_c2asym_f2_udp u_iq (Y, A, B);
  specify
    (A +=> Y) = (0.404, 0.350);
    (B +=> Y) = (0.400, 0.350);
  endspecify
endmodule
`endcelldefine

// yarcs_c2asym_f2n: Y = IQ, next IQ from the Liberty statetable (cells/topologies.yaml next_state: A&(B | IQ)).
primitive yarcs_c2asym_f2n_udp (y, a, b);
  output y;
  reg y;
  input a, b;
  table
  // a b : iq : iq+
     0 0 : 0 : -;
     0 0 : 1 : 0;
     0 0 : x : 0;
     0 1 : 0 : -;
     0 1 : 1 : 0;
     0 1 : x : 0;
     0 x : 0 : -;
     0 x : 1 : 0;
     0 x : x : 0;
     1 0 : 0 : -;
     1 0 : 1 : -;
     1 1 : 0 : 1;
     1 1 : 1 : -;
     1 1 : x : 1;
     1 x : 1 : -;
     x 0 : 0 : -;
  endtable
endprimitive

`celldefine
module yarcs_c2asym_f2n (A, B, Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A, B;
  output Y;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  yarcs_c2asym_f2n_udp u_iq (Y, A, B);
  specify
    (A +=> Y) = (0.384, 0.345);
    (B +=> Y) = (0.372, 0.345);
  endspecify
endmodule
`endcelldefine

// yarcs_c2asym_f2p: Y = IQ, next IQ from the Liberty statetable (cells/topologies.yaml next_state: A&(B | IQ)).
primitive yarcs_c2asym_f2p_udp (y, a, b);
  output y;
  reg y;
  input a, b;
  table
  // a b : iq : iq+
     0 0 : 0 : -;
     0 0 : 1 : 0;
     0 0 : x : 0;
     0 1 : 0 : -;
     0 1 : 1 : 0;
     0 1 : x : 0;
     0 x : 0 : -;
     0 x : 1 : 0;
     0 x : x : 0;
     1 0 : 0 : -;
     1 0 : 1 : -;
     1 1 : 0 : 1;
     1 1 : 1 : -;
     1 1 : x : 1;
     1 x : 1 : -;
     x 0 : 0 : -;
  endtable
endprimitive

`celldefine
module yarcs_c2asym_f2p (A, B, Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A, B;
  output Y;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  yarcs_c2asym_f2p_udp u_iq (Y, A, B);
  specify
    (A +=> Y) = (0.405, 0.346);
    (B +=> Y) = (0.404, 0.346);
  endspecify
endmodule
`endcelldefine

// yarcs_inv_x1: Y = !A
`celldefine
module yarcs_inv_x1 (A, Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A;
  output Y;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  assign Y = ~A;
  specify
    (A -=> Y) = (0.186, 0.139);
  endspecify
endmodule
`endcelldefine

// yarcs_inv_x2: Y = !A
`celldefine
module yarcs_inv_x2 (A, Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A;
  output Y;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  assign Y = ~A;
  specify
    (A -=> Y) = (0.137, 0.094);
  endspecify
endmodule
`endcelldefine

// yarcs_inv_x4: Y = !A
`celldefine
module yarcs_inv_x4 (A, Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A;
  output Y;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  assign Y = ~A;
  specify
    (A -=> Y) = (0.111, 0.071);
  endspecify
endmodule
`endcelldefine

// yarcs_buf_x1: Y = A
`celldefine
module yarcs_buf_x1 (A, Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A;
  output Y;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  assign Y = A;
  specify
    (A +=> Y) = (0.222, 0.238);
  endspecify
endmodule
`endcelldefine

// yarcs_buf_x2: Y = A
`celldefine
module yarcs_buf_x2 (A, Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A;
  output Y;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  assign Y = A;
  specify
    (A +=> Y) = (0.213, 0.244);
  endspecify
endmodule
`endcelldefine

// yarcs_buf_x4: Y = A
`celldefine
module yarcs_buf_x4 (A, Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A;
  output Y;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  assign Y = A;
  specify
    (A +=> Y) = (0.253, 0.300);
  endspecify
endmodule
`endcelldefine

// yarcs_tiehi: tie-high, HI = 1
`celldefine
module yarcs_tiehi (HI
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  output HI;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  assign HI = 1'b1;
endmodule
`endcelldefine

// yarcs_tielo: tie-low, LO = 0
`celldefine
module yarcs_tielo (LO
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  output LO;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  assign LO = 1'b0;
endmodule
`endcelldefine

// yarcs_c2sym_x2_f2: Y = IQ, next IQ from the Liberty statetable (cells/topologies.yaml next_state: A&B | IQ&(A|B)).
primitive yarcs_c2sym_x2_f2_udp (y, a, b);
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
module yarcs_c2sym_x2_f2 (A, B, Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A, B;
  output Y;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  yarcs_c2sym_x2_f2_udp u_iq (Y, A, B);
  specify
    (A +=> Y) = (0.328, 0.449);
    (B +=> Y) = (0.347, 0.464);
  endspecify
endmodule
`endcelldefine

// yarcs_c2sym_x2_f4: Y = IQ, next IQ from the Liberty statetable (cells/topologies.yaml next_state: A&B | IQ&(A|B)).
primitive yarcs_c2sym_x2_f4_udp (y, a, b);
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
module yarcs_c2sym_x2_f4 (A, B, Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A, B;
  output Y;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  yarcs_c2sym_x2_f4_udp u_iq (Y, A, B);
  specify
    (A +=> Y) = (0.414, 0.571);
    (B +=> Y) = (0.427, 0.575);
  endspecify
endmodule
`endcelldefine

// yarcs_c2sym_x2_f4s: Y = IQ, next IQ from the Liberty statetable (cells/topologies.yaml next_state: A&B | IQ&(A|B)).
primitive yarcs_c2sym_x2_f4s_udp (y, a, b);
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
module yarcs_c2sym_x2_f4s (A, B, Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A, B;
  output Y;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  yarcs_c2sym_x2_f4s_udp u_iq (Y, A, B);
  specify
    (A +=> Y) = (0.325, 0.453);
    (B +=> Y) = (0.343, 0.468);
  endspecify
endmodule
`endcelldefine

// yarcs_c2wf_x2_f2: Y = IQ, next IQ from the Liberty statetable (cells/topologies.yaml next_state: A&B | IQ&(A|B)).
primitive yarcs_c2wf_x2_f2_udp (y, a, b);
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
module yarcs_c2wf_x2_f2 (A, B, Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A, B;
  output Y;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  yarcs_c2wf_x2_f2_udp u_iq (Y, A, B);
  specify
    (A +=> Y) = (0.292, 0.436);
    (B +=> Y) = (0.315, 0.458);
  endspecify
endmodule
`endcelldefine

// yarcs_c2wf_x2_f4: Y = IQ, next IQ from the Liberty statetable (cells/topologies.yaml next_state: A&B | IQ&(A|B)).
primitive yarcs_c2wf_x2_f4_udp (y, a, b);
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
module yarcs_c2wf_x2_f4 (A, B, Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A, B;
  output Y;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  yarcs_c2wf_x2_f4_udp u_iq (Y, A, B);
  specify
    (A +=> Y) = (0.303, 0.483);
    (B +=> Y) = (0.324, 0.501);
  endspecify
endmodule
`endcelldefine

// yarcs_c2wf_x2_f4s: Y = IQ, next IQ from the Liberty statetable (cells/topologies.yaml next_state: A&B | IQ&(A|B)).
primitive yarcs_c2wf_x2_f4s_udp (y, a, b);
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
module yarcs_c2wf_x2_f4s (A, B, Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A, B;
  output Y;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  yarcs_c2wf_x2_f4s_udp u_iq (Y, A, B);
  specify
    (A +=> Y) = (0.274, 0.417);
    (B +=> Y) = (0.294, 0.439);
  endspecify
endmodule
`endcelldefine

// yarcs_c2vb_x2_f2: Y = IQ, next IQ from the Liberty statetable (cells/topologies.yaml next_state: A&B | IQ&(A|B)).
primitive yarcs_c2vb_x2_f2_udp (y, a, b);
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
module yarcs_c2vb_x2_f2 (A, B, Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A, B;
  output Y;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  yarcs_c2vb_x2_f2_udp u_iq (Y, A, B);
  specify
    (A +=> Y) = (0.254, 0.282);
    (B +=> Y) = (0.254, 0.280);
  endspecify
endmodule
`endcelldefine

// yarcs_c2vb_x2_f4: Y = IQ, next IQ from the Liberty statetable (cells/topologies.yaml next_state: A&B | IQ&(A|B)).
primitive yarcs_c2vb_x2_f4_udp (y, a, b);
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
module yarcs_c2vb_x2_f4 (A, B, Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A, B;
  output Y;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  yarcs_c2vb_x2_f4_udp u_iq (Y, A, B);
  specify
    (A +=> Y) = (0.325, 0.342);
    (B +=> Y) = (0.322, 0.341);
  endspecify
endmodule
`endcelldefine

// yarcs_c2vb_x2_f4s: Y = IQ, next IQ from the Liberty statetable (cells/topologies.yaml next_state: A&B | IQ&(A|B)).
primitive yarcs_c2vb_x2_f4s_udp (y, a, b);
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
module yarcs_c2vb_x2_f4s (A, B, Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A, B;
  output Y;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  yarcs_c2vb_x2_f4s_udp u_iq (Y, A, B);
  specify
    (A +=> Y) = (0.249, 0.279);
    (B +=> Y) = (0.247, 0.276);
  endspecify
endmodule
`endcelldefine

// yarcs_c2asym_x2_f2: Y = IQ, next IQ from the Liberty statetable (cells/topologies.yaml next_state: A&(B | IQ)).
primitive yarcs_c2asym_x2_f2_udp (y, a, b);
  output y;
  reg y;
  input a, b;
  table
  // a b : iq : iq+
     0 0 : 0 : -;
     0 0 : 1 : 0;
     0 0 : x : 0;
     0 1 : 0 : -;
     0 1 : 1 : 0;
     0 1 : x : 0;
     0 x : 0 : -;
     0 x : 1 : 0;
     0 x : x : 0;
     1 0 : 0 : -;
     1 0 : 1 : -;
     1 1 : 0 : 1;
     1 1 : 1 : -;
     1 1 : x : 1;
     1 x : 1 : -;
     x 0 : 0 : -;
  endtable
endprimitive

`celldefine
module yarcs_c2asym_x2_f2 (A, B, Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A, B;
  output Y;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  yarcs_c2asym_x2_f2_udp u_iq (Y, A, B);
  specify
    (A +=> Y) = (0.338, 0.330);
    (B +=> Y) = (0.336, 0.330);
  endspecify
endmodule
`endcelldefine

// yarcs_c2asym_x2_f4: Y = IQ, next IQ from the Liberty statetable (cells/topologies.yaml next_state: A&(B | IQ)).
primitive yarcs_c2asym_x2_f4_udp (y, a, b);
  output y;
  reg y;
  input a, b;
  table
  // a b : iq : iq+
     0 0 : 0 : -;
     0 0 : 1 : 0;
     0 0 : x : 0;
     0 1 : 0 : -;
     0 1 : 1 : 0;
     0 1 : x : 0;
     0 x : 0 : -;
     0 x : 1 : 0;
     0 x : x : 0;
     1 0 : 0 : -;
     1 0 : 1 : -;
     1 1 : 0 : 1;
     1 1 : 1 : -;
     1 1 : x : 1;
     1 x : 1 : -;
     x 0 : 0 : -;
  endtable
endprimitive

`celldefine
module yarcs_c2asym_x2_f4 (A, B, Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A, B;
  output Y;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  yarcs_c2asym_x2_f4_udp u_iq (Y, A, B);
  specify
    (A +=> Y) = (0.404, 0.386);
    (B +=> Y) = (0.398, 0.386);
  endspecify
endmodule
`endcelldefine

// yarcs_c2asym_x2_f4s: Y = IQ, next IQ from the Liberty statetable (cells/topologies.yaml next_state: A&(B | IQ)).
primitive yarcs_c2asym_x2_f4s_udp (y, a, b);
  output y;
  reg y;
  input a, b;
  table
  // a b : iq : iq+
     0 0 : 0 : -;
     0 0 : 1 : 0;
     0 0 : x : 0;
     0 1 : 0 : -;
     0 1 : 1 : 0;
     0 1 : x : 0;
     0 x : 0 : -;
     0 x : 1 : 0;
     0 x : x : 0;
     1 0 : 0 : -;
     1 0 : 1 : -;
     1 1 : 0 : 1;
     1 1 : 1 : -;
     1 1 : x : 1;
     1 x : 1 : -;
     x 0 : 0 : -;
  endtable
endprimitive

`celldefine
module yarcs_c2asym_x2_f4s (A, B, Y
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input A, B;
  output Y;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  yarcs_c2asym_x2_f4s_udp u_iq (Y, A, B);
  specify
    (A +=> Y) = (0.329, 0.327);
    (B +=> Y) = (0.323, 0.327);
  endspecify
endmodule
`endcelldefine
